* extracted core, synthetic

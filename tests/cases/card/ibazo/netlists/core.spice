* extracted core, synthetic, written by tests/cases/make_card_case.py

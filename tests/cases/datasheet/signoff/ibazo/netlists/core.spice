* extracted core, synthetic, written by tests/cases/make_datasheet_case.py

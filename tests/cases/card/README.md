Synthetic sign-off run for tests/test_card.py, written by tests/cases/make_card_case.py; do not edit.

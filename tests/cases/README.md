The files here are written by `python3 tests/make_cases.py`.

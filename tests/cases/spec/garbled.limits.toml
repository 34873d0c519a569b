# Test case: a garbled specification for tests/test_spec.py.
kind = "analog"
[[spec]
name = "s21_f0"

# Test case: a sizing file for tests/test_sizing.py (see its test names).
kit: ihp-sg13g2
block: lna
chosen_by: "test case"
design:
  ic_q1_ma: 3.0
devices:
  - model: npn13G2
    nx: 4

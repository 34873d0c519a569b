# Test case: a sizing file for tests/test_sizing.py (see its test names).
kit: ihp-sg13g2
devices: [q1: {model: npn13G2
  nx: 4

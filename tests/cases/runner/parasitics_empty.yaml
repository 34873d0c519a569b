# no parasitics: every value is 0

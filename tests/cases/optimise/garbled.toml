include = "tests/cases/optimise/missing.limits.toml"

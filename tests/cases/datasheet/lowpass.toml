include = ["tests/cases/datasheet/lowpass.limits.toml"]

../../designs/lowpass/cells/lp_c3.toml
../../designs/lowpass/cells/lp_c2.toml
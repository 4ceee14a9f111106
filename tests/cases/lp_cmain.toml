../../designs/lowpass/cells/lp_cmain.toml
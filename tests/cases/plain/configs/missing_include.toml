include = "tests/cases/plain/configs/no_such.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/yards_plain_sky130_fd_sc_hd__tt_025C_1v80.lib"]

include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["rf_core", "if_ota", "bias"]   # trailing comment

[spice]
init = [
    "set num_threads=1",  # one thread
    'option "quoted"',
]

[[spec]]
name = "iip3_corners"
figure = "two_tone.iip3_dbm"
min = 0
unit = "dBm"

[[spec]]
name = "gain_code11"
figure = "chain.cg_db"
min = 6
unit = "dB"
corners = ["ff_hot"]
at = {vdd = 1.71, code0 = 1}

[[spec]]
name = "iip3_lo_range"
figure = "two_tone.iip3_dbm"
min = 3
unit = "dBm"
corners = ["tt"]
at = {v_lo = [0.3165, 0.631]}

[[bench]]
name = "chain"
deck = "benches/chain.sp"

# rows of the datasheet tests, in the form of a locked limits file

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85

[[spec]]
name = "gain"
figure = "chain.cg_db"
min = 6
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = 0
unit = "dBm"

[[spec]]
name = "model_gain"
figure = "model.cg_db"
min = 0
unit = "dB"
corners = ["tt"]
reason = "the model's gain at typical"

[[spec]]
name = "isolation_mismatch"
figure = "lo_leak.isolation_db"
min = 20
unit = "dB"
samples = 3

[[spec]]
name = "s11"
figure = "s11.s11_db"
max = -8
unit = "dB"
stretch = true

[[spec]]
name = "startup"
figure = "bias_start.current_ratio"
min = 0.95
max = 1.05

# small channel limits for the results_tables tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = -2.5
max = 0.0
unit = "dB"

[[spec]]
name = "swing"
figure = "amp.swing_v"
min = 0.5
unit = "V"

[[spec]]
name = "offset_mismatch"
figure = "amp.offset_mv"
max = 5
unit = "mV"
samples = 2

[[spec]]
name = "settle_fast"
figure = "amp.settle_ns"
max = 10
unit = "ns"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.error_db"
max = 2
unit = "dB"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no process corner bears on RTL"

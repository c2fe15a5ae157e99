kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, wire_scale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {res_scale = 1.2, cap_scale = 1.2, wire_scale = 1.0}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {res_scale = 0.8, cap_scale = 0.8, wire_scale = 1.0}

[[spec]]
name = "range_low"
about = "lowest frequency reached"
figure = "ring.f_low_ghz"
max = 3.0
unit = "GHz"
at = {temp = [-40, 125]}

[[spec]]
name = "bandwidth_n12"
about = "closed-loop -3 dB bandwidth after calibration, N = 12"
figure = "model.bw_n12_mhz"
min = 7.5
max = 12.5
unit = "MHz"

[[spec]]
name = "jitter"
about = "random jitter at 3.5 GHz"
figure = "model.jitter_ps"
max = 4
unit = "ps"

[[spec]]
name = "power"
about = "supply power at 4.0 GHz, transistors"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]

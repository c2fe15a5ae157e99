kind = "models"

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {res_scale = 1.2, cap_scale = 1.2, wire_scale = 1.0}

[[spec]]
name = "duty"
figure = "buffer.duty_pct"
min = 47
max = 53
unit = "%"
at = {temp = [-40, 25, 125]}

[[spec]]
name = "duty_wire2x"
figure = "buffer.duty_pct"
min = 47
max = 53
at = {temp = [-40, 125], wire_scale = 2.0}

[[spec]]
name = "noise_hot"
figure = "buffer.noise_nv"
max = 3
at = {temp = [125]}

[[spec]]
name = "power_typical"
figure = "buffer.power_mw"
max = 1
corners = ["tt"]

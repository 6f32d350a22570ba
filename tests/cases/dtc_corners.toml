kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {cap_scale = 1.0, res_scale = 1.0, wire_scale = 1}

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = -40
params = {cap_scale = 0.8, res_scale = 0.8, wire_scale = 1}

[[corner]]
name = "no_supply"
process = "ss"
temp = 125
params = {cap_scale = 1.2, res_scale = 1.2, wire_scale = 1}

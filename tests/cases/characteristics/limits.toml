kind = "models"

[[corner]]
name = "tt"
vdd = 3.3

[[spec]]
name = "centre_low"
about = "centre at 4 uA (transistors)"
figure = "ac.fc_4u_mhz"
max = 3.0
unit = "MHz"

[[spec]]
name = "gain"
about = "gain at centre (transistors)"
figure = "ac.gain_db"
min = -3.0
max = 1.0
unit = "dB"

[[spec]]
name = "gain_mismatch"
about = "gain at centre, every mismatch sample (transistors)"
figure = "ac.gain_db"
min = -3.0
max = 1.0
unit = "dB"
samples = 3

[[spec]]
name = "range"
about = "dynamic range (model)"
figure = "model.dynamic_range_db"
min = 54.0
unit = "dB"
stretch = true

[[spec]]
name = "power"
about = "supply power (transistors)"
figure = "hd3.power_mw"
max = 6.0
unit = "mW"
corners = ["tt"]
reason = "stated at the typical corner"

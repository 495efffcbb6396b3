include = "limits.toml"

[[bench]]
name = "ac"
command = "tclsh benches/ac.tcl"

[[spec]]
name = "extracted_ac"
about = "gyrator core of the ac bench, 1 when extracted (transistors)"
figure = "ac.core_extracted"
min = 1

[[spec]]
name = "extracted_hd3"
about = "gyrator core of the hd3 bench, 1 when extracted (transistors)"
figure = "hd3.core_extracted"
min = 1

[[spec]]
name = "ampm"
about = "phase of a 100 mV carrier against small signal (transistors)"
figure = "hd3.ampm_deg"
min = -10.0
max = 10.0
unit = "deg"
stretch = true

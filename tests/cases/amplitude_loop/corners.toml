# Corners for the tests of the amplitude-loop document, as signoff/haygm.limits.toml names them
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 105

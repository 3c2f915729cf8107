kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {full_scale = 0.6, sample_rate = 32e6}

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {full_scale = 0.6, sample_rate = 32e6}

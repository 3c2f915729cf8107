[loop]
k = "17/12
[stage.x1
unit_ff = 16.6

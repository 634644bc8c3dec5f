[[spec]]
name = "offset_residual"
figure = "offset.residual_mv"
max = 1
unit = "mV"
samples = 2

[[spec]]
name = "offset_before"
figure = "offset.before_mv"
stretch = true
unit = "mV"
samples = 2

[[spec]]
name = "offset_before_sigma"
figure = "offset.before_mv"
stretch = true
unit = "mV"
samples = 2
statistic = "sigma"

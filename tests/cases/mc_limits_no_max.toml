kind = "analog"

[[spec]]
name = "offset_sigma"
figure = "dc.offset_mv"
unit = "mV"
min = 0
samples = 40
statistic = "sigma"

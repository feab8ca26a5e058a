kind = "analog"

[[spec]]
name = "offset_sigma"
figure = "dc.offset_mv"
unit = "mV"
max = 5
statistic = "sigma"

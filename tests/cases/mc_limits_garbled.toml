kind = "analog"

[[spec]]
name = "offset_sigma
figure = "dc.offset_mv"
max = 5

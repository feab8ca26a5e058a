kind = "analog"

[[spec]]
name = "supply_current"
figure = "dc.idd_ma"
unit = "mA"
max = 1.5

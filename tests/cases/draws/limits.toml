kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "idd_pt"
figure = "supply.idd_pt_ua"
max = 60
unit = "uA"

[[spec]]
name = "offset_pt"
figure = "offset.vos_pt_mv"
min = -5
max = 5
samples = 3
statistic = "3sigma"
unit = "mV"

[[spec]]
name = "area"
figure = "tia.area_um2"
max = 10000
stretch = true

[[spec]]
name = "psrr_pt"
figure = "psrr.psrr_pt_db"
min = 50
stretch = true
unit = "dB"

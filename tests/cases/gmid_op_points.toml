# Bias points of the gm/ID table check against a direct operating point, all off the grid.
# Regions by gm/ID at tt: weak above 25, moderate near 15, strong near 5 (1/V).

[tolerance]
id_pct = 1.0
gm_pct = 1.0
cgg_pct = 2.0

[[point]]
device = "nch"
region = "weak"
length_um = 1.25
vgs = 0.545
vds = 1.25
vsb = 0.25

[[point]]
device = "nch"
region = "moderate"
length_um = 7.5
vgs = 0.845
vds = 1.65
vsb = 0.75

[[point]]
device = "nch"
region = "strong"
length_um = 7.5
vgs = 1.505
vds = 2.45
vsb = 1.25

[[point]]
device = "pch"
region = "weak"
length_um = 7.5
vgs = 0.785
vds = 1.65
vsb = 0.75

[[point]]
device = "pch"
region = "moderate"
length_um = 1.25
vgs = 0.815
vds = 1.25
vsb = 0.25

[[point]]
device = "pch"
region = "strong"
length_um = 1.25
vgs = 1.655
vds = 2.05
vsb = 1.25

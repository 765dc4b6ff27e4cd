# Bias points of the gm/ID table check against a direct operating point, every one off the grid
# in L, VSB, VDS and VGS, and VGS at the middle of a step. Regions by gm/ID at tt: weak 24 or
# more, moderate 10 to 16, strong 4 or less (1/V). The short lengths sit where the threshold
# moves with L.

[tolerance]
id_pct = 1.0
gm_pct = 1.0
cgg_pct = 2.0

[[point]]
device = "nch"
region = "weak"
length_um = 0.475
vgs = 0.55
vds = 0.55
vsb = 0.05

[[point]]
device = "nch"
region = "weak"
length_um = 1.125
vgs = 0.55
vds = 1.25
vsb = 0.25

[[point]]
device = "nch"
region = "moderate"
length_um = 0.625
vgs = 0.73
vds = 0.55
vsb = 0.05

[[point]]
device = "nch"
region = "moderate"
length_um = 7.5
vgs = 0.85
vds = 1.65
vsb = 0.75

[[point]]
device = "nch"
region = "moderate"
length_um = 0.775
vgs = 1.09
vds = 1.05
vsb = 1.45

[[point]]
device = "nch"
region = "strong"
length_um = 7.5
vgs = 1.51
vds = 2.45
vsb = 1.25

[[point]]
device = "pch"
region = "weak"
length_um = 7.5
vgs = 0.79
vds = 1.65
vsb = 0.75

[[point]]
device = "pch"
region = "weak"
length_um = 0.425
vgs = 0.61
vds = 1.05
vsb = 0.35

[[point]]
device = "pch"
region = "weak"
length_um = 0.475
vgs = 1.07
vds = 2.05
vsb = 1.45

[[point]]
device = "pch"
region = "moderate"
length_um = 1.125
vgs = 0.81
vds = 1.25
vsb = 0.25

[[point]]
device = "pch"
region = "strong"
length_um = 1.125
vgs = 1.65
vds = 2.05
vsb = 1.25

[[point]]
device = "pch"
region = "strong"
length_um = 0.575
vgs = 1.51
vds = 1.55
vsb = 0.65

[[point]]
device = "nch"
region = "strong"
length_um = 15.0
vgs = 1.25
vds = 1.25
vsb = 0.05

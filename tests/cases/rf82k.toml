# A chip of our own: 82 kOhm feedback into 5 pF, whose noise rows miss only over the operating range
chip = "rf82k"
kit = "ihp-sg13g2"
rf_ohm = 82e3
vdd = 3.3
vref = 1.65
load_pf = 5.0

# Rows of the specification, each no looser than the locked limit of the same name
[rows]
zt_pt = {max = 2.0}
zt_au = {max = 2.0}
bw_pt = {min = 1.0}
bw_au = {min = 1.0}
pm_pt = {min = 55.0}
pm_au = {min = 55.0}
noise_pt = {max = 0.6}
noise_au = {max = 0.6}
idd_pt = {max = 60.0}
idd_au = {max = 60.0}
offset_pt = {min = -5.0, max = 5.0}
offset_au = {min = -5.0, max = 5.0}
area = {max = 10000.0}
psrr_pt = {min = 50.0}
psrr_au = {min = 50.0}

# First-cut sizes worked from the architecture's budgets. The sizing takes the width and the
# count of Rf's segments from here and chooses everything else into build/<chip>/tia.json,
# which the generators and templates then read. The layout tests draw this record as it is.

# Input pair: gm about 250 uS at gm/ID near 20, so 12.5 uA and 340 um a side at L = 1 um.
# Each side is two units drawn A B B A, each unit 170 um in 8 fingers of 21.25 um.
[size.pair]
width_um = 340.0
length_um = 1.0
fingers = 8

# Rf in 8 equal rppd segments of 12.5 kOhm (1 um wide, 48.4 um long at res_typ), with the
# bias resistor's 2 segments (25 kOhm) interleaved at the same pitch.
[size.rnet]
segment_width_um = 1.0
segment_length_um = 48.4
order = "RRBRRRRBRR"

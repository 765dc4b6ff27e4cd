TIA operating point: each device's vds - vdsat and the systematic offset
.include $ROOT/benches/loads/electrode_pt.spice

* references
vdd vdd 0 {vdd}
vref vref 0 1.65
vstim stim 0 1.65

* Pt-black copy: no DC flows in the electrode, so v(out) - v(vref) is the op-amp's own offset
xpt vin stim electrode_pt
xtia vin out out vref vdd 0 tia
cload out 0 2p

.control
set num_threads=1
op

* PSP reports the pmos in nmos terms, so vds - vdss is the margin of either device. A device drawn
* as equal units is read at its first unit, since every unit sits at the same point.
let margin_pair_a_mv = (@n.xtia.xpair.xa1.nsg13_hv_pmos[vds] - @n.xtia.xpair.xa1.nsg13_hv_pmos[vdss]) * 1e3
let margin_pair_b_mv = (@n.xtia.xpair.xb1.nsg13_hv_pmos[vds] - @n.xtia.xpair.xb1.nsg13_hv_pmos[vdss]) * 1e3
let margin_mirror_a_mv = (@n.xtia.xnrow.xmirror_a1.nsg13_hv_nmos[vds] - @n.xtia.xnrow.xmirror_a1.nsg13_hv_nmos[vdss]) * 1e3
let margin_mirror_b_mv = (@n.xtia.xnrow.xmirror_b1.nsg13_hv_nmos[vds] - @n.xtia.xnrow.xmirror_b1.nsg13_hv_nmos[vdss]) * 1e3
let margin_tail_mv = (@n.xtia.xprow.xtail.nsg13_hv_pmos[vds] - @n.xtia.xprow.xtail.nsg13_hv_pmos[vdss]) * 1e3
let margin_second_mv = (@n.xtia.xnrow.xsecond.nsg13_hv_nmos[vds] - @n.xtia.xnrow.xsecond.nsg13_hv_nmos[vdss]) * 1e3
let margin_load_mv = (@n.xtia.xprow.xload.nsg13_hv_pmos[vds] - @n.xtia.xprow.xload.nsg13_hv_pmos[vdss]) * 1e3
let margin_bias_unit_mv = (@n.xtia.xnrow.xbias_unit.nsg13_hv_nmos[vds] - @n.xtia.xnrow.xbias_unit.nsg13_hv_nmos[vdss]) * 1e3
let margin_bias_k_mv = (@n.xtia.xnrow.xbias_k1.nsg13_hv_nmos[vds] - @n.xtia.xnrow.xbias_k1.nsg13_hv_nmos[vdss]) * 1e3
let margin_bias_diode_mv = (@n.xtia.xprow.xbias_diode1.nsg13_hv_pmos[vds] - @n.xtia.xprow.xbias_diode1.nsg13_hv_pmos[vdss]) * 1e3
let margin_bias_mirror_mv = (@n.xtia.xprow.xbias_mirror1.nsg13_hv_pmos[vds] - @n.xtia.xprow.xbias_mirror1.nsg13_hv_pmos[vdss]) * 1e3
print margin_pair_a_mv margin_pair_b_mv margin_mirror_a_mv margin_mirror_b_mv margin_tail_mv margin_second_mv
print margin_load_mv margin_bias_unit_mv margin_bias_k_mv margin_bias_diode_mv margin_bias_mirror_mv

* the least margin of the devices that must be saturated; the start-up devices and dummies are not
let margins = vector(11)
let margins[0] = margin_pair_a_mv
let margins[1] = margin_pair_b_mv
let margins[2] = margin_mirror_a_mv
let margins[3] = margin_mirror_b_mv
let margins[4] = margin_tail_mv
let margins[5] = margin_second_mv
let margins[6] = margin_load_mv
let margins[7] = margin_bias_unit_mv
let margins[8] = margin_bias_k_mv
let margins[9] = margin_bias_diode_mv
let margins[10] = margin_bias_mirror_mv
let sat_margin_mv = minimum(margins)
let vos_systematic_mv = (v(out) - v(vref)) * 1e3
let idd_ua = -i(vdd) * 1e6
print sat_margin_mv vos_systematic_mv idd_ua

* start-up kick left conducting: its current flows from pbias into nbias, beside the unit branch
let kick_vgs_mv = @n.xtia.xnrow.xstart_kick.nsg13_hv_nmos[vgs] * 1e3
let kick_share_pct = 100 * abs(@n.xtia.xnrow.xstart_kick.nsg13_hv_nmos[ids] / @n.xtia.xnrow.xbias_unit.nsg13_hv_nmos[ids])
print kick_vgs_mv kick_share_pct
.endc
.end

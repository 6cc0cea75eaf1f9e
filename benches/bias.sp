* Ciesh bias currents against the 10 uA reference, whole S/H held in reset
.include circuits/ciesh.spice
.include benches/harness.spice

.param reference=10u
.csparam reference={reference}
Vclock clock_source 0 {vdd}
Vinp inp_source 0 0.3
Vinn inn_source 0 0.3

* The currents are read at the end of a 1 us transient from the operating point, because a
* failed operating point silently falls back to a transient one.
.control
save xdut.vref
+ @n.xdut.xbias.xmreference.nsg13_lv_pmos[ids] @n.xdut.xbias.xmreference_load.nsg13_lv_pmos[ids]
+ @n.xdut.xopamp_p.xtail.nsg13_lv_pmos[ids] @n.xdut.xopamp_n.xtail.nsg13_lv_pmos[ids]
+ @n.xdut.xopamp_p.xload.nsg13_lv_pmos[ids] @n.xdut.xopamp_n.xload.nsg13_lv_pmos[ids]
tran 1n 1u
let last = length(time) - 1
let vref = v(xdut.vref)[last]
echo "vref_v = $&vref"

* MIRROR OUTPUTS
* the two PMOS reference diodes each take one copy of the reference
let unit = @n.xdut.xbias.xmreference.nsg13_lv_pmos[ids][last]
let unit_load = @n.xdut.xbias.xmreference_load.nsg13_lv_pmos[ids][last]
let mirror_error = 100 * (abs(unit) / reference - 1)
let mirror_load_error = 100 * (abs(unit_load) / reference - 1)
echo "vbp_unit_error_pct = $&mirror_error"
echo "vbp_load_unit_error_pct = $&mirror_load_error"

* OP-AMP DEVICES
* Each is compared with the reference scaled by its W/L against its reference diode's.
let ratio_tail = (@n.xdut.xopamp_p.xtail.nsg13_lv_pmos[w] / @n.xdut.xopamp_p.xtail.nsg13_lv_pmos[l])
+ / (@n.xdut.xbias.xmreference.nsg13_lv_pmos[w] / @n.xdut.xbias.xmreference.nsg13_lv_pmos[l])
let ratio_load = (@n.xdut.xopamp_p.xload.nsg13_lv_pmos[w] / @n.xdut.xopamp_p.xload.nsg13_lv_pmos[l])
+ / (@n.xdut.xbias.xmreference_load.nsg13_lv_pmos[w] / @n.xdut.xbias.xmreference_load.nsg13_lv_pmos[l])
let tail_p = abs(@n.xdut.xopamp_p.xtail.nsg13_lv_pmos[ids][last])
let tail_n = abs(@n.xdut.xopamp_n.xtail.nsg13_lv_pmos[ids][last])
let load_p = abs(@n.xdut.xopamp_p.xload.nsg13_lv_pmos[ids][last])
let load_n = abs(@n.xdut.xopamp_n.xload.nsg13_lv_pmos[ids][last])
let tail_p_error = 100 * (tail_p / (ratio_tail * reference) - 1)
let tail_n_error = 100 * (tail_n / (ratio_tail * reference) - 1)
let load_p_error = 100 * (load_p / (ratio_load * reference) - 1)
let load_n_error = 100 * (load_n / (ratio_load * reference) - 1)
echo "tail_p_error_pct = $&tail_p_error"
echo "tail_n_error_pct = $&tail_n_error"
echo "pullup_p_error_pct = $&load_p_error"
echo "pullup_n_error_pct = $&load_n_error"
.endc
.end

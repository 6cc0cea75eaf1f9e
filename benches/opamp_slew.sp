* Ciesh op-amp alone: slew over a hold and the next reset
.include benches/opamp_alone.spice

.control
* Keep the supply in a variable, because after an analysis a vector named vdd is the node voltage.
set supply = "$&vdd"

* SLEW
* The hold phase lifts out from vref to about vref + 0.5 V when S1 pulls x down, and the next
* reset brings it back. Each edge's steepest slope over 1 ns is taken on a 20 ps grid.
save out
* The deck leaves out the hold DC path and the probes of opamp_loop, on which this transient
* stalled at one corner or another whatever the path's inductance and gmin.
tran 20p 140n 0 20p
linearize out
let last = length(time) - 1
let slope = (v(out)[50, last] - v(out)[0, last - 50]) / 1n / 1e6
let rise_slope = vecmax(slope[2050, 4400])
let fall_slope = -vecmin(slope[4520, 6900])
echo "slew_rise_v_us = $&rise_slope"
echo "slew_fall_v_us = $&fall_slope"
.endc
.end

* Ciesh tone through a supply sag from 1.32 to 1.0 V and back, against constant supplies
.include circuits/ciesh.spice

.param period=100n start=50n count=14 warmup=4
.param fin={15/32/period} amplitude=0.2 vcm=0.3

* SUPPLY
* Each ramp takes 50 ns and starts 10 ns into the reset of its edge sample: sample 0 for the fall
* and sample 7 for the rise, so six samples follow each at its new level. The corner's vdd is not
* used. The constant runs repeat the deck with supply_low or supply_high changed.
.param supply_high=1.32 supply_low=1.0 ramp=50n
.param fall={start + warmup * period + 10n} rise={start + (warmup + 7) * period + 10n}
Vsupply supply_level 0 PWL(0 {supply_high} {fall} {supply_high} {fall + ramp} {supply_low} {rise} {supply_low} {rise + ramp} {supply_high})
.include benches/supply_harness.spice
.nodeset v(xdut.phi1)={supply_high} v(xdut.phi2)=0 v(xdut.phi2d)=0 v(xdut.gp)=0.2 v(xdut.gn)=0.2 v(outp)=0.2 v(outn)=0.2

.csparam fall={fall} rise={rise} ramp={ramp} supply_high={supply_high} supply_low={supply_low}
.control
save outp outn
let times = vector(count)
let resets = start + (warmup + times) * period
echo "period $&period" > supply.rec
echo resets $&resets >> supply.rec
let breaks = vector(6)
let breaks[1] = fall
let breaks[2] = fall + ramp
let breaks[3] = rise
let breaks[4] = rise + ramp
let breaks[5] = stop
let volts = vector(6)
let volts[0] = supply_high
let volts[1] = supply_high
let volts[2] = supply_low
let volts[3] = supply_low
let volts[4] = supply_high
let volts[5] = supply_high
echo supply_times $&breaks >> supply.rec
echo supply_volts $&volts >> supply.rec
echo "constant_volts $&supply_high $&supply_low" >> supply.rec
set record = varied
.endc
.include benches/supply_samples.spice

.control
alterparam supply_low=1.32
reset
set record = constant1
.endc
.include benches/supply_samples.spice

.control
alterparam supply_high=1.0
alterparam supply_low=1.0
reset
set record = constant2
.endc
.include benches/supply_samples.spice
.end

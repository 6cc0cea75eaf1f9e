* Ciesh tone through a supply ramp from 0 to vdd in 1 us, against a constant vdd
.include circuits/ciesh.spice

.param period=100n start=50n count=49 warmup=0
.param fin={15/32/period} amplitude=0.2 vcm=0.3

* SUPPLY
* The supply ramps to the corner's vdd, which make powerup sets to 1.0 V at every corner. The
* constant run repeats the deck with supply_start at vdd.
.param supply_start=0 supply_end={vdd} ramp=1u
Vsupply supply_level 0 PWL(0 {supply_start} {ramp} {supply_end})
.include benches/supply_harness.spice
.nodeset v(xdut.phi1)={supply_start} v(xdut.phi2)=0 v(xdut.phi2d)=0 v(xdut.gp)={0.2 * supply_start} v(xdut.gn)={0.2 * supply_start} v(outp)={0.2 * supply_start} v(outn)={0.2 * supply_start}

.csparam vdd={vdd} ramp={ramp} supply_start={supply_start} supply_end={supply_end}
.control
save outp outn
let times = vector(count)
let resets = start + (warmup + times) * period
echo "period $&period" > supply.rec
echo resets $&resets >> supply.rec
echo "supply_times 0 $&ramp $&stop" >> supply.rec
echo "supply_volts $&supply_start $&supply_end $&supply_end" >> supply.rec
echo "constant_volts $&supply_end" >> supply.rec
set record = varied
.endc
.include benches/supply_samples.spice

.control
alterparam supply_start=$&vdd
reset
set record = constant1
.endc
.include benches/supply_samples.spice
.end

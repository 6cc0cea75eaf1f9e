* Ciesh supply power over ten cycles of the 15/32 fs tone
.include circuits/ciesh.spice
.include benches/harness.spice

.param period=100n start=50n cycles=15 count=10 warmup=3
.param fin={15/32/period} amplitude=0.2 vcm=0.3
.csparam vdd={vdd}
Vgate gate 0 1

.control
save outp outn vdd#branch
.endc
.include benches/held_samples.spice

.control
* SUPPLY CURRENT
* over whole clock periods after the warm-up; the reference supply is not counted
let from = start + warmup * period
let to = start + (warmup + count) * period
meas tran supply_current avg i(vdd) from=$&from to=$&to
let power = -supply_current * vdd * 1000
echo "power_mw = $&power"
.endc
.end

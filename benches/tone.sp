* Ciesh tone at 15/32 fs, 0.8 Vpp differential, 10 MS/s
.include circuits/ciesh.spice
.include benches/harness.spice

* The pull-up bias stored on the coupling capacitors takes about 40 cycles to settle from the
* reset operating point, so the record starts after 60. Doubling that moved THD at tt by 0.46 dB.
.param period=100n start=50n cycles=15 count=32 warmup=60
.param fin={cycles/count/period} amplitude=0.2 vcm=0.3
Vgate gate 0 1

.control
save outp outn xdut.gp xdut.gn
.endc
.include benches/held_samples.spice

.include benches/virtual_ground_dip.spice
.end

* Ciesh tone at 15/32 fs, 0.8 Vpp differential, 20 MS/s
.include circuits/ciesh.spice
.include benches/harness.spice

.param period=50n start=25n cycles=15 count=32 warmup=6
.param fin={cycles/count/period} amplitude=0.2 vcm=0.3
Vgate gate 0 1

.control
save outp outn
.endc
.include benches/held_samples.spice
.end

* Ciesh tone at 15/32 fs, 0.8 Vpp differential, 10 MS/s, 0.35 V input common mode
.include circuits/ciesh.spice
.include benches/harness.spice

.param period=100n start=50n cycles=15 count=32 warmup=4
.param fin={cycles/count/period} amplitude=0.2 vcm=0.35
Vgate gate 0 1

.control
save outp outn xdut.gp xdut.gn
.endc
.include benches/held_samples.spice

.include benches/virtual_ground_dip.spice
.end

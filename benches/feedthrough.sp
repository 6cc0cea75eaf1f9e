* Ciesh feedthrough of a 6/13 fs tone applied only in the transfer phase
.include circuits/ciesh.spice
.include benches/harness.spice

.param period=100n start=50n cycles=6 count=13 warmup=4
.param fin={cycles/count/period} amplitude=0.2 vcm=0.3

* The tone starts 6 ns after clk falls, once phi2d has closed S1 at every corner, and stops as
* clk rises, so every sample sees the input at vcm. A tone that starts in the non-overlap gap
* steps x before S1 closes and measures op-amp settling instead of feedthrough.
Vgate gate 0 PULSE(0 1 {start+period/2+6n} 100p 100p {period/2-6n-200p} {period})

.control
save outp outn
.endc
.include benches/held_samples.spice
.end

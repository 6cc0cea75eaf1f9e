* Ciesh feedthrough of a 6/13 fs tone applied only in the transfer phase
.include circuits/ciesh.spice
.include benches/harness.spice

.param period=100n start=50n cycles=6 count=13 warmup=4
.param fin={cycles/count/period} amplitude=0.2 vcm=0.3

* TONE GATE
* The tone is let in as phi1 falls through 0.25 V, the level below which every switch is open,
* so the whole transfer phase is measured at every corner, including the gap before S1 closes.
* It stops 200 ps before clk rises, so every sample sees the input at vcm. A tone let in while
* the reset switch still conducts changes the sample and is not feedthrough.
Vwindow window 0 PULSE(0 1 {start+period/2} 100p 100p {period/2-400p} {period})
Bgate gate 0 V = v(window) * max(0, min(1, (0.3 - v(xdut.phi1)) / 0.1))

.control
save outp outn
.endc
.include benches/held_samples.spice
.end

* Ciesh held differential output with both inputs at the common mode
.include circuits/ciesh.spice
.include benches/harness.spice

.param period=100n start=50n cycles=1 count=2 warmup=2
.param fin=1 amplitude=0 vcm=0.3
Vgate gate 0 0

.control
save outp outn
.endc
.include benches/held_samples.spice

.control
let offset = samples[count - 1] * 1000
echo "offset_mv = $&offset"
.endc
.end

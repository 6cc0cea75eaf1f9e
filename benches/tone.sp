* Ciesh tone at 15/32 fs, 0.8 Vpp differential, 10 MS/s
.include circuits/ciesh.spice
.include benches/harness.spice

.param period=100n start=50n cycles=15 count=32 warmup=4
.param fin={cycles/count/period} amplitude=0.2 vcm=0.3
Vgate gate 0 1

.control
save outp outn xdut.gp xdut.gn
.endc
.include benches/held_samples.spice

.control
* VIRTUAL GROUND DIP
let first = (start + warmup * period) / grid
let last = length(time) - 1
let g_low = vecmin(v(xdut.gp)[first,last])
let g_low_n = vecmin(v(xdut.gn)[first,last])
if g_low_n < g_low
  let g_low = g_low_n
end
echo "g_min_v = $&g_low"
.endc
.end

.csparam period={period} start={start} cycles={cycles} count={count} warmup={warmup} amplitude={amplitude}

* clk starts high, so that the operating point is found in reset, where g has a DC path
Vclock clock_source 0 PULSE({vdd} 0 {start-period/2} 100p 100p {period/2-100p} {period})
Binp inp_source 0 V = {vcm} + {amplitude} * sin(2 * pi * {fin} * time) * v(gate)
Binn inn_source 0 V = {vcm} - {amplitude} * sin(2 * pi * {fin} * time) * v(gate)

.control
let grid = 0.1n
let stop = start + (warmup + count) * period
tran $&grid $&stop 0 0.2n
linearize

* HELD SAMPLES
* read 0.5 ns before clk rises, at the end of each hold
let difference = v(outp) - v(outn)
let samples = vector(count)
let k = 0
while k < count
  let index = (start + (warmup + k + 1) * period - 0.5n) / grid
  let samples[k] = difference[index]
  let k = k + 1
end
echo "cycles $&cycles" > held.rec
let differential = 2 * amplitude
echo "amplitude $&differential" >> held.rec
echo samples $&samples >> held.rec
.endc

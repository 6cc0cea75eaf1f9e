* Ciesh memory of held full-scale samples over runs and single reversals at 0.35 V common mode
.include circuits/ciesh.spice
.include benches/harness.spice
.include benches/memory_stimulus.spice

.control
save outp outn xdut.gp xdut.gn
let grid = 0.1n
let stop = start + count * period
tran $&grid $&stop 0 0.2n
linearize

* HELD SAMPLES AND END OF RESET
* Samples are read 0.5 ns before clk rises, as the ADC reads them, and g 0.2 ns before clk falls,
* which is ahead of phi1 at every corner.
let difference = v(outp) - v(outn)
let virtual = v(xdut.gp) - v(xdut.gn)
let samples = vector(count)
let reset_end = vector(count)
let k = 0
while k < count
  let index = (start + (k + 1) * period - 0.5n) / grid
  let samples[k] = difference[index]
  let index = (start + (k + 0.5) * period - 0.2n) / grid
  let reset_end[k] = virtual[index]
  let k = k + 1
end
echo samples $&samples >> memory.rec
echo g $&reset_end >> memory.rec
.endc
.end

* HELD SAMPLES OF ONE RUN
* read 0.5 ns before clk rises, and appended to supply.rec under the name in the variable record
.control
tran $&grid $&stop 0 0.2n
linearize
let difference = v(outp) - v(outn)
let samples = vector(count)
let k = 0
while k < count
  let index = (start + (warmup + k + 1) * period - 0.5n) / grid
  let samples[k] = difference[index]
  let k = k + 1
end
echo $record $&samples >> supply.rec
.endc

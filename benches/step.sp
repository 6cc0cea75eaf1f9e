* Ciesh settling of alternating full-scale samples at 0.35 V common mode
.include circuits/ciesh.spice
.include benches/harness.spice
.include benches/step_stimulus.spice

.control
save outp outn
tran 0.1n $&stop 0 0.2n
let difference = v(outp) - v(outn)
wrdata step.trace difference
echo "hold1 $&hold1_read $&hold1_start $&hold1_stop" > step.holds
echo "hold2 $&hold2_read $&hold2_start $&hold2_stop" >> step.holds
.endc
.end

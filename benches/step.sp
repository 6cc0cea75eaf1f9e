* Ciesh settling of full-scale steps after runs of the other sign at 0.35 V common mode
.include circuits/ciesh.spice
.include benches/harness.spice
.include benches/step_stimulus.spice

.control
save outp outn
tran 0.1n $&stop 0 0.2n
let difference = v(outp) - v(outn)
wrdata step.trace difference
echo "step1 $&step1_read $&step1_final $&step1_start $&step1_stop" > step.holds
echo "step2 $&step2_read $&step2_final $&step2_start $&step2_stop" >> step.holds
.endc
.end

* Ciesh branch alone, charge fed through by a 6/13 fs tone applied only in the transfer phase
Xdut inp inn xp xn gp gn outp outn vref phi1 phi2 phi2d vss branch

.param period=100n start=50n cycles=6 count=13 warmup=1
.param fin={cycles/count/period} amplitude=0.2 vcm=0.3 reference=0.2 step=0.2
.csparam period={period} start={start} cycles={cycles} count={count} warmup={warmup} amplitude={amplitude} step={step}

* HELD NODES
* The op-amps are replaced by sources that hold the virtual grounds and the outputs at vref, so
* the charge through Vgp and Vgn is what the transfer phase pushes into the virtual grounds.
Vss vss 0 0
Vref vref 0 {reference}
Vgp gp 0 {reference}
Vgn gn 0 {reference}
Voutp outp 0 {reference}
Voutn outn 0 {reference}

* CHARGE METER
* Copies of the two holding currents are summed on 1 pF, so v(charge) in volts is the differential
* charge in pC. The capacitor is integrated with the same method and steps as the branch, which
* integ() on the source currents was not, and that error alone read -42 dB.
Fp 0 charge Vgp 1
Fn charge 0 Vgn 1
Ccharge charge 0 1p
Rcharge charge 0 1T

* CLOCKS
* Mid-swing edges of the clock generator at tt, from the falling clk edge at the start of each
* cycle: phi1 falls at 0.42 ns and rises at 52.11 ns, phi2 rises at 2.14 ns and falls at 50.44 ns,
* phi2d rises at 3.30 ns and falls at 50.39 ns. Its edges take about 0.3 ns.
Vphi1 phi1_source 0 PULSE({vdd} 0 {start+0.27n} 0.3n 0.3n 51.39n {period})
Vphi2 phi2_source 0 PULSE(0 {vdd} {start+1.99n} 0.3n 0.3n 48.0n {period})
Vphi2d phi2d_source 0 PULSE(0 {vdd} {start+3.15n} 0.3n 0.3n 46.79n {period})
Rphi1 phi1_source phi1 100
Rphi2 phi2_source phi2 100
Rphi2d phi2d_source phi2d 100

* INPUTS
* The tone is gated on just after phi1 opens and off before phi1 closes again, so every sample is
* taken at vcm. A differential step in the first reset phase gives the reference charge C1 times step.
Vgate gate 0 PULSE(0 1 {start+0.6n} 100p 100p {period/2-1n} {period})
Vstep step_gate 0 PWL(0 0 10n 0 10.1n 1 {start+period/2+10n} 1 {start+period/2+10.1n} 0)
Binp inp_source 0 V = {vcm} + {amplitude} * sin(2 * pi * {fin} * time) * v(gate) + {step/2} * v(step_gate)
Binn inn_source 0 V = {vcm} - {amplitude} * sin(2 * pi * {fin} * time) * v(gate) - {step/2} * v(step_gate)
Rsource_p inp_source inp 100
Rsource_n inn_source inn 100

.control
save charge
let grid = 0.05n
let stop = start + (warmup + count) * period
tran $&grid $&stop 0 0.1n
linearize
let charge = v(charge) * 1e-12

* REFERENCE CHARGE
* read just before phi1 falls, 40 ns after the step
let before = charge[9n / grid]
let after = charge[(start + 0.2n) / grid]
let capacitance = (after - before) / step

* TRANSFER-PHASE CHARGE
* from just after phi1 opens to 0.5 ns before phi2 falls
let samples = vector(count)
let k = 0
while k < count
  let begin = start + (warmup + k) * period
  let opened = charge[(begin + 0.5n) / grid]
  let closed = charge[(begin + period / 2 - 0.5n) / grid]
  let samples[k] = (closed - opened) / capacitance
  let k = k + 1
end
echo "cycles $&cycles" > held.rec
let differential = 2 * amplitude
echo "amplitude $&differential" >> held.rec
echo samples $&samples >> held.rec
let picofarads = capacitance * 1e12
echo "c1_pf = $&picofarads"
.endc
.end

* Ciesh clock generator non-overlap gaps at the switch gates, whole S/H as the load
.include circuits/ciesh.spice
.include benches/harness.spice

.param period=100n
.csparam period={period} vdd={vdd}

* clk starts high, so that the operating point is found in reset
Vclock clock_source 0 PULSE({vdd} 0 0 100p 100p {period/2-100p} {period})
Vinp inp_source 0 0.3
Vinn inn_source 0 0.3

* SWITCH LEVEL
* Gaps are taken where each phase crosses 0.25 V. S1 and the C2 bottom switches have their
* channel at 0 V, the lowest of any switch, and at ff_hot they pass about 0.3 % of their
* on-current with 0.25 V on the gate. Below that level every switch counts as open.
.csparam switch_level=0.25

.control
save clk xdut.phi1 xdut.phi2 xdut.phi2d
let stop = 1.65 * period
tran 0.02n $&stop 0 0.02n
let clock_level = vdd / 2
echo "clock_level $&clock_level" > clock.levels
echo "switch_level $&switch_level" >> clock.levels
echo "settle 40e-9" >> clock.levels
wrdata clock.trace v(clk) v(xdut.phi1) v(xdut.phi2) v(xdut.phi2d)
.endc
.end

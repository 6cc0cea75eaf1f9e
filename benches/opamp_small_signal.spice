* Only the operating points and small-signal runs of opamp_loop take these elements. The
* transients (opamp_slew and the model's hold transfer) leave them out, because with the kilohenry
* path and the zero-volt probes on the large capacitances of g and first their Newton steps stopped
* converging at random corners and input levels ('timestep too small').

* CURRENT INJECTION
* the second source of the double injection, into the virtual ground
Iinject 0 g dc 0 ac 0

* HOLD DC PATH
* g has no DC path in hold. This sets out = g + Vset at DC and is open above a few hundred Hz.
Lpath out set 1e6
Vset set g dc 0
* 1 Gohm across the inductor. It came in while this bench still ran the slew transient, which
* stalled in its first steps without it, and every loop figure since then has it.
Rdamp out set 1e9

* FIRST-STAGE TRANSCONDUCTANCE PROBE
* Open (1 fF) except in the gm run, where 1 nF holds the first-stage output at AC ground.
Vfirst xdut.first first_probe dc 0
Cfirst first_probe 0 1f

* KT REFERENCE
* The thermal noise of this resistor gives 4kT at the corner's temperature.
Vkt kt_source 0 dc 0 ac 0
Rkt kt_source kt 1k

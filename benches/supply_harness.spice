* SOURCES ON THE DECK'S OWN SUPPLY
* The deck sets the supply waveform on supply_level. vdd follows it, the clock swings between vss
* and it, as the logic that drives the clock does, and the 10 uA reference is taken from vdd. The
* clock reads the level from supply_level and not from vdd, because a source that reads vdd
* couples into the matrix of the whole supply net and slowed every step by about a quarter.
Xdut vdd vss iref clk inp inn outp outn ciesh
Evdd vdd 0 supply_level 0 1
Vss vss 0 0
Iref vdd iref 10u
Rsource_p inp_source inp 100
Rsource_n inn_source inn 100
Cload_p outp 0 1p
Cload_n outn 0 1p

* clk starts high, so that the operating point is found in reset, where g has a DC path
Vclock_phase clock_phase 0 PULSE(1 0 {start-period/2} 100p 100p {period/2-100p} {period})
Bclock clock_source 0 V = v(supply_level) * v(clock_phase)
Rclock clock_source clk 100
Binp inp_source 0 V = {vcm} + {amplitude} * sin(2 * pi * {fin} * time)
Binn inn_source 0 V = {vcm} - {amplitude} * sin(2 * pi * {fin} * time)

.csparam period={period} start={start} count={count} warmup={warmup}
.control
let grid = 0.1n
let stop = start + (warmup + count) * period
.endc

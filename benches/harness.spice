.include benches/supplies.spice
Xdut vdd vss iref clk inp inn outp outn ciesh
Rclock clock_source clk 100

.include benches/supplies.spice
Xdut vdd vss iref clk inp inn outp outn ciesh
Rclock clock_source clk 100

* The operating point at ss_cold needs the reset state as a start.
.nodeset v(xdut.phi1)={vdd} v(xdut.phi2)=0 v(xdut.phi2d)=0 v(xdut.gp)=0.2 v(xdut.gn)=0.2 v(outp)=0.2 v(outn)=0.2

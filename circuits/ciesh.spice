.subckt ciesh vdd vss iref clk inp inn outp outn
Xbias iref vbp vbp_load vref vdd vss bias
Xclock clk phi1 phi2 phi2d vdd vss clockgen
Xbranch inp inn xp xn gp gn outp outn vref phi1 phi2 phi2d vss branch
Xopamp_p vref gp outp gp vref phi1 phi2 vbp vbp_load vdd vss opamp
Xopamp_n vref gn outn gn vref phi1 phi2 vbp vbp_load vdd vss opamp
Xwiring xp xn gp gn outp outn vref vbp vbp_load phi1 phi2 phi2d vss wiring
.ends ciesh

* ESTIMATED WIRING
* Kept out of the blocks so that a drawn block's extraction can replace its share.
* The cmim model has no bottom-plate capacitance, so the x nodes carry an estimate of it.
.subckt wiring xp xn gp gn outp outn vref vbp vbp_load phi1 phi2 phi2d vss
Xxp xp vss cparasitic c=60f    ; C1 and C2 bottom plates, R and S1
Xxn xn vss cparasitic c=60f
Xgp gp vss cparasitic c=40f    ; top plates to the op-amp gate
Xgn gn vss cparasitic c=40f
Xoutp outp vss cparasitic c=40f
Xoutn outn vss cparasitic c=40f
Xvref vref vss cparasitic c=50f
Xvbp vbp vss cparasitic c=30f
Xvbp_load vbp_load vss cparasitic c=30f
Xphi1 phi1 vss cparasitic c=100f    ; clock lines across the core
Xphi2 phi2 vss cparasitic c=100f
Xphi2d phi2d vss cparasitic c=100f
.ends wiring

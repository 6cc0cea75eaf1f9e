.subckt ciesh vdd vss iref clk inp inn outp outn
Xbias iref vbp vbp_load vref vdd vss bias
Xclock clk phi1 phi2 phi2d vdd vss clockgen
Xbranch inp inn xp xn gp gn outp outn vref phi1 phi2 phi2d vss branch
Xopamp_p vref gp outp gp vref phi1 phi2 vbp vbp_load vdd vss opamp
Xopamp_n vref gn outn gn vref phi1 phi2 vbp vbp_load vdd vss opamp
Xroutes gp gn outp outn vref vbp vbp_load phi1 phi2 phi2d vss routes
.ends ciesh

* ROUTES BETWEEN BLOCKS
* branch and opamp are simulated as their extractions, which carry every wire inside them, so only
* the routes between the blocks are estimated here. Floorplan: opamp_p, branch and opamp_n in one
* row about 700 um wide, bias and clockgen below. The branch has its pins on one side, so the far
* op-amp's g and out routes pass around it, and the near ones are matched to them. 0.1 fF/um for
* minimum-width signal routes, 0.15 fF/um for the 1 um wide clock lines.
.subckt routes gp gn outp outn vref vbp vbp_load phi1 phi2 phi2d vss
Xgp gp vss cparasitic c=25f          ; 250 um, op-amp input to the C1 and Cf top plates
Xgn gn vss cparasitic c=25f
Xoutp outp vss cparasitic c=25f      ; 250 um, op-amp output to Cf
Xoutn outn vss cparasitic c=25f
Xvref vref vss cparasitic c=50f      ; 500 um, bias to the branch and both op-amps
Xvbp vbp vss cparasitic c=45f        ; 450 um, bias to both op-amps
Xvbp_load vbp_load vss cparasitic c=45f
Xphi1 phi1 vss cparasitic c=90f      ; 600 um, clockgen to the branch and both reset switches
Xphi2 phi2 vss cparasitic c=90f
Xphi2d phi2d vss cparasitic c=45f    ; 300 um, clockgen to the branch only
.ends routes

.include benches/supplies.spice
Vclock clk 0 {vdd}
Vinp inp_source 0 0.3
Vinn inn_source 0 0.3

Xbias iref vbp vbp_load vref vdd vss bias
Xclock clk phi1 phi2 phi2d vdd vss clockgen
Xbranch inp inn xp xn gp gn outp outn vref phi1 phi2 phi2d vss branch
Xopamp_p vref forward outp gp vref phi1 phi2 vbp vbp_load vdd vss opamp
Xopamp_n vref gn outn gn vref phi1 phi2 vbp vbp_load vdd vss opamp
Xroutes gp gn outp outn vref vbp vbp_load phi1 phi2 phi2d vss routes

* The operating point at ss_cold needs the reset state as a start.
.nodeset v(phi1)={vdd} v(phi2)=0 v(phi2d)=0 v(gp)=0.2 v(gn)=0.2 v(outp)=0.2 v(outn)=0.2

* LOOP BREAK
* between the virtual ground and the p-side op-amp's input gate
Vinject forward gp dc 0 ac 0
Iinject 0 gp dc 0 ac 0

* HOLD DC PATHS
* g has no DC path in hold. These set out = g + Vset at DC and are open above a few hundred Hz.
Lpath_p outp set_p 1e6
Vset_p set_p gp dc 0
Lpath_n outn set_n 1e6
Vset_n set_n gn dc 0

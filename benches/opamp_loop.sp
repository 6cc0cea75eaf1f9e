* Ciesh op-amp alone: reset loop gain, hold gain, slew, input capacitance and noise
.param period=100n
.csparam vdd={vdd}

* SUPPLIES AND BIAS
* vbp and vbp_load come from 10 uA bench currents into PMOS diodes of the bias block's sizes.
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vbp 0 10u
Xreference vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Ibias_load vbp_load 0 10u
Xreference_load vbp_load vbp_load vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Cvbp vbp vdd 4p
Cvbp_load vbp_load vdd 4p
* vref through the follower's output impedance and its decoupling
Vref_source vref_source 0 0.21
Rref vref_source vref 1.3k
Cvref vref 0 30p

* PHASES
* Each phase is a DC level, which the operating points and the AC runs take, plus an edge
* source that is zero at the start. In the transient this gives reset until 40 ns, hold until
* 90 ns, then reset again.
Vphi1 phi1_level 0 dc {vdd}
Vphi2 phi2_level 0 dc 0
Vphi2d phi2d_level 0 dc 0
Vphi1_edges phi1_source phi1_level pwl(0 0 40n 0 40.1n {-vdd} 90.4n {-vdd} 90.5n 0)
Vphi2_edges phi2_source phi2_level pwl(0 0 40.4n 0 40.5n {vdd} 89.9n {vdd} 90n 0)
Vphi2d_edges phi2d_source phi2d_level pwl(0 0 41.4n 0 41.5n {vdd} 89.4n {vdd} 89.5n 0)
Rphi1 phi1_source phi1 100
Rphi2 phi2_source phi2 100
Rphi2d phi2d_source phi2d 100

.nodeset v(g)=0.21

* OP-AMP
Xdut inp forward out g vref phi1 phi2 vbp vbp_load vdd vss opamp
Vinp inp vref dc 0 ac 0

* LOOP BREAK
* between the virtual ground and the inverting input gate
Vinject forward g dc 0 ac 0
Iinject 0 g dc 0 ac 0

* HOLD DC PATH
* g has no DC path in hold. This sets out = g + Vset at DC and is open above a few hundred Hz.
Lpath out set 1e6
Vset set g dc 0
* 1 Gohm across the inductor, because without it the transient stalled in its first steps at
* some corners and with an unstable reset loop
Rdamp out set 1e9

* BRANCH HALF AT THE VIRTUAL GROUND
* C1 reaches ground through R and the 100 ohm source, Cf sits across the reset switch and C2
* is reset between vref and vss. Sizes as in the branch.
Vinput input_source 0 0.5
Rsource input_source input 100
XR input x vss rppd w=2u l=11.3u
XS1 x phi2d vss vss sg13_lv_nmos w=24u l=0.13u ng=4
XC1_1 g x cap_cmim w=15.76u l=15.76u
XC1_2 g x cap_cmim w=15.76u l=15.76u
XC1_3 g x cap_cmim w=15.76u l=15.76u
XC1_4 g x cap_cmim w=15.76u l=15.76u
XC1_5 g x cap_cmim w=15.76u l=15.76u
XC1_6 g x cap_cmim w=15.76u l=15.76u
XC1_7 g x cap_cmim w=15.76u l=15.76u
XC1_8 g x cap_cmim w=15.76u l=15.76u
XCf_1 g out cap_cmim w=15.76u l=15.76u
XCf_2 g out cap_cmim w=15.76u l=15.76u
XCf_3 g out cap_cmim w=15.76u l=15.76u
XCf_4 g out cap_cmim w=15.76u l=15.76u
XCf_5 g out cap_cmim w=15.76u l=15.76u
XCf_6 g out cap_cmim w=15.76u l=15.76u
XCf_7 g out cap_cmim w=15.76u l=15.76u
XCf_8 g out cap_cmim w=15.76u l=15.76u
XC2_1 top bottom cap_cmim w=15.76u l=15.76u
XC2_2 top bottom cap_cmim w=15.76u l=15.76u
XC2_3 top bottom cap_cmim w=15.76u l=15.76u
XC2_4 top bottom cap_cmim w=15.76u l=15.76u
XC2_5 top bottom cap_cmim w=15.76u l=15.76u
XC2_6 top bottom cap_cmim w=15.76u l=15.76u
XC2_7 top bottom cap_cmim w=15.76u l=15.76u
XC2_8 top bottom cap_cmim w=15.76u l=15.76u
XTOP_RESET top phi1 vref vss sg13_lv_nmos w=12u l=0.13u ng=2
XBOTTOM_RESET bottom phi1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XTOP_TRANSFER top phi2 g vss sg13_lv_nmos w=16u l=0.13u ng=4
XBOTTOM_TRANSFER bottom phi2d x vss sg13_lv_nmos w=8u l=0.13u ng=2

* LOADS
* the ADC's 1 pF and the estimated wiring of the top level
Cload out 0 1p
Xwire_g g vss cparasitic c=40f
Xwire_out out vss cparasitic c=40f
Xwire_x x vss cparasitic c=60f

* FIRST-STAGE TRANSCONDUCTANCE PROBE
* Open (1 fF) except in the gm run, where 1 nF holds the first-stage output at AC ground.
Vfirst xdut.first first_probe dc 0
Cfirst first_probe 0 1f

* KT REFERENCE
* The thermal noise of this resistor gives 4kT at the corner's temperature.
Vkt kt_source 0 dc 0 ac 0
Rkt kt_source kt 1k


.control
* Keep the supply in a variable, because after an analysis a vector named vdd is the node voltage.
set supply = "$&vdd"

* SLEW
* The hold phase lifts out from vref to about vref + 0.5 V when S1 pulls x down, and the next
* reset brings it back. Each edge's steepest slope over 1 ns is taken on a 20 ps grid.
save out
* The hold DC path is 1 H for the transient only. At 1 MH the extracted op-amp still stalled in
* the first steps at tt and ss_hot with the 1 Gohm across it. 1 H is above 600 Mohm at 100 MHz.
alter lpath = 1
tran 20p 140n 0 20p
alter lpath = 1e6
linearize out
let last = length(time) - 1
let slope = (v(out)[50, last] - v(out)[0, last - 50]) / 1n / 1e6
let rise_slope = vecmax(slope[2050, 4400])
let fall_slope = -vecmin(slope[4520, 6900])
echo "slew_rise_v_us = $&rise_slope"
echo "slew_fall_v_us = $&fall_slope"
save all

* HOLD GAIN AND UNITY-GAIN FREQUENCY
* open-loop gain out over the inverting input, with the hold-phase load
alter vphi1 dc = 0
alter vphi2 dc = $supply
alter vphi2d dc = $supply
foreach level 0.28 0.48 0.68
  op
  let offset = $level - v(g)
  alter vset dc = $&offset
  op
  alter vinject ac = 1
  ac dec 20 1k 10G
  let open_gain = mag(v(out) / v(forward))
  let gain_db = db(open_gain[0])
  if $level = 0.28
    echo "dc_gain_028_db = $&gain_db"
  end
  if $level = 0.68
    echo "dc_gain_068_db = $&gain_db"
  end
  if $level = 0.48
    echo "dc_gain_048_db = $&gain_db"
    let points = length(open_gain)
    let crossing = -1
    let k = 1
    while k < points
      if crossing < 0
        if open_gain[k] < 1
          let crossing = k
        end
      end
      let k = k + 1
    end
    if crossing > 0
      let share = ln(open_gain[crossing - 1]) / ln(open_gain[crossing - 1] / open_gain[crossing])
      let crossover = frequency[crossing - 1] * (frequency[crossing] / frequency[crossing - 1]) ^ share / 1e6
      echo "unity_gain_mhz = $&crossover"
    else
      echo "opamp_loop: no unity-gain crossing of the open-loop gain"
    end
  end
  alter vinject ac = 0
end

alter vphi1 dc = $supply
alter vphi2 dc = 0
alter vphi2d dc = 0
alter vset dc = 0

* RESET LOOP GAIN
* Middlebrook double injection, as in the S/H loop bench
op
alter vinject ac = 1
alter iinject ac = 0
ac dec 40 10k 10G
let voltage_ratio = -v(g) / v(forward)
set voltage_plot = $curplot
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 10k 10G
let forward_current = -i(vinject)
let current_ratio = (1 - forward_current) / forward_current
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase = cph(loop_gain) * 180 / pi
let points = length(gain_db)
let crossing = -1
let k = 1
while k < points
  if crossing < 0
    if gain_db[k] < 0
      let crossing = k
    end
  end
  let k = k + 1
end
if gain_db[0] < 20
  echo "opamp_loop: low-frequency reset loop gain under 20 dB"
  let crossing = -1
end
if abs(phase[0]) > 45
  echo "opamp_loop: low-frequency reset loop gain is not positive"
  let crossing = -1
end
if crossing > 0
  let share = gain_db[crossing - 1] / (gain_db[crossing - 1] - gain_db[crossing])
  let margin = 180 + phase[crossing - 1] + share * (phase[crossing] - phase[crossing - 1])
  let crossover = frequency[crossing - 1] * (frequency[crossing] / frequency[crossing - 1]) ^ share / 1e6
  echo "pm_reset_deg = $&margin"
  echo "reset_crossover_mhz = $&crossover"
else
  echo "opamp_loop: no unity-gain crossing of the reset loop"
end
alter iinject ac = 0

* INPUT CAPACITANCE
* current into the inverting input over its voltage at 1 MHz, in reset
alter vinject ac = 1
ac lin 1 1meg 1meg
let capacitance = imag(-i(vinject) / v(forward)) / (2 * pi * 1e6) * 1e12
echo "input_cap_pf = $&capacitance"
alter vinject ac = 0

* NOISE AT 10 MHZ
* input-referred at the non-inverting input, op-amp in its unity-gain reset. Values are kept in
* variables, because each analysis leaves its vectors in its own plot.
alter vinp ac = 1
noise v(out) vinp lin 1 10meg 10meg
let density = inoise_spectrum
set density_value = "$&density"
alter vinp ac = 0
alter vkt ac = 1
noise v(kt) vkt lin 1 10meg 10meg
let four_kt = onoise_spectrum ^ 2 / 1e3
set four_kt_value = "$&four_kt"
alter vkt ac = 0

* first-stage transconductance, output held at AC ground
alter cfirst = 1n
alter vinp ac = 1
ac lin 1 10meg 10meg
let transconductance = mag(i(vfirst))
alter vinp ac = 0
alter cfirst = 1f
let factor = $density_value ^ 2 * transconductance / $four_kt_value
let density_nv = $density_value * 1e9
let gm_ms = transconductance * 1e3
echo "noise_density_nv = $&density_nv"
echo "gm1_ms = $&gm_ms"
echo "noise_factor = $&factor"

.endc
.end

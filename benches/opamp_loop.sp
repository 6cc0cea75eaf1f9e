* Ciesh op-amp alone: reset loop gain, hold gain, input capacitance and noise
.include benches/opamp_alone.spice
.include benches/opamp_small_signal.spice

.control
* Keep the supply in a variable, because after an analysis a vector named vdd is the node voltage.
set supply = "$&vdd"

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

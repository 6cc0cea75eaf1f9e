* Ciesh op-amp loop gain in reset and in hold, double injection at the virtual ground
.include circuits/ciesh.spice

.include benches/static_phase.spice

.control
save gp forward vinject#branch vref
let levels = vector(4)
let levels[1] = 0.28
let levels[2] = 0.48
let levels[3] = 0.68
let run = 0
while run < 4
  if run = 1
    alter vclock dc = 0
  end
  if run > 0
    op
    let offset = levels[run] - v(vref)
    alter vset_p dc = offset
    alter vset_n dc = offset
  end

  * VOLTAGE AND CURRENT INJECTION
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 40 10k 10G
  let voltage_ratio = -v(gp) / v(forward)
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

  * UNITY-GAIN CROSSING
  * a crossing is searched point by point, because a failed meas keeps its old value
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
    echo "loop: low-frequency loop gain under 20 dB"
    let crossing = -1
  end
  if abs(phase[0]) > 45
    echo "loop: low-frequency loop gain is not positive"
    let crossing = -1
  end
  if crossing > 0
    let share = gain_db[crossing - 1] / (gain_db[crossing - 1] - gain_db[crossing])
    let margin = 180 + phase[crossing - 1] + share * (phase[crossing] - phase[crossing - 1])
    if run = 0
      echo "pm_reset_deg = $&margin"
    else
      echo "pm_hold_deg = $&margin"
    end
  else
    echo "loop: no unity-gain crossing in run $&run"
  end
  let run = run + 1
end
.endc
.end

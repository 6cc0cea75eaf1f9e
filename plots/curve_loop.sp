* Ciesh loop gain curves in reset and in hold, double injection at the virtual ground
.include circuits/ciesh.spice

.include benches/static_phase.spice

.control
save gp forward vinject#branch vref
let levels = vector(4)
let levels[1] = 0.28
let levels[2] = 0.48
let levels[3] = 0.68
echo "hold_outputs 0.28 0.48 0.68" > loop.levels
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

  * CURVES
  if run = 0
    wrdata loop_reset.data gain_db phase
  end
  if run = 1
    wrdata loop_hold1.data gain_db phase
  end
  if run = 2
    wrdata loop_hold2.data gain_db phase
  end
  if run = 3
    wrdata loop_hold3.data gain_db phase
  end
  let run = run + 1
end
.endc
.end

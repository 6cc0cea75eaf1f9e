Vdd vdd 0 {vdd}
Vss vss 0 0
Vreference_supply reference_supply 0 {vdd}
Iref reference_supply iref 10u
Rsource_p inp_source inp 100
Rsource_n inn_source inn 100
Cload_p outp 0 1p
Cload_n outn 0 1p

# Ciesh

Ciesh is the sample-and-hold in front of a 10-bit, 10 MS/s ADC on IHP SG13G2. It runs from a sagging 1.0 to 1.32 V supply over -40 to 125 C with no clock booster or charge pump, so no switch sits on a node that swings with the input. It uses the cross-coupled passive sampling branch of "A Novel Low-Voltage Cross-Coupled Passive Sampling Branch for Reset- and Switched-Opamp Circuits" (Sin, U and Martins, Section II), with two single-ended reset op-amps working pseudo-differentially, a cascode-mirror bias network and a non-overlapping clock generator. Every block is hand-written SPICE on sg13_lv devices, cap_cmim and rppd.

```
           R          xp                         Cf
  inp ---/\/\/---+----||C1----+-- gp ---+-------||-------+
                 |            |         |  reset (phi1)  |
          S1 (phi2d)    C2 <--+         +--/ -- / -------+-- outp -> 1 pF
                 |      (from xn)       |     | (phi2 to vref)
                vss                    -|\ opamp         |
                                  vref -|/---------------+
  (mirror image for inn, xn, gn, outn; the n-side C2 joins xp to gn in phi2)

  clk -> clockgen -> phi1, phi2, phi2d     iref (10 uA) -> bias -> vbp, vbp_load, vref
```

During phi1 (clk high) each op-amp is reset to unity gain, C1 samples the input through R, and C2 is reset between vss and vref. The sample is taken when the reset switch opens, with vref on both of its sides. During phi2 S1 divides the input down to a few percent on x, and the cross-coupled C2 cancels the charge that this attenuated input pushes through C1, so the differential output is the differential input sampled at the end of phi1.

## Results

Figures from the `signoff run signoff/ciesh.toml` of a whole .ci/run from a fresh clone (CI run below). branch and opamp are simulated as their extracted netlists (Magic, capacitance only, parallel fingers merged), bias and clockgen as schematics with the routes between the blocks estimated. The figures are the worst over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, and over 20 or 30 fixed-seed mismatch samples at tt where the row says so. signoff prints these rows as "met on the schematic", because two blocks stay schematics; its netlist folder shows that branch and opamp came in extracted.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| THD, 0.8 Vpp differential, 10 MS/s | at most -60 dBc | -78.2 dBc | ss_hot | extracted core | met |
| THD with the input common mode at 0.35 V (project row) | at most -60 dBc | -74.7 dBc | ss_hot | extracted core | met |
| Settling at the end of hold, full-scale step | at most 0.1 % | 0.056 % | ff_hot | extracted core | met |
| Feedthrough of a transfer-phase tone, 20 samples | at most -50 dB | -73.2 dB | tt | extracted core | met |
| Differential offset, 30 samples | within 15 mV | -3.0 mV | tt | extracted core | met |
| Input-referred noise, estimate from .noise | at most 200 uVrms | 197.0 uVrms | ff_hot | extracted core | met, 3 uV of margin |
| Phase margin in reset | at least 55 deg | 55.9 deg | ff_hot | extracted core | met, 0.9 deg of margin |
| Phase margin in hold (outputs 0.28, 0.48, 0.68 V) | at least 55 deg | 73.1 deg | ff_hot | extracted core | met |
| Power at 1.2 V, 27 C | at most 2 mW | 1.92 mW | tt | extracted core | met |
| SINAD, whole S/H at tt | at least 54 dB | 89.6 dB | tt | extracted core | met |
| SINAD, whole S/H at every corner | at least 54 dB | 70.3 dB | ss_hot | extracted core | met |
| Smallest clock non-overlap gap at the switch gates (project row) | at least 0.5 ns | 1.22 ns | ff_cold | extracted core | met |
| Model against transistors | within 3 dB | | | | not built, pending |
| THD at tt (stretch) | at most -70 dBc | -93.0 dBc | tt | extracted core | met |
| THD at 20 MS/s (stretch) | at most -60 dBc | -59.4 dBc | tt | extracted core | **missed** (stretch, gates nothing) |

The thd row binds on the extracted core, and tone ran both extracted blocks at every corner, so it is met on the extracted core. The drawn blocks are also signed off alone (both SIGNOFF PASS in the same CI run): the branch's feedthrough over 20 samples at tt in signoff/branch.toml, and the op-amp's pm_reset at every corner in signoff/opamp.toml (doc/drawn_core.md). The stretch row at 20 MS/s was -84.4 dBc on the first cut and is missed now, because the larger Cc of the reworked op-amp slews more slowly in a 23 ns hold.

More figures from the same run (extracted core):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| THD (dBc) | -93.0 | -89.2 | -78.2 | -95.0 | -82.5 |
| THD at 0.35 V common mode (dBc) | -93.2 | -87.6 | -74.7 | -95.2 | -79.9 |
| SINAD (dB) | 89.6 | 87.3 | 70.3 | 94.2 | 80.2 |
| Gain (dB) | -0.14 | -0.17 | -0.19 | -0.11 | -0.13 |
| Lowest virtual ground, g_min_v (V) | -0.003 | 0.006 | 0.018 | -0.018 | -0.010 |
| Settling error (%) | 0.011 | 0.032 | 0.029 | 0.005 | 0.056 |
| Noise, reset / hold / total (uVrms) | 105 / 117 / 158 | 87 / 101 / 133 | 117 / 130 / 175 | 98 / 109 / 147 | 133 / 145 / 197 |
| Phase margin, reset / hold worst (deg) | 72.1 / 79.4 | 80.7 / 89.0 | 65.8 / 76.7 | 73.2 / 81.2 | 55.9 / 73.1 |
| Smallest clock gap (ns) | 1.60 | 2.40 | 2.35 | 1.22 | 1.46 |

The noise and pm_reset rows are met with little margin at ff_hot. The split of the noise, the three attempts on the reworked op-amp and the sweep of the nulling resistor against settling on the drawn core are in doc/failure_notes.md. The noise estimate integrates the leakage shot noise of the open virtual ground in hold from 10 kHz, although the island is reset every 100 ns, so it overstates that share (about 50 uV at ff_hot on the schematic).

The two spectra below are plotted by measure/plot_spectrum.py from the held samples of the tone bench in the CI run of this table (extracted core).

![Spectrum of the held samples at tt](doc/tone_spectrum.png)

![Spectrum of the held samples at ss_hot](doc/tone_spectrum_ss_hot.png)

## Drawn core

branch and opamp are drawn by layout/branch.py and layout/opamp.py, klayout.db scripts that read every device size from the block's netlist by instance name, so the schematic stays the one source of sizes. Both are DRC-clean and match their schematics in LVS in the CI run of the Results table, which gives their areas. doc/drawn_core.md describes the placement and the blocks' own sign-off.

| Block | Area (um2) | Extracted wiring (fF) |
|---|---|---|
| branch | 42 553 | 1 529 |
| opamp | 45 561 | 972 |

![Sampling branch](doc/branch_layout.png)

![Op-amp](doc/opamp_layout.png)

## Blocks

One block a file under circuits/. circuits/ciesh.spice holds the top level and the routes between the blocks, estimated from a floorplan of the core (opamp_p, branch and opamp_n in a row, bias and clockgen below). The wiring inside branch and opamp comes from their extractions.

| Cell | Ports | Contents |
|---|---|---|
| ciesh | vdd vss iref clk inp inn outp outn | branch, two opamp, bias, clockgen, estimated routes between them |
| branch | inp inn xp xn gp gn outp outn vref phi1 phi2 phi2d vss | R pair (rppd, 1.5 kohm), S1 pair (24 um), C1, C2 and Cf pairs of eight 0.375 pF cap_cmim units each, C2 switches |
| opamp | inp inn out rst vref phi1 phi2 vbp vbp_load vdd vss | PMOS pair (480u/0.2u) on a 600 uA tail, NMOS mirror with 110 ohm source resistors, class-AB NMOS driver with an AC-coupled PMOS pull-up idling at 120 uA, Miller Cc of 8 pF with a 500 ohm nulling resistor (3 um rppd), 3.5 pF on the output, T-switch reset from out to rst |
| bias | iref vbp vbp_load vref vdd vss; it probes the op-amp devices by name, so it runs on the schematics (`--schematic`) | 5 s (schematic) |
| clockgen | clk phi1 phi2 phi2d vdd vss | 24 s |

Device junction areas are left to the kit's MOS wrappers, which compute them when they are 0. The simulated netlist carries them (the op-amp driver, 40 um in 8 fingers, has ad = 7.6 um2).

Ports that differ from the plan:

| Port | Change | Reason |
|---|---|---|
| opamp rst | added | The reset switch's virtual-ground end. The top level ties it to inn, and the loop bench breaks the loop between g and the input gate in both phases. |
| opamp and bias vbn | removed | No op-amp device is biased from an NMOS gate voltage. |
| opamp and bias vbp_load | added | The class-AB pull-ups take their bias from a reference at a quarter of the tails' current density, so they stay in saturation up to a 0.77 V output at 1.0 V. |
| branch xp, xn | added | The attenuated input nodes, where benches probe. |

Budgets that moved from the plan:
- The op-amp runs a 600 uA tail and a second stage idling at 120 uA, with Cc = 8 pF and 3.5 pF on its output (plan: 460 uA, 170 uA, 4.5 pF). The output capacitor limits the band of the second stage's and the nulling resistor's noise, which Cc does not set. The pair is 480u/0.2u, for gm/Id near 17 at 125 C with 0.6 pF at its gate, and the mirror has about 110 ohm in its sources, which lowers its share of the noise. Larger source resistors put the input device on g into triode during the g dip at ff_hot and missed the settling (see doc/failure_notes.md).
- The op-amp's DC gain is 46 to 55 dB over outputs of 0.28 to 0.68 V at every corner (plan: 70 dB), from opamp_loop on the schematic. The lv NMOS has an Early voltage near 1 to 1.6 V, and the 1.0 V supply leaves no room for cascodes. THD still meets its rows on the extracted core, with 18.2 dB of margin at the 0.30 V common mode and 14.7 dB at 0.35 V (ss_hot).
- The op-amp's noise factor vn^2 gm1 / 4kT, with gm1 the gm of one input device, is 5.4 to 7.6 at 10 MHz (opamp_loop; plan: about 2). The kit's lv PMOS makes 2.7 times 4kT gm of drain noise at 10 MHz, so the pair alone sets 5.4.
- The pull-up bias is refreshed to vbp_load by a weak switch in every reset phase, besides the large resistor of the plan, because the resistor alone took microseconds to recover after power-up.
- The bias block draws about 60 uA at tt (plan: 100 uA). The vref follower runs at 33 uA, because the C2 reset kicks that it must absorb are common to both halves.
- The input time constant is 5.1 ns at tt but 6.3 to 6.5 ns at the slow corners before wiring (budget 6.5 ns). It only sets the linear tracking gain and phase.
- g dips to -0.02 to -0.09 V when S1 closes (plan: about 0.05 V). The dip is about a third of the x step. THD at ff_hot, where the off switches at g leak most, is -82 dBc.

## Benches

Plain ngspice decks under benches/, except noise, which is a command. Sources have 100 ohm per side, the clock 100 ohm with 100 ps edges, each output 1 pF, and the 10 uA reference its own supply. Every transient starts with clk high, so the operating point is found in reset.

| Bench | Prints | CPU at tt |
|---|---|---|
| tone | thd_dbc, sinad_db, gain_db (32 held samples of a 15/32 fs tone, 0.30 V common mode), g_min_v | 116 s |
| tone35 | the same at 0.35 V common mode | 121 s |
| tone20 | the same at 20 MS/s | 101 s |
| step | settle_error_pct, droop_mv_us (alternating full-scale samples at 0.35 V common mode, two stretched holds) | 35 s |
| feedthrough | feedthrough_db (6/13 fs tone from phi1 opening to the end of the transfer phase, 13 held samples) | 57 s per sample |
| bias | vref_v and the errors in percent of each bias current against the 10 uA reference scaled by W/L (whole S/H held in reset); it probes the op-amp devices by name, so it runs on the schematics (`--schematic`) | 5 s (schematic) |
| clockgen | gap_phi1_phi2_ns, gap_phi1_phi2d_ns, gap_phi2d_phi1_ns and gap_min_ns at the switch gates, whole S/H as the load | 24 s |
| offset | offset_mv, signed (inputs at the common mode, 4 cycles) | 17 s per sample |
| loop | pm_reset_deg, pm_hold_deg (Middlebrook double injection between g and the input gate) | 7 s |
| noise | noise_uvrms, with noise_reset_uvrms and noise_hold_uvrms | 5 s |
| opamp_loop (signoff/opamp.toml) | pm_reset_deg and reset_crossover_mhz of one op-amp in its reset with the branch half as its load; dc_gain_028_db, dc_gain_048_db, dc_gain_068_db and unity_gain_mhz in hold; input_cap_pf; noise_density_nv at 10 MHz with gm1_ms and noise_factor (vn^2 gm1 / 4kT, gm1 of one input device) | 13 s |
| opamp_slew (signoff/opamp.toml) | slew_rise_v_us and slew_fall_v_us of the same op-amp and load over a hold and the next reset | 12 s |
| power | power_mw (supply current over 10 cycles of the tone) | 49 s |
| branch_feedthrough | feedthrough_db, c1_pf (the branch alone, extracted; charge of a 6/13 fs transfer-phase tone into the held virtual grounds) | 4 s per sample |

The CPU times are user time of `signoff sim signoff/ciesh.toml BENCH --corner tt --samples 0 -j 1` on this project's machine, with branch and opamp extracted (signoff/opamp.toml for opamp_loop and opamp_slew, signoff/branch.toml for branch_feedthrough). bias and opamp_slew feed no row, so CI does not run them. The THD, SINAD, gain and feedthrough figures come from measure/spectrum.py, the gaps from measure/gaps.py, the settling figures from measure/settling.py and the noise estimate from model/noise.py, each with its tests in tests/.

The noise estimate holds each phase static and integrates ngspice's .noise from 10 kHz to 10 GHz. In reset it integrates the differential charge frozen on the two virtual-ground islands, which carries the R noise sampled on C1, the C2 reset switches, the reset switch across Cf and the op-amp noise sampled on the island. The charge is the integral of the current through the switches that reset each island (the op-amp's reset device on rst and the C2 top reset switch), each cut at its island end by a zero-volt source, so every capacitance on the island in the simulated netlist counts, extracted wiring and gates included. It is referred to the input through the island charge that one volt of differential input leaves at 10 kHz (C1), measured in the same run. In hold it integrates the differential output. The two are added as uncorrelated, which overstates the low-frequency part that the reset cancels, mostly shot noise of leakage into the open virtual ground in hold. rppd makes thermal noise in .noise (an rppd of 1.1 kohm with 0.38 pF gave 103 uVrms against 105 uVrms for kT/C), so the kT/C terms come from the simulation and not from formulas.

## Use

Set-up:

```
apt-get install make rsync
python3 -m pip install -r requirements.txt
```

The project needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine (`signoff help`). `make sim` runs the tone bench at tt and writes doc/tone_spectrum.png. `make layout` draws the branch and the op-amp into build/gds/ with KLayout, and `make plots` redraws doc/branch_layout.png and doc/opamp_layout.png from them. `make check` runs the tests, draws the layout, extracts it (`make extract`: signoff's extraction with the parallel fingers merged into one device each by layout/parallel.py, which cut the tone bench's CPU time on the extracted core by 3.3 times) and then runs `signoff run` on every configuration in signoff/; it is the test command that CI (.ci/run) calls. Only a last line of SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, because the rows and parts in signoff/pending are open. The whole .ci/run from a fresh clone that made the Results table, with the layout drawn and extracted, the three configurations and their four planted faults, took 509 s (`make check`, as .ci/run prints it on its last line) on 8 cores. signoff/ciesh.toml alone took 405 s for its rows and 45 s for its two faults.

`make crossings` runs outside CI. It runs each block's shortest bench once at the crossings that the specification's ranges allow (slow and cold at 1.0 V, fast and hot at 1.0 V with low and with high passives, slow silicon with low passives, fast silicon with high passives, slow and hot at 1.32 V) through a configuration that it generates under build/crossings/, and writes doc/crossings.md, failures included. It exits non-zero when any run failed. The pairs of configuration and bench are listed in the Makefile. The last run, on the extracted core, took 1 minute 52 seconds of wall time with 6 jobs (9.4 CPU minutes). It found one miss: pm_reset at slow silicon, 1.0 V and 125 C with low-valued passives is 52.0 deg in the S/H's loop bench and 53.1 deg in opamp_loop, against 55 deg. That case stands in signoff/pending.

signoff/ciesh.limits.toml, signoff/branch.limits.toml and signoff/opamp.limits.toml are equal copies of the locked limits. signoff/pending lists every figure not met yet and every part of the specification not built yet: the model and its agreement row, the circuit fault that moves a model figure, and the datasheet.

## Documents

- doc/design_review.rst: the faults found in the plan and in the later changes, with their fixes and the runs that cover them.
- doc/failure_notes.md: each design failure met so far, with its cause and fix.
- doc/drawn_core.md: the layout of the branch and the op-amp, and their own sign-off.

# Failure notes

Each note is a design failure met while building the first cut, with its cause and the fix that was kept. Figures are from schematic simulations at the corner named.

## Class-AB pull-up stuck on after start-up

The whole S/H drew 4.4 mW at tt and gave -53 dBc THD, although each op-amp drew 0.64 mA alone. The pull-up gate (gate_load) is AC-coupled from the first stage by 4.5 pF and biased from vbp through 0.98 Mohm, a 4.5 us time constant. The operating point is found with g floating, so gate_load started near 0 V, and the pull-up stayed fully on for the whole 400 ns warm-up, fighting the driver (1.78 mA per op-amp).

We added a switch that pulls gate_load to vbp in every reset phase, and the benches now start with clk high, so the operating point is found in reset. A 4 um switch pumped charge out of vbp at the start of each reset (the first stage swings there), which pulled vbp 40 mV low and raised both tails by about 30 %. The kept switch is 1u/1u (about 11 kohm), which settles gate_load within a reset phase and leaves vbp within 5 mV of its static value. Power at tt is now 1.75 mW and THD -88 dBc.

## Slew of the class-AB stage at the starting budget

With a 460 uA tail, a 170 uA second stage and Cc = 4.5 pF the crossover was 70 MHz (gm2 only 2.4 mS) and the gain 46 dB. With 170 uA in the second stage the rising slew was 60 V/us: the pull-up is biased at the vbp current density, so it needs about 0.36 V of gate swing for four times its idle current, and the first stage drove its output down to 0.07 V, where the mirror left saturation. Current was moved from the tail to the second stage (360 and 280 uA), the mirror was set to a third of the driver's current density (later narrowed, see below), and Cc is 2.85 pF. The total stays at 0.64 mA. This is the cause of the noise miss (see the README).

## Nulling resistor

At 500 ohm the reset phase margin fell to 54.6 deg at ss_cold, and at 250 ohm to 58.6 deg at ff_hot. 430 ohm balances the two, and the worst margin stays above 62 deg with the resistor 15 % off.

## Reset switch resistance

Two 45 um devices gave 121 ohm from out to rst at ss_cold with the channel at 0.25 V. They are 55 um now (72 ohm).

## Pull-up bias resistor

With 200 kohm the held output drifted 0.05 % in the 100 ns after a step, as gate_load relaxed towards vbp. It is 0.98 Mohm now, and the reset-phase switch above sets the bias.

## Bias mirror accuracy

The first NMOS cascode mirror (8u/2u bottom devices, 0.5u cascodes) was off by -3.7 to +6.6 % over corners: the lv NMOS has about 20 mV/V of DIBL even at long length, and the bottom devices sat in different regions. 64u/2u bottom devices ran the input cascode out of headroom at the hot corners (+18 % at ff_hot). A sweep over the sizes led to 16u/8u bottom devices and 64u/0.5u cascodes, with a worst error of 1.2 %.

## vref current and recovery

Taking the vref current from one PMOS unit at vbp was up to 7 % off. It now has its own 5 uA mirror output and a 16u/4u PMOS mirror. A plain current into one 2 kohm rppd with 30 pF was still 0.69 mV low 45 ns after a 60 fC kick at tt. vref now comes from an NMOS follower of a replica node, which leaves 0.044 mV at 45 ns (0.13 mV at ss_hot).

## Clock generator gap spread

Inverter-only delays spread the non-overlap gaps 2.3 times between ff_cold and ss_cold, and ff_cold fell to 0.95 ns at the 10 % points. Most of the delay is now rppd and cmim RC stages. A balanced inverter detecting the RC ramp sits at its threshold at ss_cold and added 0.5 to 0.8 ns, so the detectors are skewed (strong NMOS, 0.6/0.5 um PMOS). phi2d fell 10 to 20 ps after phi2 with equal drivers, and now has a stronger pull-down, so it falls 20 to 60 ps first.

## S1 margin

At 20 um, S1 had 3 % margin on R/30 at ss_hot. It is 24 um now (R/38 at ss_hot).

## Operating point at ss_cold

The step, loop and noise benches failed at ss_cold with 'timestep too small' in the operating point. The benches now carry a .nodeset of the reset state (phases, g and out), and every transient starts with clk high.

## Noise bench

The first .noise runs aborted. A `save` line had left the noise vectors out, the input source had no AC value, and the integrated-noise plot name changes with the number of earlier analyses. The bench saves everything in its two short runs, gives the source an AC value and reads the plot that the noise analysis leaves current.

## Feedthrough tone in the non-overlap gap

With the tone gated on 1 ns after clk falls, x stepped by up to 0.2 V before S1 closed, and the result measured op-amp settling (-48 dB at ss in the branch's own testbench, whose op-amps were ideal 40 MHz models). The tone now starts 6 ns after clk falls, after phi2d has closed S1 at every corner.

## Pull-up out of saturation at the top of the swing

At ss_hot with a 0.35 V input common mode, vref is 0.225 V and the top output reaches 0.77 V. The pull-up was biased at the tails' current density from vbp (vdsat 0.25 to 0.35 V), so with 0.23 V across it the gain fell to 37 dB and the tone gave -57.6 dBc. The pull-ups now take their gate bias from vbp_load, a reference diode (4u/0.5u at 10 uA) at a quarter of the density, and are 112u/0.5u. The mirror load went from 150u to 40u, which lowers its gm. The tone at 0.35 V gives -75.4 dBc at ss_hot, and at 0.30 V -80.8 dBc.

## Noise over the limit

The noise estimate is 246 uV at tt and 288 uV at ff_hot against 200 uV. The hold phase dominates (about 250 uV at ff_hot), and its spectrum is white up to the closed-loop bandwidth. The operating point shows why: the mirror's gm (3.7 mS before the change above, 2.4 mS after it) is close to the pair's (3.3 mS), so the op-amp noise factor is about 3.5 to 4, and Cc is 2.85 pF. The mirror cannot go to strong inversion, because its gate would rise into the drain headroom of the PMOS pair, whose source sits only 0.45 to 0.55 V above the 0.2 V input. Three attempts were run at every corner (noise bench, schematic):

| Attempt | Change | Noise at ff_hot | Other rows |
|---|---|---|---|
| 1 | the first cut (Cc 2.85 pF, mirror 150u/0.5u) | 292 uV | met |
| 2 | Cc raised to 3.7 pF | 273 uV | settling 0.110 % at ss_hot, missed |
| 3 | mirror 40u/0.5u | 285 uV | met |

With the kT/C terms at about 110 to 150 uV, the op-amp share at ff_hot has to fall by about 2.7 times in power. That takes about twice the Cc and twice the pair gm to keep the settling, which is about 0.36 mA more per op-amp, or near 2.7 mW against the 2 mW row. The row stays open until the first stage is reworked.

## Clock generator, bias and crossing benches

### Feedthrough tone start

The fix of the note on the feedthrough tone in the non-overlap gap started the tone 6 ns after clk fell, which left out the window between the sampling instant and S1 closing, where x follows the input freely. That window belongs to feedthrough. The tone is now let in from the simulated phi1 as it falls through 0.25 V, about 0.5 ns after clk falls at tt, and still stops 200 ps before clk rises. The feedthrough bench (schematic) gives -72.8 dB as the worst of 20 samples at tt, against -74.4 dB before, and without samples -66.4 dB at ss_cold, -64.0 dB at ss_hot, -75.6 dB at ff_cold and -70.1 dB at ff_hot. The row holds with 23 dB of margin at tt.

## Drawn core

### Feedthrough charge read from integrated source currents

The first branch_feedthrough deck integrated the currents of the two sources that hold gp and gn with ngspice's integ() and gave -44 dB at tt (schematic, no mismatch), and -41.7 dB when the integral was taken on the simulator's own time points. The cause was the bench, not the branch. The charge steps at the switch edges are about 1 pC in 0.2 ns, and a trapezoidal sum of the gear-integrated currents leaves an error of a few tenths of a percent of each step, which does not cancel between the halves. The deck now copies both currents with current-controlled sources into one 1 pF capacitor, which the simulator integrates with the same method and steps as the branch. The same run gives -75.1 dB.

### Op-amp PMOS drains shorted to their sources

The first op-amp layout failed LVS with out shorted to vdd. The pmos PCell draws the Metal1 of every diffusion and every gate finger twice, on top of each other, while the nmos PCell draws them once. The layout script took the stripes in order and wired every second one to the drain, so with each stripe listed twice every PMOS drain was joined to its source. The script now takes each stripe once by its position and checks the count against the finger count.

### Well ties too far from the PMOS diffusions

The first op-amp layout had one well tie at the end of each PMOS row, and the kit's DRC reported LU.a (P+ diffusion more than 20 um from an NWell tie) for every device past the first 20 um. Each PMOS row now has a well tie running under its whole length.

### Op-amp top-plate bridges open after the resize

After Cc went from 31.6 um to 32.6 um units, the op-amp failed LVS with three Cc top plates on their own nets, and DRC reported TM1.b notches. The cmim PCell insets its TopMetal1 plate from the MIM edge by 0.05 um at 31.6 um but by 0.55 um at 32.6 um, and the bridges between plates assumed a fixed inset. The bridges are now drawn from the plate edges of the PCell itself.

### Slew transient of opamp_loop on the extracted op-amp

The extracted op-amp stopped the slew transient of opamp_loop with 'timestep too small' in its first steps at node vbp: at ss_hot with the second sizing, and at ff_cold with the planted nulling-resistor fault. The schematic ran. An ngspice error voids the run, so the pm_reset row had no figure at ss_hot although the deck had already printed 66.1 deg. The transient ran with the 1 MH hold DC path set to 1 H or to 1 mH and nothing else changed. With the third sizing, 1 Gohm across the path still left the extracted op-amp stalled at tt, and 1 H left the schematic stalled at ff_cold and ff_hot. At 1 kH the extracted op-amp stalled at ff_cold. With the path at 1 kH and gmin at 1e-15 S the clean op-amp ran at every corner, extracted and schematic, but the faulted one still stalled at ff_cold and voided its phase-margin run. The transient now has its own deck (opamp_slew), with the path at 1 kH and gmin at 1e-15 S, and opamp_loop runs only operating points and small-signal analyses.

## Noise closure of the reworked op-amp

### Split of the first cut's noise at ff_hot

The kit's per-device noise summary does not add up, so we split the noise by making one part noiseless at a time and taking the difference in power from the full figure. A MOS part was made quiet with a copy of the kit's lv model cards whose channel thermal and flicker noise coefficients are zero (fnto, fntedgeo and the nfa, nfb and nfc terms), and an rppd part with an ngspice resistor of the same value and its noise off. Each phase was integrated below and above 100 MHz. A first try that put in VCCS conductances for the resistors did not add up (the shares summed to 1.34 times the total in the reset band below 100 MHz), so the resistors were replaced by plain resistors, after which the shares sum to 0.97 to 1.0 of the total in every band. The analysis decks were made by hand from the noise bench's decks and are not part of the project.

Noise bench decks at ff_hot, first cut, schematic, with the island charge integrated through the reset switches (see the next note). Figures in uVrms, differential:

| Part made quiet | Reset, below 100 MHz | Reset, above | Hold, below 100 MHz | Hold, above | Both phases |
|---|---|---|---|---|---|
| none (full figure) | 94.4 | 103.0 | 201.8 | 145.0 | 285.1 |
| input pair | 55.6 | 31.4 | 159.9 | 85.3 | 192.1 |
| mirror | 38.3 | 18.6 | 109.2 | 54.7 | 129.3 |
| tail | 8.1 | 13.1 | 10.4 | 15.8 | 24.4 |
| driver | 5.8 | 14.5 | 17.6 | 45.1 | 50.8 |
| class-AB pull-up | 6.8 | 16.7 | 20.2 | 51.4 | 58.1 |
| pull-up bias (resistors and refresh switch) | 6.5 | 2.4 | 9.2 | 0 | 11.5 |
| nulling resistor | 9.1 | 20.7 | 27.7 | 62.4 | 71.9 |
| reset T-switch | 14.2 | 64.1 | 21.8 | 0 | 69.2 |
| R | 53.6 | 25.1 | 0 | 3.6 | 59.3 |
| S1 | 2.5 | 1.2 | 0.9 | 27.9 | 28.0 |
| C2 switches | 26.5 | 58.3 | 22.0 | 33.6 | 75.6 |
| bias block, clock generator | 0 | 0 | 0 | 0 | 0 |
| left with every part quiet | 17.8 | 6.9 | 25.5 | 3.1 | 32.0 |

The bias block and the clock generator add nothing, because both op-amps share them and their noise is common to the two halves. The passives (R, S1, the C2 switches and the reset switch) take 122 uV, and doubling the reset switch width did not move its share (reset 139.7 against 138.3 uV), so that share is kT/Cf and not the switch's resistance inside the loop. The part left with every device quiet has a 1/f^2 spectrum below 1 MHz in hold, which is the shot noise of junction and gate leakage into the open virtual ground integrated from 10 kHz. The op-amp takes 256 uV, of which the pair and the mirror are 230 uV and the second stage with the nulling resistor 105 uV, mostly above 100 MHz.

Single devices in .noise at 10 MHz and ff_hot give the kit's drain noise as 2.7 times 4kT gm for the lv PMOS and 1.8 times for the lv NMOS (2.5 and 1.5 at 100 MHz), whatever the length and inversion level. The pair alone therefore sets a noise factor of about 5.4 on the definition vn^2 gm1 / 4kT, with gm1 the gm of one input device, before the mirror adds its share.

### Reset-phase island charge

The noise command summed the frozen charge with a fixed 0.8 pF for the op-amp input. It now integrates the current through the switches that reset each island (the reset T-switch's device on rst and the C2 top reset switch), so every capacitance on the island in the simulated netlist counts. On the first cut at ff_hot the reset term moved from 146.2 to 139.7 uV and the total from 288.3 to 285.1 uV (noise bench, schematic).

### Levers tried on single corners

Before the recorded attempts the levers were tried one corner at a time (noise bench at ff_hot, step at ss_hot and ff_hot, loop at ff_hot, ss_hot and ss_cold, schematic). What they showed:
- Mirror source resistors of 400 ohm with Cc = 6 pF and 550 uA tails left 1.9 % at ss_hot. When g dips at the start of hold, the diode node rose to within 0.05 V of the tail, so the input device on g went into triode and the other device kept a third of the tail current, and the mirror output left saturation as first fell. The hold was then a slow large-signal ramp, not a slew.
- A short, wide pair (480u/0.2u) gives gm/Id near 17 at 125 C against 13 for 300u/0.35u, with less gate area, so it raises gm1 without raising Cin.
- The nulling resistor at half its value dropped pm_reset to 43 deg at ff_hot and raised the noise. At 1.5 times it raised the margin but slowed the settling at ss_hot to 0.24 %.
- A capacitor on the op-amp output lowers the wide-band share that Cc does not set: 1 pF took 6.6 uV off at ff_hot and sped up the settling, 2 pF about 11 uV and 3 pF about 15 uV (with the nulling resistor raised to keep pm_reset), and 4 pF missed the settling (0.15 % at ss_hot).
- A second stage idling at 200 uA raised the noise (more pull-up noise at the output), and one at 100 uA missed the settling at ss_hot (0.33 %), so it idles at 120 uA.
- Cc = 7 pF gave 194.5 uV but missed the settling (0.146 % at ff_hot, 0.106 % at ss_hot). With the nulling resistor lowered to recover the settling, pm_reset fell to 56 deg at ff_hot.

### Attempt 1: 600 uA tails, degenerated mirror, 6 pF Cc, 3 pF output capacitor

Pair 480u/0.2u on a 600 uA tail, mirror 80u/0.5u with about 200 ohm source resistors, driver 80u/0.5u, pull-up 48u/0.5u (120 uA idle), Cc 6 pF with about 450 ohm, 3 pF on the output, and the vref follower cut from 100 to 33 uA. Schematic, every corner, feedthrough and offset over their samples at tt:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise (uVrms) | 163.1 | 137.9 | 180.7 | 152.2 | 197.7 |
| settle_error_pct | 0.0056 | 0.0054 | 0.055 | 0.0026 | **0.284** |
| pm_reset / pm_hold (deg) | 68.2 / 78.1 | 74.9 / 87.8 | 63.9 / 76.4 | 68.1 / 79.8 | 58.2 / 76.3 |
| thd / tone35 thd (dBc) | -95.4 / -95.7 | -91.4 / -89.4 | -85.9 / -79.7 | -97.8 / -97.6 | -68.5 / -64.3 |

Power 1.91 mW at tt, feedthrough -74.3 dB and offset within 2.6 mV. The settling missed at ff_hot for the reason found on the single corners: the g dip put the input device on g into triode (diode node 0.41 V against a tail of 0.44 V), and first sat at 0.10 V, where the degenerated mirror sank under 300 uA. THD at ff_hot fell by 15 dB for the same reason.

### Attempt 2: smaller mirror resistors, 6.4 pF Cc, 3.5 pF output capacitor

The mirror source resistors went down to about 110 ohm, Cc up to 6.4 pF with about 500 ohm, and the output capacitor up to 3.5 pF. Schematic, every corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise (uVrms) | 161.5 | 137.8 | 178.2 | 151.1 | 196.5 |
| settle_error_pct | 0.0069 | 0.0043 | 0.058 | 0.0027 | 0.0165 |
| pm_reset / pm_hold (deg) | 72.8 / 80.8 | 75.8 / 91.0 | 68.5 / 78.3 | 71.8 / 82.6 | 60.2 / 76.0 |
| thd / tone35 thd (dBc) | -95.7 / -94.8 | -91.0 / -88.8 | -85.5 / -79.6 | -96.3 / -96.9 | -78.3 / -75.2 |
| opamp_loop pm_reset (deg) | 72.7 | 75.9 | 68.7 | 71.5 | 59.6 |

Power 1.91 mW at tt, feedthrough -74.3 dB (20 samples) and offset within 3.3 mV (30 samples). Every row is met, with 3.5 uV left on the noise row at ff_hot, short of the 185 uV aimed at. The split at ff_hot (same method as for the first cut):

| Part made quiet | Reset, below 100 MHz | Reset, above | Hold, below 100 MHz | Hold, above | Both phases |
|---|---|---|---|---|---|
| none (full figure) | 86.7 | 95.5 | 139.2 | 51.2 | 196.6 |
| input pair | 46.3 | 19.0 | 109.7 | 21.2 | 122.5 |
| mirror | 21.0 | 7.8 | 49.8 | 10.0 | 55.5 |
| tail | 7.2 | 11.3 | 10.3 | 6.3 | 18.0 |
| driver and pull-up | 15.7 | 13.1 | 31.4 | 29.1 | 47.4 |
| nulling resistor | 15.2 | 12.5 | 29.6 | 27.3 | 44.9 |
| reset T-switch | 16.4 | 65.3 | 21.3 | 0.1 | 70.6 |
| R, S1 and the C2 switches | 59.1 | 62.5 | 19.8 | 19.4 | 90.4 |
| left with every part quiet | 24.5 | 9.0 | 44.6 | 8.4 | 52.4 |

The op-amp now takes 151 uV (256 in the first cut), the passives 115 uV and the leakage shot noise left with every part quiet 52 uV. The wide-band share of the hold phase fell from 145 to 51 uV. Reaching 185 uV needs the op-amp's share down to about 135 uV, which with this first stage takes about 1.35 times the Cc and the pair gm at the same settling, near 0.8 mA of tail current per op-amp and 2.4 mW.

### Attempt 3: narrower driver, 8 pF Cc, larger class-AB coupling

The driver went from 80u to 40u, so that first idles higher and has room to swing down before the mirror leaves saturation, the class-AB coupling from 4.5 to 5.25 pF, and with the faster large-signal step that this gives, Cc went up to 8 pF. Schematic, every corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise (uVrms) | 154.1 | 130.9 | 171.4 | 143.6 | 192.4 |
| settle_error_pct | 0.0051 | 0.029 | 0.048 | 0.0033 | 0.026 |
| pm_reset / pm_hold (deg) | 75.0 / 80.6 | 83.8 / 90.2 | 68.0 / 77.6 | 76.5 / 82.6 | 58.2 / 74.0 |
| thd / tone35 thd (dBc) | -93.9 / -93.5 | -89.3 / -87.3 | -78.9 / -74.5 | -95.7 / -96.5 | -81.8 / -79.6 |
| opamp_loop pm_reset (deg) | 74.8 | 84.0 | 68.3 | 76.1 | 57.5 |

Power 1.92 mW at tt, feedthrough -74.4 dB (20 samples), offset within 3.3 mV (30 samples), and SINAD at least 72.2 dB (tone) and 69.3 dB (tone35), both at ss_hot, where attempt 2 gave 82 and 77 dB. The stretch row at 20 MS/s fell from -84.4 dBc on the first cut to -61.3 dBc at tt (tone20), still within its -60 dBc, because a 23 ns hold leaves little time for the slower large-signal step of the larger Cc. Every row is met and this is the design kept, but the noise at ff_hot is 192.4 uV, not the 185 uV aimed at. Cc beyond 8 pF, a larger output capacitor or a weaker second stage each traded the last few microvolts for a missed settling or a pm_reset near 55 deg. The rest of the gap is the first stage's share in the hold phase, which only more Cc with a matching pair gm (tail current) can lower within this topology, and the leakage shot noise that the static estimate integrates from 10 kHz although the island is reset every 100 ns.

The nulling resistor at a tenth of its length (attempt 3's sizes otherwise, schematic) gives pm_reset -1.3 deg in opamp_loop and -1.4 deg in the loop bench at tt, and between -2.1 and 1.6 deg in both at every corner, so the planted fault of the drawn op-amp is caught by pm_reset in both configurations. It first made opamp_loop fail in its slew transient instead (timestep too small at the first steps, which voids the whole run), and a 1 Gohm resistor across the bench's 1 MH DC-path inductor mended that without moving any figure of the clean op-amp.

## Whole S/H on the drawn core

### Extracted netlists ran eight times slower

The tone bench at tt took 5.8 CPU minutes on the extracted branch and op-amps against 43 s on the schematics. Magic writes each finger as a device of its own, so one op-amp came back as 220 transistors. `make extract` now merges parallel fingers with the same nets, model and length into one device (layout/parallel.py, with summed width, finger count and junction areas, as LVS does) and the configurations simulate that netlist through `extracted`, which signoff checks against the schematic and Magic's capacitance. The same tone took 1.75 CPU minutes (-99.1 against -96.9 dBc, both far below the limit).

### Nulling resistor against settling on the drawn core

On the extracted core pm_reset at ff_hot fell to 55.9 deg with the 500 ohm nulling resistor (loop bench, `signoff sim`, extracted), so we swept the resistor (loop and step benches, extracted, every corner but ff_cold):

| Nulling resistor | pm_reset at ff_hot | settle_error_pct at ss_hot | at ss_cold | at ff_hot |
|---|---|---|---|---|
| 500 ohm | 55.9 deg | 0.029 % | 0.032 % | 0.056 % |
| 520 ohm | 58.1 deg | 0.118 % | 0.048 % | 0.026 % |
| 540 ohm | 60.1 deg | 0.205 % | 0.066 % | 0.010 % |
| 600 ohm | 65.9 deg | 0.475 % | 0.133 % | 0.110 % |

A larger resistor moves the left-half-plane zero below the second pole, and the pole-zero doublet that this leaves settles too slowly at ss_hot. Only 500 ohm meets both rows, so it is kept, with 0.9 deg of margin on pm_reset at ff_hot. The resistor is now 3 um wide (l = 5.52 um), so that a tenth of its length is still above rppd's minimum and the planted fault is drawn exactly as its netlist says.

### Phase margin at the low-passives crossing

`make crossings` on the extracted core found pm_reset at 52.0 deg (loop bench of the S/H) and 53.1 deg (opamp_loop) at slow silicon, 1.0 V and 125 C with low-valued passives, against 55 deg. Fast and hot at 1.0 V with low passives gave 55.1 and 56.1 deg. With the passives low, Cc and the nulling resistor are both about 10 % low, so the crossover rises while the zero falls back towards the second pole. The sweep above shows that a larger nulling resistor buys the margin but breaks the settling at ss_hot, and the output capacitor that sets the second pole also holds the noise row, which has 3 uV of margin at ff_hot. This is not mended yet and stands in the pending list.

### Crossing grid

Over the 32 points of `make crossings` (extracted core, every row's bench) pm_reset is below 55 deg at four crossings, all at 125 C with low passives, and settling is above 0.1 % at eight, all at 125 C, worst at ff, 1.0 V with high passives (0.94 %), where thd_high_common_mode also misses (-59.84 dBc). With high passives the nulling resistor and Cc are about 10 % high, which moves the zero below the second pole and leaves the slow doublet of the sweep above. With low passives the zero falls back towards the second pole and the margin goes. A fixed rppd cannot serve both sides, so the cases stay open for the reworked compensation and stand in the pending list.

### Wiring resistance of the drawn core

The first drawn core had one cut on every via level and the nulling resistor at the far end of the compensation row. A one-off Magic resistance extraction (typical figures) put about 249 ohm in series with the 500 ohm nulling resistor (68 ohm on first, 84 ohm on miller, of which 160 um of Metal3 bus, and 96 ohm on out) and about 123 ohm in the reset path from out to the p-side g plates. The benches simulate a capacitance-only extraction, so none of it was seen. Every terminal, capacitor stack and resistor end now has a via array through the shared helpers, the op-amp's stubs are 0.5 um with four-cut landings and its spines 1 um, the nulling resistor sits beside Cc's top plate, and the branch's plate buses and drops are wider. That leaves 61 ohm and 36 ohm, mostly metal, and with those added to a scratch copy of the extracted op-amp settling at ss_hot is 0.294 % against 0.1 %, so the compensation must also cover the drawn wiring ("Drawn core", section "Vias and series resistance", has the split and the cut counts).

### Datasheet rows from an older step bench, and merged fingers

The datasheet and the README showed the settling row as met (0.0049 to 0.0558 %), because their tables came from the make check of commit 7ce6bd1, before the step bench read the first sample after a run of the other sign. The step bench as it stands missed at every corner in `signoff sim`, and the datasheet's open items left out the memory and sag misses of the same cause. The tables now come from the make check of commit e1995e5, where settling is 0.205 to 0.331 %, memory 1.03 to 1.88 mV and sag 58.4 to 297.2 mV, all marked missed, and the open items name all three.

The datasheet also said that its extracted figures merge the parallel fingers, but not that pm_reset depends on it. The kit's lv MOS card sets the outer fringe capacitance cfrw to 2e-16 / ng, so a netlist that keeps each finger as a device of its own carries ng times the schematic's fringe capacitance. At ff_hot the S/H's loop bench read pm_reset 54.01 deg on Magic's netlist with every finger apart against 55.59 deg merged, and opamp_loop 55.18 against 56.82 deg, with the op-amp's input capacitance at 0.540 against 0.434 pF (`signoff sim` at ff_hot, once on each netlist). The datasheet now says so beside its statement of the extraction.

## Model of errors and noise

### Settling term from the step's slopes

The first model took its settling term from a single pole at 1/(2 pi beta fu) with the unity-gain frequency of opamp_loop, and from slewing at the steepest slopes that opamp_slew reads over 1 ns (55.7 V/us rising at tt). It gave -89.6 dBc at tt against -93.0 dBc on the transistors, 3.4 dB apart, because its settling term (-95.9 dBc) added in phase with the finite-gain term (-94.0 dBc). The slopes of a 0.5 V hold step are those of a linear two-pole response, not a slew limit, and the single pole leaves 0.12 % of the full-scale step at the read instant, where the step bench finds 0.011 %. The THD's settling term now comes from the op-amp's residual at the read instant against a settled hold, both measured over the swing in the op-amp's block run (-121 dBc at tt), and the model then gives -94.5 dBc. The single-pole estimate stays as the model's settling figure for the full-scale step, for comparison only, because over the corners it lies between 0.4 and 50 times the step bench's figure.

### Op-amp hold transient at the extreme corners

The model's hold transient of the op-amp with half a branch stalled at the phase edge at ss_cold and ff_hot with the 1 MH DC path of the op-amp bench and the default gmin. With 1 kH and gmin at 1e-15 S it ran there but stalled at its first step at ff_cold, where it needs a DC path on every node. The deck now runs with 1 kH and 1e-15 S, and a run that stalls is repeated once with 1 Tohm from every node to ground (model/opamp_params.py). opamp_slew.sp needs the same repeat at ff_cold.

### Op-amp transients that stalled after the via arrays

After the via arrays changed the extraction, the model's hold transient stopped at tt in both of its attempts ('timestep too small', trouble with node phi1), so the model bench gave no model_agreement. Without the retry, 2 of its 10 input levels (0.28 and 0.48 V) stalled at the phase edges at 40.4 and 41.4 ns, with the trouble at the branch currents of Vfirst and Vset, and opamp_slew stalled at ff_cold 3 fs into its first step. Which runs stalled changed with any small edit of the deck: removing only the zero-volt first-stage probe, only Vset, or setting the 1 kH path to 1 H or 1 MH each mended one case, while more Newton iterations (itl4 = 100), trapezoidal integration and the default gmin did not. A looser abstol did, in a trial run that was not kept, so the step failed on the convergence of branch currents. The cause was two elements that only opamp_loop's operating points and small-signal runs need: the kilohenry DC path from out to g through Vset, and the zero-volt probe on the first stage's output. The currents of these zero-volt sources follow from nodes with several picofarads (g, and first with Cc), and each Newton iteration must pin them to abstol. They now sit in a file of their own that only opamp_loop includes, with the second injection source and the kT reference, which serve opamp_loop alone, so opamp_slew and the hold transient simulate the op-amp and its half branch alone. The 1 kH and 1e-15 S settings and the retry with 1 Tohm on every node were removed, and a stalled transient fails the bench.

The model bench then ran at all five corners (`signoff sim signoff/ciesh.toml model`, extracted core), and opamp_slew at all 32 crossings (`python3 benches/crossings.py -j 1 signoff/opamp.toml:opamp_slew` into build/). The figures moved by little. At ff_hot, where both decks run, the model's THD is -95.75 dBc against -95.82 dBc with the old deck, and thd_error_db is 13.08 against 13.14 dB. The held output at the read instant is 0.12 mV lower at every level. At the end of the 250 ns hold it is 0.69 to 0.73 mV lower, because the old path carried the reset phase's leakage current into g through the whole hold. The slew rates moved by under 0.05 % at ss_cold, ss_hot and ff_hot.

### THD at ff_hot

The model gives -94.4 dBc at ff_hot and the transistors -82.5 dBc. A one-off run of the ff_hot tone integrated the current through the cuts of the reset switches at the virtual grounds (the noise command's island cuts) over each hold: the charge that leaks into the islands has an HD3 of -88.6 dBc, in phase with the transistor HD3 of -83.5 dBc, so leakage is one share. Lengthening the reset switches to 0.5 um, to cut that leakage, made the THD worse (-66.9 dBc), because the reset then settled less well, so that run shows nothing about leakage. The model carries no leakage term yet, and the rest of the difference is not identified. The THD row itself is met at ff_hot with 22 dB of margin. With the stored pull-up bias of the next note the model gives -88.65 dBc at ff_hot and the transistors -80.46 dBc, on the tone read after 60 cycles.

### THD read before the pull-up bias settled

The tone bench read its 32 samples after 4 cycles. The class-AB pull-up's bias, stored on the coupling capacitors and only partly restored in each reset, was then still moving from the reset operating point, so the THD at tt depended on how the run started: -93.24 dBc with the bench's start and -88.81 dBc with the first clk fall 50 ns later (`signoff sim` of scratch copies of the tone bench at tt, extracted core). The model bench compared the model (-94.48 dBc) with its own run of that record and read 1.25 dB.

| Warm-up cycles | bench's start | first clk fall 50 ns later |
|---|---|---|
| 4 | -93.24 dBc | -88.81 dBc |
| 40 | -90.92 dBc | -90.97 dBc |
| 60 | -90.94 dBc | -91.51 dBc |
| 80 | | -91.67 dBc |
| 120 | -91.40 dBc | -91.63 dBc |

gate_load at the end of each reset settles within about 40 cycles and repeats to 1 uV over the record after that, so we take the remaining spread of about 0.5 dB, at harmonics near 11 uV, for the simulator's tolerance. That was not checked further. The record now starts after 60 cycles, where doubling the warm-up moved the THD by 0.46 and 0.11 dB. After 40 cycles doubling moved it by 0.70 dB at the later start. The model then missed model_agreement at tt by 3.54 dB, and the settled THD is 1.6 to 2.9 dB worse than the 4-cycle figure at every corner (model bench under `make records`).

The model took the op-amp's hold transfer from one reset at the operating point, where the pull-up gate sits on vbp_load. A hold of the settled tone at tt starts with the gate about 9 mV lower. The settled curve at 250 ns barely depends on that, but the curve at the read instant does: its cubic coefficient at mid-swing was 0.61e-3, 0.76e-3 and 0.44e-3 per V^3 with the gate shifted by 0, -10 and +10 mV (scratch block runs at tt).

The op-amp's block runs now give the bias as a state, v[n+1] = a v[n] + b(out[n]). Two cycles (reset, hold at a DC level, reset) at five levels, from the operating point and from 10 mV below it, give the share a that one cycle keeps and the shift b that a hold leaves, and the hold transfer is taken at three shifts that span b/(1 - a) and zero. The model runs every hold of the tone from the first clk fall. At tt a = 0.78 and b runs from -0.9 to -3.0 mV over held outputs of 0.29 to 0.67 V, and the whole S/H, given one hold at 0.30, 0.50 and 0.70 V from the operating point, ends the next reset with gate_load 0.0, -1.6 and -3.0 mV off (`signoff sim` of a scratch deck at tt).

The cycle runs must use the clock generator's phase edges. With the op-amp bench's own timing (phi2 and phi2d 0.4 and 1.4 ns after phi1 falls, phi1 1.0 ns after phi2d falls) b at mid-swing was -3.4 mV with 0.4 ns edges and -6.9 mV with 0.1 ns edges, against -2.0 mV with the clock generator's edges. The bench's timing gave the model -92.10 dBc at tt, 1.16 dB from the transistors, but from a bias that the S/H does not store, so it was not kept.

| Corner | transistors, 4 cycles | transistors, 60 cycles | model before | model now |
|---|---|---|---|---|
| tt | -92.99 | -90.94 | -94.48 | -93.17 |
| ss_cold | -89.24 | -87.30 | -89.0 | -88.24 |
| ss_hot | -78.23 | -75.35 | -77.5 | -75.15 |
| ff_cold | -95.03 | -93.40 | -97.4 | -97.25 |
| ff_hot | -82.55 | -80.46 | -94.4 | -88.65 |

The 4-cycle figures are the thd row of the make check of commit 7ce6bd1 and the "before" figures are doc/error_budget.md of that run. The others are the model bench under `make records` (extracted core), whose own tone is the tone bench. model_agreement at tt is 2.23 dB now. With 4 warm-up cycles the model gives -94.63 and -91.22 dBc for the two starts, against -93.24 and -88.81 dBc, so it also shows the start dependence.

Two parts of the difference at tt were looked at and left out. First, the bias on the transistors swings by 4.7 mV at the tone from hold to hold and by 0.6 mV in the model. With the transistors' own sequence of gate_load at the end of every reset (the tone read after 120 cycles), the model's hold transfer gives -91.2 dBc against -91.4 dBc, so most of the difference lies in that sequence. An input ramp of 5 V/us over the reset moves the bias by 3.6 mV in the block runs and by 3.4 mV in the whole S/H, but a term in the mean slope of each reset swung the model's bias by 2.7 mV, 43 degrees late, and gave -93.5 dBc. Second, the hold runs with the clock generator's hold-start edges instead of the bench's gave -93.14 dBc.

The tone bench now takes 315 s of CPU at tt instead of 116 s, and the op-amp's block runs of the model bench about 45 s more.

### Two layout builds at once

With the capacitor slip as a second fault of signoff/ciesh.toml that rebuilds the layout, signoff built both faulted copies at once, and one KLayout run failed with "no PCell cmim in SG13_dev". The kit's PCell library writes each preprocessed module to the temp folder under a fixed name and deletes it after loading, so the two runs removed each other's files. `make layout` and `make plots` now give every KLayout run a temp folder of its own.

## Memory, supply sag and power-up on the drawn core

The benches below were added after the core landed, and the landed core misses their rows. The runs are `signoff sim` of each bench at every corner on the extracted core (branch and op-amps extracted, bias and clock generator as schematics), with the benches of commit 6579a6d. The figures stand in signoff/pending until the second stage is reworked.

### Held samples remember earlier ones

The step bench used to alternate +FS and -FS and took the final value from a line fitted late in a stretched hold of the same sample, so the memory of earlier samples sat at one level and its slow tail was counted as droop. It now reads the first sample after a run of four of the other sign against the final value of a stretched hold after a run of four of its own sign. Read both ways, the same runs give:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stretched hold against its own line, +FS / -FS (%) | 0.004 / 0.004 | 0.046 / 0.047 | 0.078 / 0.089 | 0.004 / 0.004 | 0.039 / 0.041 |
| first sample after a run of the other sign, +FS / -FS (%) | 0.238 / 0.269 | 0.250 / 0.286 | 0.192 / 0.335 | 0.187 / 0.204 | 0.203 / 0.248 |
| settle_error_pct (%) | 0.269 | 0.286 | 0.335 | 0.204 | 0.248 |
| memory_mv (mV) | 1.489 | 1.187 | 1.454 | 1.024 | 1.877 |
| g_memory_mv (mV) | 0.247 | 0.070 | 0.480 | 0.159 | 0.599 |

The settling row (0.1 %) and the memory row (0.4 mV, the same 0.1 % of the 0.4 V held full scale) are missed at every corner. Over a run of five equal samples the held value still creeps by 0.1 to 0.23 mV a sample at tt, so runs of four or five understate the memory that a long run would show. g at the end of reset moves with the history as well (0.13 mV after five +FS against -0.09 mV after five -FS at tt), which reaches the output at C1/Cf = 1. "Design review of the Ciesh plan" (Review of the drawn core) traces the rest to the class-AB pull-up's gate (gate_load), which swings with the recent outputs and is only partly restored in each reset through the weak refresh switch. The fix is a pull-up bias with no memory from one sample to the next and a reset that settles.

### Supply sag

The sag bench runs the tone with the supply falling from 1.32 to 1.0 V in 50 ns, 10 ns into the reset of one sample, and rising back in 50 ns, 10 ns into the reset seven samples later. The clock swings to the same supply. Each sample is compared with the same deck at a constant 1.32 V or 1.0 V, whichever is its own, and the two samples whose reset or hold sees a ramp are printed apart.

| Figure (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sag_error_mv | 54.75 | 136.6 | 217.5 | 67.39 | 295.5 |
| sag_edge_mv | 165.3 | 60.09 | 240.6 | 87.26 | 295.6 |
| sag_static_mv | 0.494 | 0.304 | 0.208 | 0.643 | 0.433 |

The loss follows the fall only. At ff_hot the six samples after the fall are off by 295, -259, 192, -149, 100 and -51 mV, each against the signal's sign, so the held output has collapsed towards zero and recovers over about six resets. After the rise no judged sample is off by more than 0.63 mV (ss_hot). At ss_cold the first sample after the fall (137 mV) is worse than the edge sample itself (60 mV). The pull-up's gate is coupled to the first stage, which is referred to vss, so the pull-up's source-gate voltage falls with the supply and recovers only through the refresh in each reset. The fix is a pull-up bias that follows vdd within a sample. The design review gives 169 mV at ff_hot and 97 mV at ss_cold from the schematic without saying what they were taken against. The same sag bench on the schematic gives 271.2 mV at ff_hot (sag_edge_mv 283.8 mV), so the extraction adds only about a tenth, and the netlist does not explain the rest of the difference.

A first version of the deck drove the clock's high level from vdd itself, and every step took about a quarter longer (matrix factor time 39 s against 26 s over ten periods at tt), because that source couples the clock into the whole supply net. The supply waveform now sits on a node of its own, and vdd and the clock both follow it.

### Power-up

`make powerup` ramps the supply from 0 to 1.0 V in 1 us with the tone running, at the process, passives and temperature of ss_cold and ff_hot, and compares every sample after the ramp with the same deck at a constant 1.0 V (doc/powerup.md). At ss_cold the samples alternate by up to 1.56 mV 0.65 us after the supply reaches 1.0 V and by 0.91 mV at 1.05 us, so one sample misses the aim of 1 LSB (0.78 mV) from 1 us on, and from 1.15 us every sample is within 0.7 mV. At ff_hot every sample is within 1 LSB from 0.55 us, with 0.69 mV left at 1.05 us. The cause is the same stored pull-up bias as above. The run took 21.6 CPU minutes for both corners.

## Second stage with a refreshed pull-up bias

In the reworked second stage the pull-up's gate (gate_load) gets its bias late in every reset from a replica loop: a half-size replica of the pull-up, switched to vdd, sinks 50 uA from a driver replica, and its drain is closed onto gate_load through 2 kohm, so gate_load settles to the replica's source-gate voltage below vdd. The loop is open in hold, and the coupling capacitors carry the class-AB swing as before. The figures below are `signoff sim --schematic` runs of the named benches, one corner a run.

### Attempt 1: wider mirror and pull-up, 461 ohm nulling resistor

The hold's residual at ss_hot and ff_hot was in-hold settling. The first stage falls to 0.09 to 0.13 V while the output rises 0.54 V, the mirror enters triode, and the loop then settles slowly. The mirror went to 160u, the pull-up and its replica were widened by half, and the nulling resistor went to 461 ohm.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_error_pct (%) | 0.0257 | 0.0290 | 0.0144 | 0.0123 | 0.0987 |
| memory_mv (mV) | 0.036 | 0.328 | 0.105 | 0.018 | 0.048 |

pm_reset was 72.1 to 87.8 deg and pm_hold at least 86.0 deg, and noise 199.95 uVrms at ff_hot (noise command with its leakage window). Power at tt was 2.001 mW, a miss. sag_error_mv was 2.94 at ss_cold and 2.47 at ff_hot.

### Attempt 2: refresh window timing and coupling capacitance

After the fall only the next sample is off. At ff_hot its reset starts from a hold that lost 137 mV, the reset is still ringing when the window opens, and first is still rising by 2.5 mV/ns when it closes. That current through the loop's 2 kohm and its switch leaves gate_load 30 mV above the constant-supply run, and the sample is 2.5 mV low. The bias lines are also still 5 to 7 mV off vdd 100 ns after the fall (vbp and vbp_load against vdd). Four changes were run (sag at ss_cold and ff_hot, step at ss_hot and ff_hot):

| Change | sag ss_cold (mV) | sag ff_hot (mV) | settling ss_hot (%) | settling ff_hot (%) |
|---|---|---|---|---|
| none (attempt 1) | 2.94 | 2.47 | 0.014 | 0.099 |
| coupling 3 to 2 pF | 1.45 | 2.94 | 0.273 | 0.509 |
| window resistor 100 to 60 um | 0.40 | 2.60 | 0.174 | 0.175 |
| both | 0.31 | 2.65 | 0.655 | 0.612 |
| window resistor 25 um (opens about 4 ns into reset) | 1.02 | 1.41 | 0.071 | 0.108 |

Less coupling costs the class-AB drive that the hold's slew needs, and an earlier window fixes gate_load while first still slews, so neither was kept. With the 25 um window memory_mv at ff_hot rose to 0.79 mV. The sag row stays open.

### Attempt 3: window logic crowbar current and tail trim

A split of the supply current at tt (a copy of the power deck with a 0 V source in each block's supply) gave 1.436 mW in both tails, 0.378 mW in both second stages, 0.043 mW in the refresh loops, 0.044 mW in the window logic, 0.030 mW in the bias, 0.051 mW in the vref follower and 0.019 mW in the clock generator. The window logic's first inverter sees an RC ramp of tens of ns and draws a crowbar current of about 18 uA on average. A long and narrow first inverter with a sharpening stage took power to 1.970 mW, but it moved the window by a few ns, and settling then missed at ss_hot and ff_hot:

| Window resistor length (um) | 80 | 90 | 100 | 115 | 130 |
|---|---|---|---|---|---|
| settling ss_hot (%) | 0.173 | 0.140 | 0.102 | 0.053 | 0.128 |
| settling ff_hot (%) | 0.106 | 0.110 | 0.118 | 0.125 | 0.128 |

At 115 um the nulling resistor at 0.9 and 1.1 times gave 0.129 and 0.073 % at ss_hot and 0.122 and 0.117 % at ff_hot. The settling at ss_hot moves by several times with a few ns of window timing, which shows how little margin the refresh leaves. The window logic was kept as it was, and the tails were trimmed instead. At 590 uA (59 units of vbp) power was 1.977 mW at tt and settling 0.026 % at tt, 0.025 % at ss_hot and 0.105 % at ff_hot, but the layout splits the tail into two equal halves, so the tails went to 580 uA (58 units). That gives 1.953 mW at tt, settling of 0.027 % at tt, 0.036 % at ss_hot and 0.112 % at ff_hot, and memory_mv of 0.068 mV at ff_hot. A pull-up of 176u with an 88u replica on top of the 590 uA tails gave 0.020, 0.076 and 0.103 %, and with the long first inverter as well 0.015 % at ss_hot and 0.118 % at ff_hot. The settling row stays open at ff_hot, and the refresh's timing sensitivity is the next thing to remove.

### Noise of the reworked second stage

The reworked second stage has not replaced the landed op-amp, because the binding noise row misses at ff_hot on its extraction. The noise bench at ff_hot (`signoff sim signoff/ciesh.toml noise --corner ff_hot`) gives:

| Op-amp | noise_reset_uvrms | noise_hold_uvrms | noise_uvrms |
|---|---|---|---|
| landed, extracted | 133.72 | 141.53 | 194.71 |
| reworked (attempt 3, 580 uA tails), schematic | 135.75 | 147.41 | 200.39 |
| reworked (attempt 3), extracted | 140.68 | 149.81 | 205.51 |

The hold share rises with the pull-up's width. Back at 96u (replica 48u) the schematic gives 197.03 uVrms, but settling goes to 0.139 % at ss_hot and 0.136 % at ff_hot. With 5.25 pF on the output instead of 3.5 pF it gives 196.15 uVrms and settling of 0.207 % and 0.251 %. The mirror's width and length, the loop resistor and the nulling resistor moved the total by less than 2 uVrms. The extraction adds about 5 uVrms over the schematics for both op-amps (the landed one gives 189.18 uVrms on the schematics). The branch's extraction adds about 9 uVrms on its own (209.82 uVrms with the reworked op-amp's schematic and the extracted branch), and the op-amp's takes about 4 off. On the schematics the reworked op-amp is 11.2 uVrms above the landed one, so the rework itself has to give that back. The settling, memory and sag rows therefore stay open on the landed core. On the reworked stage memory was met at every corner in attempt 1 (0.018 to 0.328 mV) and at ff_hot in attempt 3 (0.068 mV), settling misses at ff_hot by about a tenth after three attempts, and sag missed by three to four times at ss_cold and ff_hot in attempt 1 and at ff_hot by 1.4 to 2.9 mV in every change of attempt 2 (all schematic).

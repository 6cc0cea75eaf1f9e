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

With the op-amp of the second sizing attempt, the extracted netlist stopped the slew transient of opamp_loop at ss_hot with 'timestep too small' 0.2 ps after the start, at node vbp, and the faulted op-amp did the same at ff_cold. The schematic ran. An ngspice error voids the run, so the pm_reset row had no figure at ss_hot although the deck had already printed 66.1 deg. The transient ran with the 1 MH hold DC path set to 1 H or to 1 mH, and with nothing else changed. The deck now sets it to 1 H before the transient, which keeps it open at the loop frequencies.

Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand with the
kit's figures, once for ordinary operation, once for limits and mode changes and once for the
budgets. The table keeps every fault that was shown with a failing case, the fix that the plan
took and the bench figure or run that covers it now. Rows whose covering part is not built yet
say so and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_hot, full-scale sample. Every hold is a rising step, and a class-A NMOS output stage
       pulls up only with its 170 uA load into Cc and the load (about 21 V/us), which leaves
       0.15 to 0.4 % error.
     - serious
     - Class-AB second stage: the PMOS load gate is coupled from the first stage by a MIM and
       biased from vbp through a large rppd. Slew is budgeted in both directions.
     - ``step.settle_error_pct`` at 0.35 V input common mode, every corner (settling row).
   * - ff_hot. The open reset switch leaks 30 to 40 nA, so the held output droops 12 to
       19 mV/us, and a final value read late in a stretched hold drifts by 0.18 % of the step.
     - serious
     - T-switch reset with its midpoint tied to vref in phi2. The final value is a line fitted
       late in the stretched hold and extrapolated back to the read instant.
     - ``step.droop_mv_us`` and ``step.settle_error_pct`` at ff_hot.
   * - ff_hot, full scale. When S1 closes, x falls 0.5 V in 0.1 ns and drags g near 0 V, so
       the off switches at g leak signal-dependent charge (HD3 estimated at -59 to -64 dBc).
     - serious
     - g-side C2 switches close on phi2, S1 and the x-side switches on phi2d about 1 ns later,
       so C2 shares the step. T-switch reset and class-AB slew shorten the window.
     - ``tone.g_min_v`` at every corner (read at ff_hot), and the thd row.
   * - Hold-phase loop and noise decks. g touches only capacitors, gates and off devices, so
       the operating point leaves the output where leakage puts it.
     - serious
     - The decks give g a DC path through a 1 MH inductor and a source that sets the output,
       open at loop frequencies.
     - ``loop.pm_hold_deg`` printed at outputs of 0.28, 0.48 and 0.68 V, every corner.
   * - Noise at ff_hot. The plan left out the reset switch's kT/(Cf + CL), the C2 switches and
       the (C1 + Cin)/Cf gain of the sampled op-amp noise; with 2.5 pF the estimate reached
       195 to 199 uV.
     - serious
     - C1 = C2 = Cf = 3 pF. The estimate integrates .noise of the frozen island charge in reset
       and of the output in hold, so every switch, resistor and op-amp term is in it.
     - ``noise.noise_uvrms`` (with ``noise_reset_uvrms`` and ``noise_hold_uvrms``), every corner.
   * - CI time. The first records and fault reruns added up to about 160 CPU minutes.
     - serious
     - tone with 32 held samples at 15/32 fs, feedthrough with 13 at 6/13 fs, offset over 4
       cycles, noise from .noise alone.
     - CPU time of each bench at tt and the CI wall time, recorded in the README.
   * - The nulling-resistor fault aimed at pm_hold. The right-half-plane zero costs only 12 to
       24 deg at the 40 MHz hold crossover, so the fault can pass.
     - serious
     - The fault names the pm_reset row, where it costs 47 to 55 deg.
     - ``tests/faults/nulling_resistor.patch``, caught by pm_reset in ``signoff/opamp.toml`` and
       ``signoff/ciesh.toml``.
   * - vref from rppd under 2 kOhm needs about 100 uA, missing from the bias budget, and vref
       follows rppd (0.18 to 0.23 V), which lifts the top output to 0.77 V at ss_hot.
     - minor
     - Bias budget of 100 uA; gain required up to 0.77 V.
     - ``power.power_mw``; the tone bench at ss_hot.
   * - The input pair needs L near 0.5 um, so its gates put about 0.8 pF on g and beta falls
       from 0.32 to 0.30.
     - minor
     - Budgets carry Cin = 0.9 pF and beta = 0.30.
     - The settling row.
   * - One missing C2 unit of eight moves feedthrough only to about -54 dB, which passes.
     - minor
     - The layout fault names lvs.
     - ``tests/faults/c2_unit.patch``, caught by lvs in ``signoff/branch.toml``.
   * - The circuit fault that must move a model figure pointed at a noise figure the model did
       not print.
     - minor
     - The noise row is the model's noise estimate, so a capacitor fault moves it.
     - ``tests/faults/capacitor_slip.patch`` (every branch unit 11.76 um long), built through
       ``make extract`` so that LVS still matches, caught by the noise row at ff_hot (217.9 uVrms).
       The model's kT/C term moves with it.
   * - Offset over the mismatch run. cap_cmim draws 1 % per instance whatever its size, and each
       half multiplies the 0.3 V input common mode by its own C1/Cf, so single capacitors give
       6 mV sigma and the worst of 30 samples reaches about 15 mV.
     - serious
     - C1, C2 and Cf are each eight repeated unit instances (no m=).
     - ``offset.offset_mv`` over 30 samples at tt.
   * - The thd row binds on the extracted core, but a configuration of kind models judges the
       schematic. If extracted wiring on g and in the op-amp cost a few dB, the schematic could
       still show the row as met.
     - serious
     - branch and opamp are drawn, and every bench of ``signoff/ciesh.toml`` simulates their
       extracted netlists, with only the routes between blocks estimated.
     - The thd row at every corner on the extracted core (results in the README).

The design moved from the plan in six ways during the first cut: a weak reset-phase switch that
refreshes the class-AB pull-up bias, a current split of 360 uA tail and 280 uA second stage with
Cc = 2.85 pF, a separate rst port on the op-amp, a bias block without vbn and with a follower for
vref, xp and xn ports on the branch, and benches that start in reset. These changes were reviewed
the same way, by hand calculation and two short static simulations of the real bias block and one
op-amp in each phase. That review found the first two rows below. The pull-up reference of the
first row was added after the review and has not been reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_hot, input common mode 0.35 V. vref is 0.225 V and the top output reaches 0.77 V,
       where the pull-up, biased at the tails' current density, has 0.23 V across it and leaves
       saturation. The gain falls to 37 dB and the tone gives -57.6 dBc.
     - serious
     - The pull-ups have their own reference (vbp_load) at a quarter of the tails' density, and
       are 112u/0.5u. The mirror load is narrower (40u/0.5u). The tone at 0.35 V gives
       -75.4 dBc at ss_hot.
     - Project row thd_high_common_mode (``tone35.thd_dbc``, every corner).
   * - Noise at every corner. With Cc = 2.85 pF and a mirror whose gm exceeds the pair's
       (weak inversion, needed for the pair's drain headroom), the op-amp noise factor is about
       4 instead of 2 (3.5 after the mirror was narrowed), and the hold-phase noise alone is 250 uV at ff_hot.
       Cc and the noise factor alone reach only 200 to 223 uV, because 56 % of the hold noise
       lies above 100 MHz, and a larger pair raises Cin.
     - serious
     - The noise was split by band and by part at ff_hot (failure notes). The op-amp was
       reworked: a short, wide pair on a 600 uA tail, mirror source resistors, Cc = 8 pF, a
       second stage idling at 120 uA with a narrower driver, 3.5 pF on the output for the
       wide-band share, and a 33 uA vref follower. 192.4 uV at ff_hot, 1.92 mW at tt.
     - ``noise.noise_uvrms``, every corner; the three attempts in the failure notes.
   * - The reset-phase noise sums the island charge with a fixed 0.8 pF of op-amp input
       capacitance, so a reworked pair or extracted wiring on the island changes the estimate
       without a sign.
     - serious
     - The noise command integrates the current through the switches that reset each island,
       so every capacitance on the island in the simulated netlist counts.
     - ``tests/test_noise.py`` (kT/C of a known island, a larger gate raises the term).
   * - A pm_reset bench for the op-amp alone with C1 as a lumped 3 pF at g would load it with
       about 4.9 pF instead of about 1.9 pF and could fail a good op-amp.
     - serious
     - opamp_loop loads the op-amp with the branch half: C1 through R and the 100 ohm source,
       Cf across the reset switch, C2 in its reset state and 1 pF at the output.
     - ``opamp_loop.pm_reset_deg`` in ``signoff/opamp.toml``, every corner.
   * - The op-amp's DC gain came from a run outside the project's benches.
     - serious
     - opamp_loop prints the hold-phase gain at outputs of 0.28, 0.48 and 0.68 V, the
       unity-gain frequency, the slew both ways, the input capacitance and the noise factor.
     - ``opamp_loop``, every corner (figures only, no row).

Cases worked through that held: switch overdrive at ss_cold (reset switch about 0.13 V, S1 about
0.4 V), tail headroom of the PMOS pair at ss_cold (0.16 to 0.25 V), inputs down to 0.05 V with 6 dB
of overdrive (recovery in one cycle), start-up of the NOR clock generator and of the reset loop,
the charge equation with its sign and offset gain, the op-amp share of the offset, and feedthrough
cancellation under a mismatch of k between the halves. For the changes: the refresh switch
conducts at every corner (5.6 to 11.4 kohm), its charge at the sampling edge is about 1.5 fC and
signal-independent, the charge it pumps into the shared bias depends only on outp + outn, its
pole-zero pair in reset sits at 3 to 6 MHz, far below the crossover, the loop break at rst is
correct in both phases, vref stays within 0.187 to 0.225 V, and the clock generator has a unique
DC state with clk high.

The first cut was reviewed once more, as netlists, benches and waveforms. The findings on the
drawn core and its faults are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The planted fault that drops the clock generator's interlock cannot be seen by the tone
       bench. S1 closes on phi2d, the delayed NAND copy of phi2, so it still closes after the
       reset switch opens, and only the phi1 to phi2 gap collapses. SINAD stays near 93 dB.
     - serious
     - The clock generator has its own bench, which prints its three gaps at the switch gates
       with the whole S/H as the load. A project row holds the smallest at 0.5 ns or more at
       every corner. The phi2d delay is unchanged.
     - Row clock_gap (``clockgen.gap_min_ns``) and the fault entry for
       ``tests/faults/clock_interlock.patch``. With the fault the smallest gap is -0.33 to
       -0.16 ns, without it 1.22 ns at ff_cold.
   * - The crossings that the ranges allow (slow and cold, fast and hot at 1.0 V, passives
       against transistors) were not run, and bias and clockgen had no bench of their own.
     - serious
     - Short bias and clockgen benches, and ``make crossings``, which runs each block's shortest
       bench at six crossings and records the results, failures too.
     - ``doc/crossings.md`` (bias, clockgen, opamp_loop, branch_feedthrough, and the S/H's loop
       and feedthrough). pm_reset misses at slow silicon, 1.0 V and 125 C with low passives
       (52.0 deg), which is not mended yet and stands in ``signoff/pending``.
   * - The feedthrough bench started its tone 6 ns after clk falls, so it left out the 1 to 5 ns
       between the sampling instant and S1 closing, where x follows the input freely.
     - serious
     - The tone is let in as phi1 falls through 0.25 V, from the simulated phi1, so it starts
       just after phi1 opens at every corner.
     - Feedthrough row: -72.8 dB, worst of 20 samples at tt. Without samples -66.4 dB at
       ss_cold and -64.0 dB at ss_hot.
   * - Planted circuit faults in the op-amp and branch netlists reach nothing once the blocks are
       drawn, because the benches simulate the extraction of an unchanged layout. In the
       op-amp's own configuration LVS would fail instead, which is no catch for pm_reset.
     - serious
     - The layout scripts read every size from the block's netlist by instance name, and the
       faults rebuild the layout and its extraction in their copy. The nulling resistor is 3 um
       wide, so a tenth of its length is still drawn as the netlist says and LVS, which compares
       no resistor bodies, passes.
     - The nulling-resistor fault entries (``build = "make extract"``) in ``signoff/opamp.toml``
       and ``signoff/ciesh.toml``.
   * - The wiring subcircuit lumped in-block and between-block load on each node, so dropping
       what the extraction carries would also drop about 0.6 pF of routes between the blocks.
     - serious
     - The top level keeps only the routes between blocks (g, outputs, vref, vbp, vbp_load and
       the three clock lines), estimated again from a floorplan of the core. The in-block shares
       are gone, because the extractions carry them.
     - The routes subcircuit in ``circuits/ciesh.spice`` and the layout keys in
       ``signoff/ciesh.toml``.
   * - The specification asks for an error budget (kT/C, finite gain, settling, feedthrough,
       switch distortion) with the first step, and none existed. The op-amp's DC gain in the
       README came from a run outside the benches.
     - serious
     - opamp_loop prints the gain over the swing, and the model makes the budget at every
       corner from block runs at the same corner.
     - The model bench (model_agreement at tt: 1.5 dB), ``make records`` and
       ``doc/error_budget.md``. The model misses ff_hot by 12 dB, because it carries no leakage
       at the virtual grounds (failure notes).

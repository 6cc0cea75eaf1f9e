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
     - Short bias and clockgen benches, and ``make crossings``, which ran each block's shortest
       bench at six crossings and now runs every row's bench over 32 points, recording the
       results, failures too.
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
     - The model bench (model_agreement at tt: 2.2 dB), ``make records`` and
       ``doc/error_budget.md``. The model misses ff_hot by 8.2 dB, because it carries no leakage
       at the virtual grounds (failure notes).

The landed core was reviewed again from a fresh clone, this time outside the five corners: the
tone, step, loop and noise benches at eight crossings of process, supply, temperature and passives
on the extracted core, a supply sag, a power-up ramp, 6 dB of overdrive, the reference current
20 % off and runs of equal full-scale samples. The findings on the circuit lead back to the
op-amp's second stage. In the reworked second stage the pull-up's gate is refreshed late in every
reset by a switched replica loop, in place of the bias that the coupling capacitors stored, and
``make sensitivity`` runs the nulling resistor at 0.8 and 1.2 times its value. Neither is built
yet. The benches that judge them are, and the rows that the landed core misses stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Runs of equal full-scale samples at 0.35 V common mode, tt. A +FS sample after a run of -FS
       is held 0.82 mV below one after five +FS, and -FS differs by 1.33 mV (1.0 to 1.5 mV at ss_hot
       and ff_hot, schematic), put at 0.17 % of a 0.8 V step. The step bench alternated the signs,
       so the memory sat at one level, and its line fitted to a stretched hold took the slow tail
       for droop. The class-AB pull-up's gate carries about 15 mV of the recent outputs through a
       refresh switch too weak for a 48 ns reset, and the reset leaves about 0.5 mV at g with the
       previous sample's sign.
     - serious
     - The replica loop sets the pull-up's gate afresh late in every reset, so it keeps nothing
       of the last sample, and the reset's tail at g must settle too. The step bench reads the
       first full-scale sample after a run of four of the other sign against a stretched hold
       after a run of its own sign, and a memory bench runs five equal samples and single
       reversals. The step bench refers its error to the 0.4 V final value, not to the
       step, and on that basis 1.33 mV is 0.33 %.
     - Settling row (``step.settle_error_pct``) and project row memory (``memory.memory_mv``,
       at most 0.4 mV) at every corner, and ``tests/test_settling.py`` for a tail that spans
       samples. The landed core misses both at every corner (0.205 to 0.331 % and 1.03 to
       1.88 mV), and both are open in ``signoff/pending``. ``make crossings`` now includes the
       memory bench, which has not run over the grid yet.
   * - The supply sags from 1.32 to 1.0 V in 50 ns during the tone. At ff_hot eight held
       samples are off by up to 169 mV and at ss_cold by up to 97 mV. The first cut lost 5 mV
       on one sample. The pull-up's gate is coupled to the first stage, which is referred
       to vss, so the pull-up's source-gate voltage falls from 0.455 to 0.32 V with the supply
       (schematic) and recovers over eight resets.
     - serious
     - The replica loop sets the pull-up's source-gate voltage afresh late in every reset, so
       after a sag the bias follows vdd from the next reset on. A sag bench judges each held
       sample against the same deck at a constant supply equal to its own. The finding does not
       say what its 169 and 97 mV were judged against, and the sag bench gives 271.2 mV at
       ff_hot on the schematic, so those figures are not used.
     - Project row sag (``sag.sag_error_mv``, at most 0.78 mV) at every corner, with
       ``sag_edge_mv`` and ``sag_static_mv`` printed apart. The landed core gives 58.4 to
       297.2 mV, and the row is open in ``signoff/pending``.
   * - Settling is 0.94 % at ff, 1.0 V, 125 C and 0.52 % at sf, 1.0 V, 125 C, both with
       high-valued passives, and THD at 0.35 V common mode is -59.8 dBc at the first. pm_reset
       is 52.0 deg at ss, 1.0 V, 125 C and 53.5 deg at fs, 1.32 V, 125 C, both with low-valued
       passives. The five corners never skew the transistors against each other or against the
       passives.
     - serious
     - The second stage is reworked as above, and ``make sensitivity`` moves the nulling resistor by
       20 % either way. ``make crossings`` runs every row's bench over the grid of process (ss, ff,
       sf, fs), supply (1.0, 1.32 V), temperature (-40, 125 C) and passives (low, high), 32 points,
       and each miss is mended or listed.
     - The Crossings record of ``make crossings`` (``benches/crossings.py``), last run on the
       extracted core before the via arrays and the rework. Its misses (pm_reset at four
       crossings, settling at eight, thd_high_common_mode at one) and the opamp_slew runs that
       stopped at 11 cold crossings are open in ``signoff/pending``.
   * - At ss_hot 50 ohm in series with the 500 ohm nulling resistor raises settling from 0.054
       to 0.206 % and 100 ohm to 0.371 % (schematic), and 40 ohm in the reset path costs
       0.65 deg of pm_reset at ff_hot, where the margin is 0.9 deg. The drawn op-amp had one cut
       per via level, about 60 ohm on the miller net alone, and the extraction carries
       capacitance only.
     - serious
     - Every terminal, capacitor stack and resistor end has a via array, which leaves about
       61 ohm on the compensation path and 36 ohm on the reset path at typical, estimated from
       the cut counts and a one-off resistance extraction. Added to a copy of the extraction,
       they take settling at ss_hot to 0.294 %. The reworked second stage must meet settling and
       both phase margins with the nulling resistor at 0.8 and 1.2 times its value, which
       covers that wiring.
     - ``make sensitivity`` against the settling, pm_reset and pm_hold rows at every corner,
       not built yet. The via arrays and the estimate are in "Drawn core", section "Vias and
       series resistance", with ``tests/test_layout_vias.py``. The wiring's cost is open in
       ``signoff/pending``.
   * - The noise estimate integrated the leakage shot noise into the open virtual ground from
       10 kHz, about 52 uV at ff_hot, although each island floats for about 50 ns. It also adds
       the reset and hold op-amp noise as uncorrelated, although the reset cancels the
       low-frequency part. The row is met either way, but its margin is hidden.
     - moderate
     - The noise command fits the 1/f^2 part of the hold spectrum below 200 kHz and integrates it
       over the 50 ns hold window, and its docstring says which way each remaining approximation
       errs. The window gives a charge variance of q I T from the two-sided density q I, not the
       2 q I T that the finding gave for its fix. The change moved the ff_hot total (next column)
       less than a 52 uV share would, which puts the old static share on the extracted core near
       34 uV.
     - Noise row (``noise.noise_uvrms``, with ``noise_leakage_static_uvrms`` and
       ``noise_leakage_window_uvrms``) at every corner, and ``tests/test_noise.py`` (a known
       shot current gives q I T, the window scales the leakage share alone). The window took
       ff_hot from 196.99 to 194.10 uVrms (``signoff sim`` of the noise bench at the five
       corners, extracted core). Met.
   * - The supply ramps from 0 to 1.0 V in 1 us at ss_cold. The held samples still alternate
       by 1 mV (1.2 LSB) at 2 us and settle under 0.1 LSB only near 3 us, where the first cut
       was within 0.65 mV at 2.05 us. The cause is the stored pull-up bias of the two rows
       above.
     - moderate
     - As the two rows above. We aim for every sample within 1 LSB (0.78 mV) from 1 us after
       the supply reaches 1.0 V. The finding does not say whether its times count from the
       start of the ramp or from 1.0 V, and the power-up record counts from 1.0 V.
     - ``make powerup`` at the process, passives and temperature of ss_cold and ff_hot, with
       every sample in the Power-up record. On the landed core ss_cold misses the aim by one
       sample (0.913 mV at 1.05 us) and ff_hot meets it. The aim is not a row, so it is
       recorded and not listed in ``signoff/pending``.

The revised plan for the second stage, the compensation, the benches and the drawn top level was
reviewed by hand, with single-device operating points at the landed sizes and short calculations.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A triode MOS nulling element biased from a replica of the driver tracks 1/gm2 within
       about 10 %, but saturates in the rising slew of every hold. At 500 ohm it carries 113 uA
       (ss_cold) to 131 uA (ff_hot) against the 0.45 to 0.6 mA that Cc draws, so the second
       stage slews uncompensated, and a sensitivity run that scales a linear element cannot
       show it.
     - serious
     - The reworked second stage keeps the rppd nulling resistor, which has no saturation
       current to limit Cc's slew current, and ``make sensitivity`` runs it at 0.8 and 1.2
       times its value.
     - The settling row with the full-scale step and ``opamp_slew`` at every corner and over the
       crossing grid, and ``make sensitivity``, not built yet. opamp_slew stops at 11 of the 16
       cold crossings, which is open in ``signoff/pending``.
   * - Of the three second-stage options, the floating class-AB control has -0.02 V left at ss,
       1.0 V, -40 C (0.59 V and 0.43 V of gate drive), class A needs about 3.7 mW in all, and a
       refresh follower of about 200 uA that settles 2 x 5.6 pF within one reset after a sag
       gives 2.01 to 2.16 mW against 2 mW. An NMOS refresh switch sized for 1 kohm at 1.0 V,
       125 C reads 4.3 kohm at sf, 1.0 V, -40 C.
     - serious
     - The refresh is kept, as the switched replica loop late in every reset. Its current
       counts against the power row at tt, and its switch must conduct at its worst crossing
       (sf, 1.0 V, -40 C).
     - Power row (``power.power_mw``, 1.921 mW at tt on the landed core, without the loop), the
       memory and sag rows, both open in ``signoff/pending``, and the memory bench in
       ``make crossings``, which has not run over the grid yet.
   * - A final value from repeated holds of the same input carries the same incomplete in-hold
       settling as the step sample, because every hold starts from the same reset, so the
       0.94 % and 0.52 % crossings would read as met. The reset alone leaves about 0.5 mV at g
       with the previous sample's sign, above the 0.4 mV memory row, whatever the pull-up bias
       does.
     - serious
     - The step bench takes the final value from a stretched hold after a run of four of the
       same input, extrapolated past the droop, and reads the first sample after a run of four
       of the other sign. The memory bench prints g at the end of each reset by history
       (``g_memory_mv``). The reset's slow tail is not mended yet.
     - Settling and memory rows at every corner, and ``tests/test_settling.py`` (a residual
       that every hold shares, a tail across samples). ``g_memory_mv`` is 0.07 to 0.60 mV on
       the landed core. Both rows are open in ``signoff/pending``.
   * - The sag row as first worded judged the samples against a sine fitted over all 32, so the
       lost edge sample (169 mV at ff_hot) moved the others' reference by up to 0.093 of its
       error, and any edge sample over 8.4 mV failed a perfectly recovered S/H. The edge sample
       cannot be saved, because after the fall at ss_cold the output devices' gate drive drops
       from 1.02 to 0.70 V until the next reset. The rise was not defined.
     - serious
     - Each sample is judged against the same deck at a constant supply equal to its own. The
       two samples whose reset or hold sees a ramp are printed apart (``sag_edge_mv``), as is
       the static difference between 1.32 and 1.0 V (``sag_static_mv``). The fall and the rise
       each take 50 ns and start 10 ns into a reset, seven samples apart.
     - Sag row and ``tests/test_sag.py``, whose synthetic record passes a 169 mV edge sample and
       fails a 1 mV step after it. The row is open in ``signoff/pending``, because the landed
       core misses it.
   * - Power at tt as the locked row of the drawn bias and clock generator cannot fail for their
       layouts, because the extraction carries capacitance only and 100 fF more on a clock line
       costs 1.4 uW. THD on the whole drawn S/H repeats ``signoff/ciesh.toml`` and is blind to
       slips in the routes between blocks, which are linear. phi2d beside gp (5 fF) gives about
       2.2 mV of offset and inp beside gn (5 fF) about -56 dB of feedthrough, with THD
       unchanged.
     - serious
     - The drawn bias and clock generator each hold the settling row at every corner, which
       their currents, coupling and phase edges set. The whole drawn S/H holds the feedthrough
       row over the mismatch run at tt, and a route slip is planted in its top level.
     - The locked limits are copied (``signoff/bias.limits.toml``,
       ``signoff/clockgen.limits.toml``, ``signoff/ciesh_drawn.limits.toml``). The drawn bias,
       clock generator and top level, their three configurations and the top-level fault are
       not built yet, and the three configurations are open in ``signoff/pending``.
   * - tt tone read after 4 cycles: the stored pull-up bias still settles, and the model misses
       the settled THD by 3.5 dB.
     - minor
     - Record after 60 cycles. The model carries the stored bias from cycle runs.
     - model_agreement at tt, ``tests/test_charge.py``.
   * - ff_hot loop bench on an extraction with every finger a device: pm_reset 54.0 deg,
       because the kit divides cfrw by ng.
     - minor
     - The benches simulate merged fingers, and the datasheet says so.
     - ``make extract`` (``layout/parallel.py``) and ``tests/test_parallel.py``.

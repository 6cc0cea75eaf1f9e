# Drawn core

The sampling branch and the op-amp are drawn by layout/branch.py and layout/opamp.py, short klayout.db scripts that place the kit's PCells (library SG13_dev) and wire them on metal. `make layout` runs both into build/gds/, and `make check` draws them before sign-off, so CI always signs off layouts built from the committed scripts. Every device size is read from the block's netlist by instance name (layout/netlist.py), so a size changed in circuits/ reaches the GDS and the extracted netlist that the benches simulate. layout/draw.py holds the helpers both scripts share: via arrays, port labels, a straight rppd with an array on each end, and a transistor wired with its gates joined below, its even diffusions on Metal1 above and its odd diffusions on a Metal2 bar. Nothing drawn is committed. `make plots` redraws the two pictures below from the GDS with layout/plot.py.

Extraction is capacitance only, and every port is labelled on Metal2 or Metal3 in the top cell.

## Sampling branch

![Sampling branch](branch_layout.png)

The 48 MIM units of C1, C2 and Cf of both halves form one array of six rows and eight columns, with a ring of 36 dummy units around it. One quadrant is filled with C1, Cf and C2 in turn, alternating the half of each kind, and the other three quadrants follow by mirroring about the vertical axis (which swaps the p and n halves) and by point reflection (which keeps them). Every capacitor therefore has two units in each quadrant and its centroid at the array centre, so a linear gradient moves all six capacitors equally. The script checks the unit count of each capacitor against the netlist.

- Top plates (PLUS) are on the virtual-ground side: gp, gn and the C2 top nodes. They reach TopMetal2 tracks over each column, which end on 3.9 um TopMetal1 buses under the array. Each bus drops to its Metal3 bus on a 1.4 um Metal4 wire outside the array.
- Bottom plates (x and the outputs) reach Metal4 tracks under each column through the plate margin.
- The right half of the array mirrors the left half's track order with the halves swapped.
- The dummy plates are merged on Metal5 and TopMetal1, shorted to each other and tied to vss, so LVS drops them.

Below the array a band of Metal3 buses collects every net. The ports of the n half are labelled at the right end of their buses, where opamp_n sits in the floorplan, and those of the p half at the left end. The switch row sits under the band, with the p-half switches left of the array's axis and the n-half switches as their mirror image. The two input resistors are placed either side of the axis, interdigitated with a shorted dummy outside each. One substrate tie runs under each half of the switch row. The clock phases run on Metal3 under the row.

## Op-amp

![Op-amp](opamp_layout.png)

The op-amp is built in rows, bottom up, each with a band of Metal3 buses under it. Gates are wired down to the band below their row and drains and sources up to the band above, on 0.5 um Metal2 stubs. A net that appears in more than one band is joined by a 1 um Metal4 spine at the left edge. The script checks that no stub passes within 0.84 um of another net's stub, so that a stub's landing on its bus clears every stub that passes it.

| Row | Contents |
|---|---|
| NMOS | reset T-switch next to the driver at the output, driver, mirror interdigitated as ABABBABA, pull-up bias refresh switch; substrate tie under the row |
| input pair | DABBAD, each input device in two halves, with shorted dummies at both ends, in its own well tied to the tail; well tie under the row |
| PMOS | tail in two halves and the class-AB pull-up, in the vdd well; well tie under the row |
| compensation | the nulling resistor beside Cc's top-plate landing, Cc as four MIM units on one bottom plate, the two mirror degeneration resistors in rppd |
| loads | the class-AB coupling capacitors (three units) and the output capacitor (two units), each group on one bottom plate |

The four pull-up bias resistors form one rppd meander beside the NMOS row, each resistor in eight straight pieces in series. It rises past the two PMOS rows, whose bands end well left of it, and the script checks that clearance. The pieces add 16 contact ends per resistor, under 1 % of its 250 kohm. LVS merges the series pieces.

## Vias and series resistance

Every via that the helpers draw is an array. Each level of a stack holds as many cuts as its landing allows under the kit's rules (Via1 to Via4 0.19 um at 0.22 um, or 0.29 um in arrays of more than three rows and columns, TopVia1 0.42 um at 0.42 um, TopVia2 0.9 um at 1.06 um), and at least one. The default landing is a 0.3 um wire on a 0.8 um bus, which takes two cuts, and the callers give larger landings where the metal allows.

| Place | Cuts |
|---|---|
| transistor drain, landing at the left end of the drain bar | 6 Via1 |
| transistor source, each source stripe | 3 Via1 (fingers of 1.9 um and more) |
| transistor gate, along the poly bar | one row of Cont and one of Via1 over the gate width |
| op-amp stub on its bus | 4 Via2 |
| op-amp spine on a bus | 4 Via3 |
| nulling resistor, bottom and top ends | 10 and 14 Via1 |
| Cc top plate, Metal2 to TopMetal1 | 36 Via2, 36 Via3, 36 Via4, 9 TopVia1 |
| Cc bottom plate, Metal2 to Metal5 | 24 each of Via2, Via3 and Via4 |
| branch unit top plate to its TopMetal2 track | 3 TopVia2 |
| branch unit bottom plate to its Metal4 track | 4 Via4 |
| branch TopMetal2 track on its plate bus | 2 TopVia2 |
| branch plate bus to its Metal3 bus | 8 TopVia1, 40 Via4, 6 Via3 |
| branch bottom-plate track on its bus | 4 Via3 |
| branch input resistor ends | 10 Via1 |

The extraction that the benches simulate carries capacitance only, so the resistance of the wiring is estimated apart. The via share below is the sum over the arrays in series on each path, with the kit's typical figures per cut (Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm). The total adds the metal, from a one-off Magic resistance extraction of the same layouts (`signoff extract` with parasitics = "rc" on a scratch copy of each block's configuration, typical sheet resistances of 0.110 ohm/sq for Metal1, 0.088 ohm/sq for Metal2 to Metal5, 0.018 and 0.011 ohm/sq for TopMetal1 and TopMetal2), solved between the device terminals at each end with each end's terminals joined. At the kit's high-end corner the via figures are about 2.2 times and the metal figures 1.2 times these.

| Path | Via share, one cut a level (ohm) | Via share, arrays (ohm) | Total, one cut a level (ohm) | Total, arrays (ohm) |
|---|---|---|---|---|
| first, from the input pair and mirror drains to the nulling resistor | 54 | 11.4 | 68.1 | 18.2 |
| miller, from the nulling resistor to Cc's top plates | 56.2 | 6.1 | 84.4 | 13.6 |
| out, from Cc's bottom plates to the driver drains | 72 | 11.6 | 96.2 | 28.8 |
| compensation path in all, in series with the 500 ohm nulling resistor | 182 | 29 | 248.7 | 60.6 |
| out, from the driver drains to the reset switch | 36 | 7.5 | 45.7 | 14.3 |
| middle, between the two halves of the T-switch | 28.5 | 6.5 | 38.0 | 12.6 |
| rst, from the switch to the op-amp's port | 10.5 | 2.8 | 16.1 | 5.8 |
| gp, from the branch's port to the C1 and Cf top plates | 20.4 | 2.1 | 23.0 | 3.4 |
| reset path in all, out through the switch to the g plates, p side | 95 | 19 | 122.8 | 36.1 |

The one-cut figures are from the layout before the arrays, with its nulling resistor at the far end of the compensation row (about 160 um of Metal3 bus on the miller net) and gn's port at the left end, 44.6 ohm from its plates. The T-switch channels are simulated as devices and are not in the table, nor is the route between the op-amp and the branch, which is not drawn yet. The n side's reset path is within 0.3 ohm of the p side's. The Cf bottom plates are 8.9 ohm from the outp port.

What is left is mostly metal: the 0.5 um stubs, the 0.8 um Metal3 buses and the 1 um spines. The compensation path still adds about 61 ohm (12 %) to the nulling resistor at typical, and the reset path about 36 ohm to the switch, and neither is simulated. To see what they cost, a scratch copy of the extracted op-amp got the nulling resistor lengthened by 61 ohm and an rppd of 36 ohm between the T-switch and rst, with the schematic changed to match (`signoff sim` at the five corners). pm_reset rose to 62.6 deg in opamp_loop and 61.1 deg in the loop bench at ff_hot (56.8 and 55.6 deg without), and settling at ss_hot went from 0.025 % to 0.294 %, against the specification's 0.1 %. So the drawn core meets settling only because its extraction leaves the wiring resistance out. A second stage whose nulling element can move by 20 % must cover this (the sensitivity run of the nulling element), and a redraw can shorten the out spine and place the two halves of the T-switch with their shared node on one piece of Metal2.

## Sign-off of the drawn blocks

Each block has its own configuration of kind analog, with one row on the block alone. Its benches simulate signoff's capacitance-only Magic extraction with the parallel fingers merged into one device each (`make extract`, layout/parallel.py), which signoff checks against the schematic and Magic's capacitance through the `extracted` key. In the whole .ci/run from a fresh clone recorded in the README, `signoff run signoff/branch.toml` and `signoff run signoff/opamp.toml` both end SIGNOFF PASS.

| Block | Area (um2) | Extracted wiring (fF) | Row | Worst, extracted (CI run) |
|---|---|---|---|---|
| branch | 42 553 | 1 529 | feedthrough at most -50 dB, 20 samples at tt (branch_feedthrough) | -74.5 dB |
| opamp | 45 561 | 972 | pm_reset at least 55 deg, every corner (opamp_loop) | 57.0 deg at ff_hot |

The via arrays, the wider op-amp stubs and spines and the branch's wider plate buses grew the branch to 43 758 um2 with 1 594 fF of extracted wiring and left the op-amp at 45 561 um2 with 1 037 fF (`signoff run ... --only drc,lvs,pex`, DRC clean and LVS matched for both). On that extraction `signoff sim` at the five corners gives pm_reset of 74.0, 83.0, 67.8, 75.2 and 56.8 deg in opamp_loop (tt, ss_cold, ss_hot, ff_cold, ff_hot), and branch_feedthrough -74.5 dB as the worst of 20 samples at tt. The rows of signoff/ciesh.toml at the five corners are met there too: settling 0.059 % at ff_hot, pm_reset 55.6 deg at ff_hot, thd -78.0 dBc and thd_high_common_mode -74.7 dBc at ss_hot, and noise 194.7 uVrms at ff_hot.

Phase margin in reset (opamp_loop), in degrees. The extracted row is from the CI run, with the 3 um wide nulling resistor. The schematic row is from `signoff sim ... --schematic` on the earlier 2 um wide resistor of the same 500 ohm.

| Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted | 74.2 | 83.1 | 68.0 | 75.4 | 57.0 |
| schematic | 74.8 | 84.0 | 68.3 | 76.1 | 57.5 |

Before the fingers were merged and the resistor widened, the unmerged extraction cost 2.1 deg at ff_hot (55.4 deg) and up to 3.3 deg at ss_cold. On the first sizing of this topology (Cc of four 31.6 um units), taking the wiring capacitance off one net at a time at ff_hot gave back about 1 deg each for first, diode and gate_load, and about 0.5 deg each for tail and out. Most of it is the coupling between the drain and source stripes of the wide input pair and the bottom plates of the coupling capacitors, which the netlist puts on gate_load.

The largest couplings in the extracted branch are 105 fF between gp and gn and 69 fF between gn and the p-side C2 top node, where the TopMetal2 tracks of the two halves run side by side over the array. In phi2 both act as capacitance between the two virtual grounds.

Extracted wiring capacitance on the ports, with every coupling summed (fF). The first cut's wiring subcircuit estimated 60 fF on each x node, 40 fF on each virtual ground and 40 fF on each output for in-block and between-block wiring together. The top level now keeps only the routes between the blocks (25 fF on each g and output, 50 fF on vref, 45 fF on vbp and vbp_load, 90 fF on phi1 and phi2, 45 fF on phi2d), and every bench of signoff/ciesh.toml simulates the two extractions, with their parallel fingers merged by `make extract`.

| Block | x (p, n) | g or inn | out (p, n) | vref | phi1, phi2, phi2d | vbp, vbp_load |
|---|---|---|---|---|---|---|
| branch | 227, 232 | 270, 273 | 225, 225 | 41 | 24, 27, 25 | |
| opamp | | 28 | 141 | 3 | 18, 1 | 43, 33 |

branch_feedthrough drives the branch alone. Bench sources give phi1, phi2 and phi2d the mid-swing edges of the clock generator at tt (phi1 falls 0.42 ns after clk, phi2 rises at 2.14 ns and phi2d at 3.30 ns, with 0.3 ns edges), through 100 ohm. The inputs come through 100 ohm, and sources hold gp, gn and both outputs at vref. The tone is gated on 0.6 ns after clk falls, just after phi1 opens, and off before phi1 closes again, so every sample is taken at vcm and the whole transfer phase is measured. The differential charge pushed into the held virtual grounds from 0.5 ns after clk falls to 0.5 ns before phi2 falls is read for 13 cycles of a 6/13 fs tone. The reference is the differential charge that a 0.2 V differential step moves onto C1 in the first reset phase, so feedthrough_db is 20 log of the tone's charge over C1 times the differential input amplitude. It uses the same measurement (measure/spectrum.py) as the feedthrough bench of the whole S/H.

The 20 samples spread by only 0.2 dB, because the kit's cap_cmim mismatch scales as one over the square root of the unit's area in um2, about 0.06 % for a 15.76 um unit. C1 measured in the bench varies by 0.02 % (sigma) over the samples.

## Planted faults

| Fault | Configuration | Caught by | Result |
|---|---|---|---|
| tests/faults/c2_unit.patch: the layout script skips one unit of the p-side C2 | signoff/branch.toml | lvs | caught (C2P area 1739 against 1987 um2, also with the via arrays) |
| tests/faults/nulling_resistor.patch: the nulling resistor at a tenth of its length in the netlist | signoff/opamp.toml and signoff/ciesh.toml | spec:pm_reset | caught (-4.2 to -1.7 deg in opamp_loop, -4.4 to -1.5 deg in the S/H's loop bench, at the five corners, with the via arrays) |

The fault rebuilds the layout and its extraction in its copy (`build = "make extract"`). The nulling resistor is 3 um wide and 5.52 um long, so a tenth of its length (0.552 um) is above rppd's 0.5 um minimum and is drawn as the netlist says. The match in `signoff extract` compares resistor length: with the earlier 2 um wide resistor the PCell drew 0.5 um against 0.36 um in the faulted netlist, and that copy would have failed lvs as well as pm_reset.

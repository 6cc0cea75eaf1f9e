# Drawn core

The sampling branch and the op-amp are drawn by layout/branch.py and layout/opamp.py, short klayout.db scripts that place the kit's PCells (library SG13_dev) and wire them on metal. `make layout` runs both into build/gds/, and `make check` draws them before sign-off, so CI always signs off layouts built from the committed scripts. Every device size is read from the block's netlist by instance name (layout/netlist.py), so a size changed in circuits/ reaches the GDS and the extracted netlist that the benches simulate. layout/draw.py holds the helpers both scripts share: via stacks, port labels and a transistor wired with its gates joined below, its even diffusions on Metal1 above and its odd diffusions on a Metal2 bar. Nothing drawn is committed. `make plots` redraws the two pictures below from the GDS with layout/plot.py.

Extraction is capacitance only, and every port is labelled on Metal2 or Metal3 in the top cell.

## Sampling branch

![Sampling branch](branch_layout.png)

The 48 MIM units of C1, C2 and Cf of both halves form one array of six rows and eight columns, with a ring of 36 dummy units around it. One quadrant is filled with C1, Cf and C2 in turn, alternating the half of each kind, and the other three quadrants follow by mirroring about the vertical axis (which swaps the p and n halves) and by point reflection (which keeps them). Every capacitor therefore has two units in each quadrant and its centroid at the array centre, so a linear gradient moves all six capacitors equally. The script checks the unit count of each capacitor against the netlist.

- Top plates (PLUS) are on the virtual-ground side: gp, gn and the C2 top nodes. They reach TopMetal2 tracks over each column, which end on TopMetal1 buses under the array.
- Bottom plates (x and the outputs) reach Metal4 tracks under each column through the plate margin.
- The right half of the array mirrors the left half's track order with the halves swapped.
- The dummy plates are merged on Metal5 and TopMetal1, shorted to each other and tied to vss, so LVS drops them.

Below the array a band of Metal3 buses collects every net. The switch row sits under the band, with the p-half switches left of the array's axis and the n-half switches as their mirror image. The two input resistors are placed either side of the axis, interdigitated with a shorted dummy outside each. One substrate tie runs under each half of the switch row. The clock phases run on Metal3 under the row.

## Op-amp

![Op-amp](opamp_layout.png)

The op-amp is built in rows, bottom up, each with a band of Metal3 buses under it. Gates are wired down to the band below their row and drains and sources up to the band above, on Metal2. A net that appears in more than one band is joined by a Metal4 spine at the left edge. The script checks that no two Metal2 stubs of different nets overlap.

| Row | Contents |
|---|---|
| NMOS | reset T-switch next to the driver at the output, driver, mirror interdigitated as ABABBABA, pull-up bias refresh switch; substrate tie under the row |
| input pair | DABBAD, each input device in two halves, with shorted dummies at both ends, in its own well tied to the tail; well tie under the row |
| PMOS | tail in two halves and the class-AB pull-up, in the vdd well; well tie under the row |
| compensation | Cc as three MIM units on one bottom plate, and the nulling resistor in rppd |
| coupling | the class-AB coupling capacitors as three MIM units on one bottom plate |
| bias resistors | the four pull-up bias resistors as one rppd meander, each resistor in eight straight pieces in series |

The meander's pieces add 16 contact ends per resistor, under 1 % of its 250 kohm. LVS merges the series pieces and compares no resistor bodies.

## Sign-off of the drawn blocks

| Configuration | Row | Bench | Figure |
|---|---|---|---|
| signoff/branch.toml | feedthrough, 20 samples at tt | branch_feedthrough | see the results below |
| signoff/opamp.toml | pm_reset, every corner | opamp_loop | see the results below |

branch_feedthrough drives the branch alone. Bench sources give phi1, phi2 and phi2d the mid-swing edges of the clock generator at tt (phi1 falls 0.42 ns after clk, phi2 rises at 2.14 ns and phi2d at 3.30 ns, with 0.3 ns edges), through 100 ohm. The inputs come through 100 ohm, and sources hold gp, gn and both outputs at vref. The tone is gated on 0.6 ns after clk falls, just after phi1 opens, and off before phi1 closes again, so every sample is taken at vcm and the whole transfer phase is measured. The differential charge pushed into the held virtual grounds from 0.5 ns after clk falls to 0.5 ns before phi2 falls is read for 13 cycles of a 6/13 fs tone. The reference is the differential charge that a 0.2 V differential step moves onto C1 in the first reset phase, so the figure is feedthrough_db = 20 log of the tone's charge over C1 times the differential input amplitude, with the same measurement (measure/spectrum.py) as the whole-S/H feedthrough bench.

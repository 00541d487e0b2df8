# Core layout

The core (analog/core.spice: the main OTA and the feedback network) is drawn by layout/core.py with klayout.db and written to build/gds/core.gds by `make layout`. The GDS is never committed. The script places two cells, ota (layout/ota.py) and feedback (layout/feedback.py), side by side on a common VSS rail and joins them through a 10 um routing channel. layout/parts.py holds the few drawing helpers: a MOS device with its fingers and guard ring, a MIM unit, the poly resistor, a via stack and a guard ring. Layer numbers come from the kit's KLayout layer map and the device rules from its Magic tech file and device generator.

![core layout](core_layout.png)

The picture is drawn from the GDS by `make layout-plot` (scripts/plot_layout.py), with axes in um, a 50 um scale bar, the port labels read from the GDS and the three parts of the floorplan.

## Floorplan

| part | size | contents |
|---|---|---|
| ota | 113.3 x 74.9 um | Miller capacitors (a 3 x 4 grid) and resistor at the left, the input pair and mirror in the middle, the bias row along the bottom |
| channel | 10 um wide | IN and VO as met3 columns, VCMF and IB brought out, the VDD strap |
| feedback | 184.5 x 54.7 um | Cf with its dummies, the 13 x 7 capacitor array, the switch row and the control logic above it, with the RANGE latch, its long keeper and its gate capacitance at the right end |
| core | 309.7 x 74.9 um, 23,197 um2 | every port labelled on metal in the top cell |

The area is the figure core.area_um2 of `signoff run signoff/core.toml`. PD runs on met3 above the feedback cell, which is lower than the OTA, to its stub on the far edge.

## Matching

| group | arrangement |
|---|---|
| input pair | two rows, ABBA below and BAAB above (A = xinn, B = xinp), one 8-finger diffusion a row with shared tail sources, a shorted dummy at each row end |
| PMOS mirror | two rows, ABBA and BAAB (A = xdiode, B = xload), a shorted dummy finger on VDD at each row end |
| tail, bias and sinks | one 26-finger row on a common IB gate bar, the diode xbias sixth of twelve, a dummy finger at each end |
| C1, C2, C3, range units | one 13 x 7 array at a uniform 5.2 um pitch: C1 is the centre plus, ringed by the eight C2 units at (+-2,0), (0,+-2) and (+-1,+-1); C3 at (+-3,+-1); two spare dummies at (+-5,0); the 36 range units fill the rest; every group's centroid lies on the array centre |
| dummies | a ring of units around the array, both plates on VSS and the bottom plates joined in one met3 frame; Cf has its own 5 x 3 dummy ring |

The shorted dummies carry no signal, and LVS drops them.

## Coupling rules

The floating nodes c1a, b and c1b turn any unbalanced clock coupling into input offset (about 130 pA per fF onto c1a and 26 pA per fF onto b or c1b). On 1 GOhm x C1 is only 10 fF, so a capacitance from c1a to t3 or r adds 10% to the gain per fF. The drawing follows these rules:

- Each clock runs beside its complement (P1 with P1B, P2 with P2B) down to the seam of each switch's nfet and pfet.
- A VSS strap separates the switch row from the channel that carries c1a, c1b, b and IN.
- Every C1 bottom plate (c1a) faces only C2 bottom plates, which are on VSS.
- c1b leaves the array on met5, b on met4 between two dummies, and c1a on met2 under C2 and dummy plates.
- t3 and r reach their buses under their own plates or under grounded ones.

`make couplings` extracts the core (`signoff extract signoff/core.toml core`, capacitance only) and prints these couplings with scripts/couplings.py. The figures below are from that run on the committed layout, in fF.

| onto | P1 | P1B | P2 | P2B | P1 - P1B | P2 - P2B |
|---|---|---|---|---|---|---|
| c1a | 0.100 | 0.092 | 0.062 | 0.075 | +0.008 | -0.013 |
| c1b | 0.142 | 0.077 | 0.061 | 0.087 | +0.065 | -0.026 |
| b | 0.130 | 0.083 | 0.062 | 0.075 | +0.046 | -0.013 |

| pair | fF | note |
|---|---|---|
| c1a to t3 | 0.000 | |
| c1a to r | 0.071 | r is t3 on 100 MOhm and VSS on 1 GOhm |
| b to t3 | 5.02 | about 4.3 fF is the four C3 units' own edge capacitance |
| b to r | 47.4 | about 1.3 fF a unit of the range units' own edge |
| b to VO | 0.017 | |
| c1a to c1b | 7.6 | adds to C1; C1's unit is sized for it |

## Checks

`signoff run signoff/core.toml` runs the kit's KLayout DRC deck and Magic's full rules on the core, netgen's LVS against analog/core.spice, and the rise-time row with the extracted core alone in ideal surroundings (benches/step_core.sp). The results are in README.md. Before the core was drawn, each primitive of layout/parts.py (the four MOS kinds, MIM units of 3.4, 3.45 and 12 um and the 30 um res_high_po) was brought through both DRC decks, LVS and `signoff extract` alone, in scratch cells that are not kept. Antenna and density rules are not run on the core, and the core has no LEF view.

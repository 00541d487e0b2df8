# Capacitor plan of the feedback network

The feedback resistance is R = 1/(x C1 fs), so only the product x C1 is fixed by the two ranges (about 100 fF on 100 MOhm and 10 fF on 1 GOhm at 100 kHz). The plan chooses how that product is split between C1 and the divider, because the split sets three other things: how much of the main amplifier's offset and of C1's kT/C charge reaches the input, how the 1 GOhm gain reacts to drawn coupling onto C3, and the array's size.

## Units

| group | units | nodes | role |
|---|---|---|---|
| Cf | 3 of 3.4 um | IN to VO | integrating capacitor, loop pole z = Cf/(Cf + x C1) near 0.43 |
| C1 | 5 of 3.44 um | c1b to c1a | switched capacitor, the centre plus of the array |
| C2 | 8 of 3.4 um | b to VSS | ring of C1, so that every C1 bottom plate faces a grounded plate |
| C3 | 4 of 3.4 um | b to t3 | divider on both ranges |
| range | 36 of 3.4 um | b to r | in C3 on 100 MOhm, in C2 on 1 GOhm |

The array at b holds 48 units on both ranges. x is 40/53 = 0.75 on 100 MOhm and 4/53 = 0.075 on 1 GOhm, counted in units with C1 in the total, before strays. The first cut had ten C1 units and a 40-unit array (x = 0.4 and 0.04).

C1's unit is the only size that is tuned. It centres x C1 once the drawn strays are known: 7.9 fF from c1a to c1b, which adds to C1, and about 1.3 fF per array unit from b to its own bottom plate, which adds to C3 and the range group in proportion and so leaves the ratio of the two ranges near 10. These figures are from `signoff extract signoff/core.toml core`.

## Offset shares

An offset Vos of the main amplifier reaches the input as Vos fs C1 (C2 + C3)/(C1 + C2 + C3), the same path as the finite-gain term. The buffer's offset reaches OUT with a gain near 2, so it reads as about 2 Vos/R at the input. With sigma(Vos) = 0.32 mV for one amplifier (benches/blocks/ota_mc.sp, schematic, tt, 30 samples), the shares are:

| source | first cut (C1 = 10 units, x = 0.4) | this plan (C1 = 5 units, x = 0.75) |
|---|---|---|
| main amplifier, sigma | 6.6 pA (C1 C23/(C1 + C23) = 207 fF) | 3.9 pA (122 fF) |
| buffer, sigma | 6.4 pA | 6.4 pA |
| both, root sum of squares | 9.2 pA | 7.5 pA |

These are hand calculations from the block bench's sigma and the capacitor values, not simulations. The first cut measured 10.7 to 14.1 pA sigma over 30 samples, so about 8 pA came from other sources, mostly the mismatch of the switches' channel charge. The main amplifier's share is now the smaller one, and the buffer's offset gain is the remaining lever for the stretch row. The binding row (100 pA) is met with margin either way. With this plan and the core extracted, 30 samples give 12 to 13 pA sigma with the hold tie in sixteen unit gates a side and 9.2 to 9.7 pA with the tie in wide fingers (CI runs of signoff/picoamp.toml), so the unit gates of the tie were one of those other sources.

The same change divides C1's sampled kT/C noise by the square root of two. The noise bench reads C1 and C2 + C3 from the netlist at its corner and prints them.

## Sensitivity to drawn coupling

On 1 GOhm the product x C1 is 10 fF, so a capacitance from c1a to t3 (an unattenuated switched capacitor from VO to IN) adds 10% of conductance per fF whatever the plan. A capacitance from b to t3 or VO adds to C3, which is four units here against two in the first cut, so it moves the gain by 1% per fF instead of 2%. The drawing keeps C1 inside the C2 ring and routes t3 and r under their own or grounded plates, which gives C(c1a,t3) = 0.00 fF and C(c1a,r) = 0.07 fF in the extraction.

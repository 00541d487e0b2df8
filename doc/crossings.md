# Corner crossings

The CI corners pair the slow process with low supply and cold, and the fast process with high supply and heat, with the passives at the same extreme. The specification's ranges (1.62 to 1.98 V, 0 to 70 C) also allow the crossings below. They are run outside CI by `make crossings`, whose configuration is benches/crossings.toml. It is kept out of signoff/ because CI runs every configuration there and because the function rows of signoff/picoamp.toml would be judged at each corner that it names.

| corner | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 70 C | typical |
| ss_hot | ss | 1.62 V | 70 C | typical |
| ff_highv_cold | ff | 1.98 V | 0 C | typical |
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ff_hot_rchigh | ff | 1.98 V | 70 C | high |

## Benches

Each block runs once at each crossing on its shortest bench that shows it working, and signoff judges the figure by the row of benches/crossings.toml named below, which carries the limit of the matching row of the design. The core is drawn and extracted (capacitance only) as in signoff/picoamp.toml, and bias, scf and clkgen are schematics.

| block | bench | row | limit |
|---|---|---|---|
| bias | benches/blocks/bias_startup.sp | bias_release, bias_ramp | at most 20 us |
| ota | benches/blocks/ota_ac.sp (follower, 2.5 pF) | ota_follower | at least 55 deg |
| clkgen and the whole circuit | benches/wake.sp | wake_settle | at most 150 us |
| core and scf | benches/step.sp | rise_time, ripple | at most 40 us, at most 10 mV |
| core and scf | benches/pm.sp | phase_margin_t1, _t2, _buffer, _hold | at least 55 deg |

`make crossings` runs `signoff sim benches/crossings.toml BENCH -j 3 --out build/crossings/BENCH` for each bench, keeps each log in build/crossings/BENCH.log, prints the rows and exits non-zero if a run fails. `CROSSING_BENCHES="step pm"` selects benches.

## Results

Every figure below comes from one run of `make crossings` on this design (signoff 1.6c, ngspice 45), after the RANGE latch and the release latches of clkgen were mended and the hold tie redrawn in wider fingers, with the CI options (trtol = 2, 200 ns step ceiling). The core is the extracted layout, the other blocks are schematics.

| row | limit | ff_lowv_hot | ss_hot | ff_highv_cold | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| bias_release | at most 20 us | 0.32 | 0.40 | 0.21 | 0.40 | 0.23 |
| bias_ramp | at most 20 us | 8.59 | 9.08 | 8.06 | 9.84 | 7.25 |
| ota_follower | at least 55 deg | 74.0 | 72.4 | 71.7 | 66.8 | 74.3 |
| wake_settle | at most 150 us | 93.0 | 83.2 | 83.4 | 83.2 | 83.2 |
| rise_time | at most 40 us | 30.1 | 30.1 | 30.1 | 30.0 | 30.0 |
| ripple | at most 10 mV | 1.20 | 0.89 | 0.74 | 1.20 | 0.66 |
| phase_margin_t1 | at least 55 deg | 84.8 | 84.9 | 84.6 | 84.5 | 85.1 |
| phase_margin_t2 | at least 55 deg | 84.8 | 84.9 | 84.6 | 84.6 | 85.1 |
| phase_margin_buffer | at least 55 deg | 85.8 | 83.1 | 85.8 | 75.2 | 87.5 |
| phase_margin_hold | at least 55 deg | 101.7 | 85.4 | 107.2 | 64.1 | 116.1 |

Every block works at every crossing and meets every row. The narrowest margin is phase_margin_hold at ss_cold_rclow, 9.1 degrees above its limit. The output enters the 1% band of wake_settle cycle by cycle, so the figure moves in steps of a clock period: at ff_lowv_hot it reads 93.0 us, one period more than before the latches were mended, while the hold still opens at 22 us (a run of the same deck with the release nodes saved).

### Step bench at ff, 1.62 V and 70 C

The first run of the crossings missed the rise time (70.0 us) and the ripple (12.5 mV) here. At the start of the T1 at 132.03 us, in the middle of the rise, the RANGE latch's stored node (range_n) fell from 1.62 V to 0.09 V within one 2.9 ns time step while no input of the latch moved, so the range units were switched to the C2 group for one T1 and VO was thrown 0.6 V. With `option reltol=1e-4` or `option method=gear` the latch held, so it was a time-step artefact of a bistable node with a few femtofarads and a strong keeper. The latch now keeps its state on about 34 fF of gate capacitance behind a keeper of l=15 and l=8 devices (doc/failures.md), and the same bench meets both rows at this corner with the CI options (table above).

## Not run

| bench | reason |
|---|---|
| ota_step, ota_mc, ota_swing, ota_pd, bias_pd, bias_vcmf, clkgen_duty, clkgen_pd, clkgen_powerup, clkgen_tran | the benches above show each block working; clkgen_tran sets its own temperature, which signoff refuses in a deck |
| function, gain100, gain1g, range, ipd, offset, noise | whole-circuit rows that the crossings do not repeat |

No crossing is run with mismatch samples.

# Corner crossings

The CI corners pair the slow process with low supply and cold, and the fast process with high supply and heat, with the passives at the same extreme. The specification's ranges (1.62 to 1.98 V, 0 to 70 C) also allow the crossings below. They are run outside CI by `make crossings`, whose configuration is benches/crossings.toml. It is kept out of signoff/ because CI runs every configuration there and because the function rows of signoff/picoamp.toml would be judged at each corner that it names.

| corner | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 70 C | typical |
| ss_hot | ss | 1.62 V | 70 C | typical |
| ff_highv_cold | ff | 1.98 V | 0 C | typical |
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ff_hot_rchigh | ff | 1.98 V | 70 C | high |
| ss_hot_rclow | ss | 1.62 V | 70 C | low |
| tt | tt | 1.80 V | 27 C | typical, for the over-range thresholds' mismatch rows only |

ss_hot_rclow was added with the over-range flag, since the MIM capacitors low at 1.62 V give VO its largest excursion at full scale, at 0 C and at 70 C. The rows of the first version run at the first five crossings.

## Benches

Each block runs once at each crossing on its shortest bench that shows it working, and signoff judges the figure by the row of benches/crossings.toml named below, which carries the limit of the matching row of the design. The core is drawn and extracted (capacitance only) as in signoff/picoamp.toml, and bias, scf, clkgen and overrange are schematics.

| block | bench | row | limit |
|---|---|---|---|
| bias | benches/blocks/bias_startup.sp | bias_release, bias_ramp | at most 20 us |
| bias | benches/blocks/bias_ok.sp | biasok_after_loop | at least 0.5 |
| bias | benches/blocks/bias_ok.sp | biasok_zero_current_fast, _slow, _release | at most 0.2 V |
| ota | benches/blocks/ota_ac.sp (follower, 2.5 pF) | ota_follower | at least 55 deg |
| clkgen and the whole circuit | benches/wake.sp | wake_settle | at most 150 us |
| core and scf | benches/step.sp | rise_time, ripple | at most 40 us, at most 10 mV |
| core and scf | benches/pm.sp | phase_margin_t1, _t2, _buffer, _hold | at least 55 deg |
| overrange | benches/overrange.sp | over_threshold_low, _high | 0.17 to 0.21 V |
| overrange | benches/overrange.sp, 30 mismatch samples at tt, ff_lowv_hot and ff_highv_cold | over_threshold_low_mismatch, _high_mismatch | 0.17 to 0.21 V |
| the whole circuit | benches/powerup.sp with a 10 us ramp (bench powerup_10us) | ready_after_powerup_10us, ready_error_after_powerup_10us | at least 0, at most 1% |
| the whole circuit | benches/powerup.sp with a 1 ms ramp (bench powerup_1ms) | ready_error_after_powerup_1ms | at most 1% |
| the whole circuit | benches/full_scale.sp, ss_cold_rclow and ss_hot_rclow | no_ovr_at_full_scale (+-3.00 nA, 30 mismatch samples), ovr_beyond_full_scale (+-3.5 nA) | OVR at most 0.2 V, at least 1.4 V |

`make crossings` runs `signoff sim benches/crossings.toml BENCH -j 3 --out build/crossings/BENCH` for each bench, keeps each log in build/crossings/BENCH.log, prints the rows and exits non-zero if a run fails. `CROSSING_BENCHES="step pm"` selects benches.

The powerup deck drives the detector's far plate with five times the reference's ramp on top of the 3 nA ramp, so that the displacement currents of the 1.25 pF detector and of the 5 pF at IN cancel while IN follows the reference, and IN receives 3 nA throughout. In a 1 ms ramp BIASOK rises before the ramp ends, so READY can rise while VDD still moves, and the settling time from the ramp's end and the margin against it do not apply. That ramp is judged by OUT's largest error against the reference's source while READY is high.

## Results

Every figure below comes from `signoff sim benches/crossings.toml BENCH` for each bench at commit f75ee71, with the powerup deck and the wake bench's options as committed after it (signoff 1.6c, ngspice 45, the CI options trtol = 2 and xtrtol = 2, 200 ns step ceiling). The core is the extracted layout, the other blocks are schematics.

The ota_follower and phase-margin rows come instead from `CROSSING_BENCHES="pm ota_ac" make crossings` at commit fecfa3c, after the OTA's Miller network became 36 kOhm and 3.54 pF and pm took each loop gain from a voltage and a current injection (schematics; pm with the drawn core's port loads). The other rows were not rerun with that network.

| row | limit | ff_lowv_hot | ss_hot | ff_highv_cold | ss_cold_rclow | ff_hot_rchigh | ss_hot_rclow |
|---|---|---|---|---|---|---|---|
| bias_release | at most 20 us | 0.34 | 0.43 | 0.24 | 0.42 | 0.26 | not run |
| bias_ramp | at most 20 us | 8.54 | 8.98 | 7.88 | 9.59 | 7.20 | not run |
| biasok_after_loop | at least 0.5 | see below | | | | 0.910 (lowest) | |
| biasok_zero_current, highest of three cases | at most 0.2 V | | | | 0.037 (highest) | | |
| ota_follower | at least 55 deg | 80.2 | 83.6 | 67.0 | 82.2 | 67.4 | not run |
| wake_settle | at most 150 us | 83.1 | 83.2 | 93.0 | 93.0 | 83.1 | not run |
| rise_time | at most 40 us | 30.1 | 30.1 | 30.1 | 30.0 | 30.0 | not run |
| ripple | at most 10 mV | 1.26 | 1.01 | 0.74 | 1.24 | 0.64 | not run |
| phase_margin_t1 | at least 55 deg | 86.2 | 86.3 | 86.2 | 85.4 | 86.6 | not run |
| phase_margin_t2 | at least 55 deg | 85.9 | 86.0 | 85.9 | 85.8 | 86.3 | not run |
| phase_margin_buffer | at least 55 deg | 87.7 | 76.6 | 87.9 | 64.3 | 89.5 | not run |
| phase_margin_hold | at least 55 deg | 76.2 | 70.3 | 78.3 | 61.5 | 79.7 | not run |
| over_threshold_low | 0.17 to 0.21 V | 0.1709 | 0.1774 | 0.2070 | 0.1914 | 0.1916 | 0.1793 |
| over_threshold_high | 0.17 to 0.21 V | 0.1738 | 0.1765 | 0.2080 | 0.1912 | 0.1909 | 0.1778 |
| ready_after_powerup_10us | at least 0 | 80.10 | 80.02 | 70.17 | 70.17 | 80.08 | 80.04 |
| ready_error_after_powerup_10us | at most 1% | 0.23 | 0.13 | 0.05 | 0.15 | 0.05 | 0.14 |
| ready_error_after_powerup_1ms | at most 1% | 17.9 (missed) | 17.8 (missed) | 21.1 (missed) | 0.20 | 23.2 (missed) | 16.4 (missed) |

bias_ok gives BIASOK's rise in the 1 ms ramp at 0.910 to 0.981 of the loop's final current over the six crossings, lowest at ff_hot_rchigh, with VDD then at 1.18 to 1.47 V, and the highest BIASOK with the loop at its zero-current point is 0.037 V (ss_cold_rclow, 10 us ramp). Every row of the first version is met at every crossing, and the narrowest margin is phase_margin_hold at ss_cold_rclow, 6.5 degrees above its limit at commit fecfa3c. The output enters the 1% band of wake_settle cycle by cycle, so that figure moves in steps of a clock period.

### Over-range thresholds

Without mismatch both thresholds hold at every crossing, but with 1 to 2 mV to spare at ff_lowv_hot (0.1709 V) and ff_highv_cold (0.2080 V). They fall by about 0.25 mV/C, since the diode branches' VGS falls with temperature, and rise by 44 to 58 mV/V with the supply. With 30 mismatch samples (`signoff sim benches/crossings.toml overrange`), the comparators' offsets spread the thresholds as below, and both mismatch rows are missed.

| corner | low threshold, mean and sigma | range of 30 samples | outside 0.17 to 0.21 V | high threshold, mean and sigma | range | outside |
|---|---|---|---|---|---|---|
| tt | 0.1949 V, 4.1 mV | 0.1883 to 0.2026 V | 0 | 0.1962 V, 5.0 mV | 0.1865 to 0.2063 V | 0 |
| ff_lowv_hot | 0.1716 V, 4.1 mV | 0.1650 to 0.1793 V | 13 | 0.1756 V, 5.1 mV | 0.1658 to 0.1859 V | 3 |
| ff_highv_cold | 0.2076 V, 3.6 mV | 0.2016 to 0.2155 V | 6 | 0.2097 V, 4.9 mV | 0.2006 to 0.2197 V | 12 |

The comparators' 3 sigma is 11 to 15 mV, above the 10 mV that the plan allowed, and the thresholds' own spread over the crossings uses nearly all of the 20 mV. Neither edge harms full scale: at ss_cold_rclow VO ends T2 0.288 V from its rail at 3.00 nA in the worst sample (below), so even the highest threshold, 0.220 V, leaves 68 mV. A low threshold of 0.165 V flags later, while the amplifier is still linear at that swing at ss_cold_rclow (VO ends T2 0.125 V from VSS at 4 nA, on a straight line from 3 nA). A hand estimate shows the limit of the ladder's topology: a plain poly string would move the thresholds by 38 mV over 1.62 to 1.98 V, and trading that VDD term for the diode branches' temperature drift leaves at best about 31 mV over the crossings, where only about 10 mV is left beside the comparators' 3 sigma. Meeting the rows with mismatch needs a temperature-compensated reference for the ladder and larger comparator pairs. The rows stay in signoff/pending.

### Full scale with the MIM low

`signoff sim benches/crossings.toml full_scale` runs +-3.00 nA on 100 MOhm with 30 mismatch samples, and +-3.5 nA without, at ss_cold_rclow and ss_hot_rclow. OVR stays low in all 120 runs at +-3.00 nA (no_ovr_at_full_scale, met), and VO ends T2 between 0.288 and 0.296 V from its rail. At +-3.5 nA VO ends T2 0.205 to 0.208 V from its rail, inside the thresholds, so OVR stays low and ovr_beyond_full_scale is missed. A further run at ss_cold_rclow without mismatch (`--samples 0 --at current=3n,3.6n,3.8n,4n`) gives VO 0.291, 0.190, 0.156 and 0.125 V from VSS, with OVR low at 3.6 nA and high from 3.8 nA. The plan assumed VO near 0.25 V at 3 nA here, which would have put the trip at 3.2 to 3.4 nA. With the design's 0.29 V, a trip at 3.5 nA needs a threshold above about 0.217 V (0.207 V plus the comparators' 3 sigma), outside the threshold rows' 0.17 to 0.21 V, so the two requirements cannot both be met with this core. The row stays in signoff/pending with one attempt recorded (the thresholds at 0.19 V).

### Supply ramps with PD low

With a 10 us ramp READY rises 70.2 to 80.1 us after OUT has settled, and OUT is within 0.23% of final whenever READY is high, at all six crossings. With a 1 ms ramp BIASOK rises while VDD is at 1.18 to 1.47 V (bias_ok), and READY follows 17 edges later, 760 to 940 us into the ramp, at every crossing but ss_cold_rclow, where it rises at 1071 us, after the ramp. While VDD still rises, OUT dips at each T1 start and recovers through the T1, by 11 to 14% of the signal (read from the runs' data, OUT against the reference's source before the ramp's end). At the ramp's end an input transient that the bench's compensation does not cancel moves OUT by up to 23% for about five cycles with READY high; its cause was not isolated. READY is therefore not a valid sign while the supply still ramps, and ready_error_after_powerup_1ms is missed at five of six crossings. The datasheet asks the host to hold PD high until VDD has reached its value when the ramp is slower than the power-on clear covers (datasheet, Power-up). The row stays in signoff/pending.

## Not run

| bench | reason |
|---|---|
| ota_step, ota_mc, ota_swing, ota_pd, bias_pd, bias_vcmf, clkgen_duty, clkgen_pd, clkgen_powerup, clkgen_tran | the benches above show each block working; clkgen_tran sets its own temperature, which signoff refuses in a deck |
| function, gain100, gain1g, range, ipd, offset, noise, overload, clock_loss | whole-circuit rows that the crossings do not repeat |
| the first version's rows at ss_hot_rclow | the corner was added for the over-range rows |

Mismatch samples run only in the over-range thresholds' rows and at +-3.00 nA in full_scale.

Design review
=============

The plan was read for faults before design work began, and each fault that held is kept here with the test or run that shows its fix. A second reading of the plan added row 11. Rows 12 to 19 come from a reading of the first schematic, device by device and waveform by waveform, before the core was drawn. Rows 20 to 24 and 30 come from a reading of the signed-off first version and of the second version's plan, and row 32 from a trial run as a new user would make it. The other rows of those readings (25 to 29, 31 and 33) concern the second version's third range and trim, and are not built yet. Rows 20, 22 to 24 and 30 give the figures of ``signoff sim signoff/picoamp.toml BENCH --corner CORNER`` at commit f75ee71, core extracted, and row 24 those of ``signoff sim benches/crossings.toml full_scale`` at the same commit. Status is as of ``signoff run signoff/picoamp.toml`` in the CI run of commit 50d6234, with the core extracted (README.md), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - 3 nA DC on 100 MOhm. The empty Cd takes about 120 fC from OUT at each T2 edge, a 50 mV dip into 2 pF, so ripple fails and OUT never holds a 1% band.
     - blocks ripple and wake
     - OUT is joined to the buffer in T1 only (switch sout) and holds on its load and ten hold units in T2.
     - step.ripple_mv over whole cycles at full time resolution (0.90 to 1.02 mV, met at three corners); wake.settle_us (met).
   * - 2
     - The stray-insensitive filter does not invert, so +3 nA would read -100 MOhm. Inverting by the moved plate adds its parasitic to Cs.
     - blocks function and model rows
     - Cs's top plate moves onto the buffer's summing node in T2. C1 is sized to centre the product of the core's x C1 and the filter's gain of 1.008.
     - function.tz100_mohm positive (met, typical and all corners); gain rows met; the model's transimpedance rows met at tt (100.32 and 1005.1 MOhm) and model_agreement met at three corners.
   * - 3
     - ss_cold_cnom, d = 0.5: with Cf = 2 units VO reaches VCM - 0.61 V at the end of T2, beyond the output range.
     - blocks gain at low duty
     - Cf = 3 units; the filter pole p = 0.1 keeps the rise time at three samples.
     - step prints vo_min_v and vo_max_v at every corner; gain100 at ss_cold_cnom met.
   * - 4
     - Offset: random 57 pA plus 40 pA systematic would miss 100 pA for about 30% of seed sets.
     - blocks offset_100m
     - Input pairs 400 um2 a side and mirrors 800 um2 a side in both amplifiers; the switch charge on the filter's summing node is cancelled by a shorted gate.
     - offset, 30 samples at three corners (met, -36.1 to +43.9 pA); the systematic part without mismatch is +2.7 pA at tt on the extracted core (``signoff sim signoff/picoamp.toml offset --corner tt --samples 0`` at commit 50d6234); see row 12.
   * - 5
     - ff_hot with low MIM capacitance reads near 119 MOhm, at the edge of a 120 MOhm bound.
     - blocked a row of the plan
     - function_all bounds are 70 to 130 MOhm and 700 to 1300 MOhm; gain rows use nominal capacitors.
     - function at five corners (met).
   * - 6
     - The specification's x read with C1 outside C2 gives 80 MOhm, 20% low.
     - blocks the model row
     - C1 counts in the specification's C2, with the strays at b.
     - tests/test_model.py holds the model's equation at the paper's design point (100.24 MOhm) and at the project's (106.0 MOhm on 100 MOhm, against 96.0 MOhm for the literal reading, held to 1%). model_agreement (the model against the whole circuit at 3 nA on 100 MOhm): 0.30, 0.29 and 2.92 mV at tt, ss_cold and ff_hot against 6 mV (met; `make model-params` at commit e45248b, core extracted, other blocks schematic).
   * - 7
     - The wake row's 1% band is 3 mV at 0.3 V, but the ripple budget allowed 7 mV.
     - blocks wake
     - Ripple budget 3 mV; 0.90 to 1.02 mV reached.
     - wake at three corners (met).
   * - 8
     - CI needs at most 3 CPU seconds a clock cycle for about 210 runs.
     - costs CI time
     - Seconds per cycle measured and recorded in the README; planted faults aim at short benches.
     - Recorded in README.md: the whole of CI took 17.6 minutes on 8 cores (124 CPU minutes) in the run of commit 50d6234, and 36.3 and 40.8 minutes in two earlier runs of nearly the same design, so the machine's speed under load varies. The offset bench now runs 182 us in place of 230 us, and a run at tt takes 26.5 s alone with signoff's set-up (``signoff sim signoff/picoamp.toml offset --corner tt --samples 0``), about 1.5 s a cycle. The four planted faults aim at the step bench's ripple row, LVS, the model bench at tt and ctrl's Icarus bench.
   * - 9
     - CLK stopped for 1 ms at 3 nA: VO clips and READY stays high after the restart.
     - costs READY's meaning
     - A timer in clkgen, a 0.85 pF capacitor charged by a twelfth of a bias mirror unit and emptied after each CLK edge, raises LOST through a Schmitt trigger after about two periods. LOST holds the core and the filter as at wake-up, with the phases in T2 and the amplifiers running, and ctrl clears READY while it is high. The first edge after the stop clears LOST and the hold opens at the second rise after it.
     - clock_loss at tt, ss_cold and ff_hot, core extracted: LOST 17.6 to 27.2 us after the last edge, READY 0 V during the stop, OUT within 1% 90.14 to 90.18 us after the restart, READY 80.02 to 80.07 us after that (met). No trip at T1 duty 0.10 and 0.60 in benches/blocks/clkgen_timer_*.sp, where the timing capacitor reaches at most 59% of its trip level at ff_hot.
   * - 10
     - The reset kicks through the reference pin's 1 kOhm reach the amplifiers' inputs.
     - costs ripple and gain margin
     - The amplifiers take RC-filtered copies of the pin, one each (VCMF, VCMFB); C2 and Cs return to VSS so that T1 draws nothing through the pin.
     - Every bench drives VCM through 1 kOhm; step ripple and gain rows met.
   * - 11
     - The power-down current row leaves out the control logic: four analog cells at 190 nA would pass while the product with ctrl's 80 nA misses 200 nA.
     - would hide a miss of powerdown_current
     - The ipd deck is to include ctrl's synthesised transistor netlist on VDD with CLK running.
     - ipd includes ctrl's synthesised sky130_fd_sc_hd netlist as kit transistors (make ctrl-netlist), with a clock buffer and 22 fF of clock wire, CLK running and PD high, and integrates the supply's charge: 51.9 nA at ff_hot (``signoff sim signoff/picoamp.toml ipd --corner ff_hot``; met). About 47 nA of it is ctrl's flops clocked while held in reset.
   * - 12
     - c1a floats between S21 opening and S11 closing, and b and c1b between their switches. An unbalanced clock coupling onto c1a gives about 130 pA of input offset per fF (26 pA per fF onto b or c1b), which the schematic cannot show.
     - blocks offset_100m on the extracted core
     - Each clock pair runs side by side to S11, S21, S13, S24 and S22, and a VSS strap separates the switch row from the channel that carries c1a, c1b, b and IN.
     - The extraction gives every clock onto c1a below 0.11 fF, with each clock and its complement within 0.02 fF (doc/layout.md). offset at samples 0 on the extracted core: +3.7 pA at tt (schematic -0.1 pA); the other corners were not run without mismatch. Over 30 samples, mean plus and minus 3 sigma lie within -36.1 and +43.9 pA at three corners (met).
   * - 13
     - On 1 GOhm x C1 is 10 fF, so a capacitance from c1a to t3 adds 10% per fF and one from b to t3 or VO 2% per fF.
     - blocks gain_1g on the extracted core
     - C1 is the centre plus of the array, ringed by the eight C2 units, whose bottom plates are on VSS. C3 has four units (1% per fF from b to t3). t3 and r run under their own or grounded plates.
     - Extraction: C(c1a,t3) 0.00 fF, C(c1a,r) 0.07 fF, C(b,VO) 0.02 fF, C(b,t3) 5.0 fF of which about 4.3 fF is the four units' own edge. gain1g on the extracted core: +0.63 to +0.75% at tt, ss_cold_cnom and ff_hot_cnom (met).
   * - 14
     - During HOLD the main amplifier is a follower through two series gates of about 35 kOhm into 7.5 pF at IN: 14 to 19 degrees of phase margin at ss, and pm never analysed it.
     - breaks the 55 degree rule at every wake
     - Sixteen switch units' widths a side (about 4.4 kOhm in all at ss and 1.62 V as unit gates), drawn as eight 1 um nfet and seven 0.96 um pfet fingers a side; eight units gave 59 degrees at ss_cold. pm now analyses HOLD.
     - pm.hold_deg (row phase_margin_hold, five corners, voltage and current injection): 67.1 degrees at ss_cold_cnom to 77.8 at ff_hot_cnom (met; schematics with the drawn core's port loads, ``signoff sim signoff/picoamp.toml pm`` at commit fecfa3c). Voltage injection alone had read 84.1 degrees at ss_cold where the loop had 52.9, so the Miller network became 36 kOhm and 3.54 pF (doc/failures.md). A wake at ss_cold with PD released 10 ns before a CLK edge settles in 93.1 us (schematic, core extracted, ``signoff sim signoff/picoamp.toml wake --corner ss_cold --at release=11.99u`` at commit fecfa3c, measured from 9 us).
   * - 15
     - The start-up measurement judged the supply current against its own final value, so a bias that never starts passed with bias_us = 0.
     - bias_startup proved nothing
     - Both running currents must exceed 100 times the power-down current of the same record and agree within 20%, or the measurement fails.
     - tests/test_measure.py: a flat 4 nA record fails, and so does a record that starts after only one of the two events, in both orders.
   * - 16
     - Nothing retimed RANGE, so a RANGE edge in T1 stepped the range plates while C1 was on the input (at 3 nA VO jumped 0.72 V) and the 1 GOhm loop took about 44 cycles to 1%.
     - costs READY's margin, clips VO
     - A latch in the feedback network passes RANGE only in T2 (clocked inverters on P2 and P2B); the clocks sit in T2 during power-down. Its state node carries about 34 fF of gate capacitance behind a long-channel keeper, so that no time step of the simulator carries it across (doc/failures.md).
     - range bench (row range_settle, 400 us, the project's own): 397.6 us at tt and ss_cold, 407.5 us at ff_hot, missed and in signoff/pending; the 1 GOhm loop leaves 0.89 of its error each cycle (core extracted, commit 08c81ff).
   * - 17
     - The offset bench divided by the nameplate 100 MOhm, which reads 16% low where the MIM corner moves the transimpedance.
     - offset rows read low at the capacitor extremes
     - The bench measures its own transimpedance in the same run and sample (zero input to 112 us, then 3 nA, each level the limit of its window's settling cycles) and divides by it.
     - offset prints tz_mohm and input_pa at every corner and sample.
   * - 18
     - The noise estimate typed C1 and C2 + C3, which neither matched the units nor followed the capacitor corner.
     - the estimate drifts from the design
     - The bench measures the core's own capacitances at its corner (admittance at IN in each frozen phase and the divider ratio at b) and prints the C1 that it used.
     - noise prints c1_ff and c23_ff; C1 reads 149 fF at tt with its drawn strays, and the estimate 16.8 to 17.8 fA/rtHz (stretch, met).
   * - 19
     - offset_100m_stretch: 43 pA against 30 pA. The main amplifier and the buffer each gave about 8 pA sigma.
     - stretch row missed
     - x on 100 MOhm raised from 0.4 to 0.75 with C1 halved to five units, so the main amplifier's share falls to about 4 pA sigma (doc/capacitor_plan.md). The buffer's share is unchanged.
     - offset, 30 samples at three corners: -36.1 to +43.9 pA (sigma 10.8 to 12.8 pA), missed at all three corners; the stretch row gates nothing and stands in signoff/pending. The CI run of the design before clkgen's timer and ctrl's transistors were added gave -23.5 to +37.8 pA (sigma 9.2 to 9.7 pA). The cause of the rise was not isolated; added devices can also move a sample's random draws onto other devices. The sigma was 12 to 13 pA with the hold tie in sixteen unit gates a side; on the schematic at tt five samples give 6.2 pA with the wide-finger tie and 9.8 pA with unit gates (``signoff sim signoff/picoamp.toml offset --corner tt --samples 5 --schematic``). The cause in the tie was not isolated further.
   * - 20
     - A supply ramped from 0 in 10 us with PD low, CLK running and 3 nA in: nothing cleared ctrl, so its flops started unknown, and READY never rose within 400 us at four of the five corners, or could be high while the integrator sat at its rail.
     - READY wrong after power-up
     - BIASOK from the bias cell: a copy of the loop current against 0.46 of its nominal value and VDD against a VGS plus a VSG, through a 1 to 3 us delay. ctrl is cleared while PD is high or BIASOK is low, and clkgen holds HOLD while BIASOK is low.
     - powerup (20 us ramp, PD low, 3 nA into IN throughout): OUT settles 90.5 to 90.7 us after the ramp, READY rises 70.2 to 80.0 us later and OUT is within 0.16% of final whenever READY is high, at tt, ss_cold and ff_hot (met). bias_ok: BIASOK rises at 91 to 98% of the loop's final current in a 1 ms ramp and stays below 37 mV with the loop forced to zero current (met). ctrl_sim: power-up with PD low, outputs known (0 unknown, 0 failures). At the six crossings a 10 us ramp meets the same rows, but in a 1 ms ramp READY rises while VDD still rises and OUT dips by up to 14% at each T1 start (doc/crossings.md, signoff/pending).
   * - 21
     - model_offset divided the model's output offset by the nameplate 1 GOhm instead of the model's own transimpedance of the same sample and corner, so the figure moved with the MIM corner (-15% to +19%) and named ff_hot as the worst corner.
     - offset_1g_model read on the wrong divisor
     - Each sample runs the model twice more, at +0.3 and -0.3 nA on 1 GOhm, and divides its output offset by the transimpedance from those two levels (scripts/characterise.py offset). It prints tz1g_mohm beside input_pa.
     - tests/test_characterise.py: 5 mV over a known 850 MOhm must read 5.88 pA (the nameplate would give 5.00), a negative offset keeps its sign, and swapped or garbled levels fail. ``signoff sim signoff/picoamp.toml model_offset -j 4`` at commit 0f49da8: -13.3 to +21.8 pA over 30 samples at three corners, worst ss_cold (met), against -14.1 to +22.4 pA with worst ff_hot on the nameplate. The samples' own transimpedance is 857.8 to 861.1 MOhm at ss_cold, 1003.3 to 1007.7 at tt and 1180.6 to 1191.2 at ff_hot.
   * - 22
     - One missing CLK period (a T2 of 15 us) at 3 nA on 100 MOhm: VO clipped within about 11 us, before the clock-loss timer could trip, and OUT was 129 to 176 mV from final while READY stayed high.
     - READY high on a wrong OUT
     - The overrange cell compares VO at the end of each T2 with thresholds 0.19 V inside each rail. ctrl registers the result at the next CLK fall as OVR, holds READY low while OVR is high and counts again from OVR's fall.
     - clock_loss, one period missing at 3 nA: largest |OUT - final| while READY is high 0.10 to 0.20% of the signal (met); READY fell at the CLK fall 5 us after the gap's end, 5 us before OUT moved. overload (6 nA for 180 us, then 1 nA): 0.14 to 0.52% (met). ctrl_sim: over-range at 20 phases on both ranges and a missing period (0 failures).
   * - 23
     - A CLK gap long enough to trip the clock-loss timer: the reset moved OUT to VCM 0.2 to 0.5 us before READY fell.
     - a host sampling OUT on READY could read VCM as valid
     - The filter's tie of OUT to VCM is driven by NOR(HOLD inverted, READY delayed by about 15 ns through 332 kOhm and 45 fF), so OUT moves only once READY has fallen.
     - clock_loss: READY falls 0.014 to 0.029 us before OUT leaves its 1% band (met, row ready_lead_on_lost).
   * - 24
     - With the MIM low at 1.62 V, VO ends T2 near 0.25 V at 3 nA, so a threshold of 0.22 V with 30 mV of offset would trip at full scale.
     - OVR high and READY low at full scale at a required crossing
     - Thresholds 0.19 V inside each rail within 20 mV, from a poly ladder whose diode branches follow VDD a third as much as a plain string; long input pairs and a reference side of four units for matching.
     - overrange: 0.1887 to 0.1956 V from VSS and 0.1897 to 0.1944 V from VDD at three corners (met). At ss_cold_rclow VO ends T2 0.291 V from VSS at 3.00 nA, not 0.25 V, and OVR rises between 3.6 and 3.8 nA. With 30 mismatch samples OVR stays low at +-3.00 nA at ss_cold_rclow and ss_hot_rclow (VO 0.288 V or more from its rail), but +-3.5 nA leaves VO 0.205 to 0.208 V from its rail and OVR low, and the comparators' 3 sigma is 11 to 15 mV (doc/crossings.md, signoff/pending).
   * - 30
     - ctrl's flops, clocked while held in reset, drew 47 nA in power-down, and the second version adds more flops.
     - margin of power_down_current
     - ctrl's clock is gated by a latch that only opens while CLK is low, closed while PD is high or BIASOK is low.
     - ipd at ff_hot with ctrl's transistors: 13.0 nA against 51.9 nA before (met). ctrl's transistors alone draw 23.4 nA in power-down at ff_hot with the clock running (benches/blocks/ctrl_ready_ff.sp), against 61.0 nA in the same bench with the second version's flops and no gate.
   * - 32
     - pm froze T1 and switched RANGE for the second T1 analysis, but the range latch passes RANGE only in T2, and the operating point with T1 frozen puts the latch in its 1 GOhm state whatever RANGE is. Both T1 analyses ran on 1 GOhm (78.8 kHz at tt to five digits), and the 100 MOhm T1 loop, with x C1 ten times larger, was never measured.
     - phase_margin_t1 judged on one range only
     - The bench holds the latch's stored node through 1 kOhm from a bench source in each T1 analysis, at VDD for 100 MOhm and at VSS for 1 GOhm, and lets it go (1 TOhm) for T2, where the latch follows RANGE. It prints the latch output of every analysis and each range's crossover and phase, and leaves t1_deg unprinted, so that the row fails, when the latch is not in the state set.
     - ``signoff sim signoff/picoamp.toml pm --corner CORNER`` at commit 0f49da8, OTA and feedback network schematics with the drawn core's port loads: 100 MOhm crosses over at 145.7, 131.6 and 162.2 kHz with 83.6, 83.8 and 82.9 degrees at tt, ss_cold and ff_hot; 1 GOhm at 78.8, 70.7 and 88.3 kHz with 84.7, 85.1 and 84.4 degrees (met, so no design repair). The crossovers differ by 1.85, near the ratio of Cf + x C1 (1.97 at tt), not of x C1 alone, since Cf lies in parallel with the switched branch in T1. One-off runs at ss_cold_cnom and ff_hot_cnom give 83.0 and 83.8 degrees on 100 MOhm. A copy of the bench with the latch set to the 1 GOhm state for both analyses printed no t1_deg.

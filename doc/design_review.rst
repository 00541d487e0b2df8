Design review
=============

The plan was read for faults before design work began, and each fault that held is kept here with the test or run that shows its fix. Status is as of the last schematic run of ``signoff run signoff/picoamp.toml`` (see README.md). A second reading of the plan added the last row.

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
     - step.ripple_mv over whole cycles at full time resolution (0.4 to 0.5 mV, met at three corners); wake.settle_us (met).
   * - 2
     - The stray-insensitive filter does not invert, so +3 nA would read -100 MOhm. Inverting by the moved plate adds its parasitic to Cs.
     - blocks function and model rows
     - Cs's top plate moves onto the buffer's summing node in T2. C1 is sized to centre the product of the core's x C1 and the filter's gain of 1.008.
     - function.tz100_mohm positive (met, typical and all corners); gain rows met. The model row is not built yet.
   * - 3
     - ss_cold_cnom, d = 0.5: with Cf = 2 units VO reaches VCM - 0.61 V at the end of T2, beyond the output range.
     - blocks gain at low duty
     - Cf = 3 units; the filter pole p = 0.1 keeps the rise time at three samples.
     - step prints vo_min_v and vo_max_v at every corner; gain100 at ss_cold_cnom met.
   * - 4
     - Offset: random 57 pA plus 40 pA systematic would miss 100 pA for about 30% of seed sets.
     - blocks offset_100m
     - Input pairs 400 um2 a side and mirrors 800 um2 a side in both amplifiers; the switch charge on the filter's summing node is cancelled by a shorted gate.
     - offset, 30 samples at three corners; the systematic part without mismatch is below 1 pA at tt.
   * - 5
     - ff_hot with low MIM capacitance reads near 119 MOhm, at the edge of a 120 MOhm bound.
     - blocked a row of the plan
     - function_all bounds are 70 to 130 MOhm and 700 to 1300 MOhm; gain rows use nominal capacitors.
     - function at five corners (met).
   * - 6
     - The specification's x read with C1 outside C2 gives 80 MOhm, 20% low.
     - blocks the model row
     - C1 counts in the specification's C2, with the strays at b.
     - Not built yet: the model and its unit test are on the pending list.
   * - 7
     - The wake row's 1% band is 3 mV at 0.3 V, but the ripple budget allowed 7 mV.
     - blocks wake
     - Ripple budget 3 mV; 0.4 to 0.5 mV reached.
     - wake at three corners (met).
   * - 8
     - CI needs at most 3 CPU seconds a clock cycle for about 210 runs.
     - costs CI time
     - Seconds per cycle measured and recorded in the README; planted faults aim at short benches.
     - Recorded from the step bench at tt. Faults are not built yet.
   * - 9
     - CLK stopped for 1 ms at 3 nA: VO clips and READY stays high after the restart.
     - costs READY's meaning
     - A clock-loss timer in clkgen resets the integrator and clears READY.
     - Not built yet (pending): ctrl and the timer come with the logic.
   * - 10
     - The reset kicks through the reference pin's 1 kOhm reach the amplifiers' inputs.
     - costs ripple and gain margin
     - The amplifiers take RC-filtered copies of the pin, one each (VCMF, VCMFB); C2 and Cs return to VSS so that T1 draws nothing through the pin.
     - Every bench drives VCM through 1 kOhm; step ripple and gain rows met.
   * - 11
     - The power-down current row leaves out the control logic: four analog cells at 190 nA would pass while the product with ctrl's 80 nA misses 200 nA.
     - would hide a miss of powerdown_current
     - The ipd deck is to include ctrl's synthesised transistor netlist on VDD with CLK running.
     - Not built yet: ctrl is on the pending list with this rule. The analog cells draw 3 to 4 nA in ipd today.

# Design failures

Each entry is a failure met while the design was brought up, with its cause and the fix that is now in the design. Figures are from schematic runs of `signoff sim` at the corner named, unless an entry says that the core was extracted.

## Transimpedance 11% high with the first capacitor unit

The first cut read 112 MOhm at tt. The unit had been sized as 25 fF from (w + 0.3)², but the kit's MIM model adds 0.15 um to each side, so a 3.2 um unit is 22.4 fF and C1 was 231 fF. All units became 3.4 um (25.2 fF), and the ten C1 units of the first cut 3.45 um (25.9 fF), so that about 34 fF of stray capacitance at node b and the filter's gain of 1.008 left 99.8 MOhm (gain100 at tt, error -0.18%). The capacitor plan and C1's size have changed since (doc/capacitor_plan.md and the last entry below).

## Filter offset of 54 pA from switch charge on the summing node

With no input the output sat 5.4 mV above VCM at tt. At the end of each T2, the switches S32 and S35 release their channel charge onto the buffer's summing node g, which holds it on Ch alone in T1, so OUT carried the step. A shorted transmission gate on g, driven by the opposite phase, takes the charge back. The systematic offset is now below 1 pA at tt.

## Output ripple of 13 mV from a shared reference

At the start of each T1, the main amplifier's input pair couples the input dip into VCMF, and the buffer, whose T1 noise gain is about 20 because Ch is small against its input capacitance, put the disturbance on OUT. C2 and Cs also drew their T1 charge through the reference pin's 1 kOhm. C2 and Cs now return to VSS, and the buffer has its own RC filter from the reference pin (VCMFB). Ripple at tt is now 0.4 mV.

## Wake-up took 290 us

At PD release the main amplifier's input pair, starting from zero current, kicked VCMF and IN by about 40 mV. IN then had to be recovered through C1 at one charge packet per cycle, with VO at its rail. A first fix that kept IN and VO tied to VCM during start-up failed too: the live amplifier fought the tie and pulled the reference pin 15 mV through its 1 kOhm. The amplifiers are now held as followers (VO joined to IN through a T-switch, Cf empty) until the second CLK rising edge after PD release, which gives them at least one whole period to start. clkgen has a second release stage and a HOLD output for this. Wake settling is now 83 to 93 us over the three corners.

## Bias start-up device in a bad model bin

A 0.42/20 pfet in the bias start-up falls in a model bin whose pclm is negative at ss. ngspice reports it as fatal in some runs and continues in others. It is now four 0.42/10 devices in series.

## Release latch changed state at a clock edge at ss_cold

With the default trtol of 7, the second release latch in clkgen jumped to its other state at the CLK rising edge in the wake bench at ss_cold, raising HOLD for a few nanoseconds and disturbing OUT by 60 mV. Nothing drives the latch at that moment, and the jump goes away with a 20 ns step limit or with trtol = 1, so it is a step-size artefact of the simulator. The configuration then set trtol = 1 for every run, at about twice the run time (trtol = 2 since, below).

## Power-down leakage of 32 nA per micron in short pfets

At ff and 70 C a pfet_01v8 at L = 0.15 leaks about 32 nA/um with full VDD across it, but below 1 pA with half a volt across it. Every pfet that can see the whole supply when off (inverters, clock logic) is at L = 0.25 or longer. Transmission gates in the signal path keep L = 0.15 because they only see mid-supply voltages.

## Follower loop unstable during the wake-up hold

During HOLD the main amplifier drives IN through the two series gates of the tie, about 35 kOhm each at ss and 1.62 V, into some 7.5 pF at IN. The pole of that network sat inside the follower's crossover near 2 MHz, so the loop had 14 to 19 degrees of phase margin at ss, and no bench analysed it. The pm bench now freezes the HOLD network as a fourth analysis (hold_deg). Eight gates a side gave 58.7 degrees at ss_cold and sixteen give 77.8 degrees (schematic, `signoff sim signoff/picoamp.toml pm --corner ss_cold`). Sixteen gates a side were first drawn as one 16-finger device of each kind; the same widths are now eight 1 um nfet fingers and seven 0.96 um pfet fingers a side, which halves the devices that every run evaluates (84.1 degrees at ss_cold on the schematic, `signoff sim signoff/picoamp.toml pm --corner ss_cold`).

## Step bench began from an arbitrary operating point

At the crossing of the fast process with 1.62 V and 70 C the step bench found no 10% crossing after the step. The bench started with PD low, and the DC operating point of a loop whose only feedback is switched is undetermined, so VO started at the upper rail, missed the hold sequence and took about 80 us to recover through C1. OUT was still moving when the step arrived at 103.3 us. The benches that started with PD low (step, offset, gain100 and gain1g) now hold PD high until 1 us, so that every run wakes through the hold sequence. A host that powers the channel up with PD low will see the same recovery of up to about 100 us.

## Transimpedance 4% low on the extracted core

With C1's unit at 3.535 um the schematic read 100.0 MOhm at tt and the extracted core 96.0 MOhm (gain100 -3.97%, gain1g -3.84%). The drawing adds 7.9 fF from c1a to c1b, which is C1 itself, and about 1.3 fF from b to each array unit's own bottom plate, which adds to C3 and the range group alike. C1's unit is now 3.44 um. Because the edge capacitance grows with each group's unit count, the ratio of the two ranges stayed near 10 and one size re-centres both.

## RANGE latch jumped state in simulation at ff, 1.62 V and 70 C

At the crossing of the fast process with 1.62 V and 70 C, with the core extracted, the step bench missed its rise time (70.0 us) and ripple (12.5 mV). At the start of one T1 the latch's stored node fell from 1.62 V to 0.09 V within a single 2.9 ns time step while none of its inputs moved, which switched the range units into C2 for that T1. With reltol = 1e-4 or Gear integration the latch held and the bench met both rows (rise 30.1 us, ripple 1.07 mV), so it was a time-step artefact of a bistable node, as with the release latch above. The stored node had a few femtofarads and a keeper of minimum length, which could swing it across in well under a nanosecond, so a Newton step at a busy clock edge could land on either state. The keeper's data devices are now an l=15 nfet and an l=8 pfet (0.8 to 5.5 uA over the corners), and range_n carries about 34 fF of gate capacitance in either state (a two-finger 2/2 nfet to VSS and pfet to VDD), so the keeper needs 5 ns or more to swing it half the supply. The same bench meets both rows at that corner (rise 30.08 us, ripple 1.20 mV, `signoff sim benches/crossings.toml step --corner ff_lowv_hot`, extracted core).

## Release latches in clkgen glitched HOLD at a coarser time step

The hold tie and KLU cut the run time by about a quarter. A 500 ns step ceiling in place of 100 ns, with KLU, then made the step bench at tt (extracted core) wake a second time at 182 us: at the start of a T1 both release masters in clkgen and both slaves took their other states in one 1.2 ns step, so HOLD rose and OUT fell back to VCM (ripple 272 mV). With trtol = 2 and a 200 ns ceiling, the first full CI run passed every row but range_settle at ff_hot: HOLD rose for 2 to 4 ns at the CLK edges at 62 and 322 us, the tie joined VO to IN, and the main amplifier went to its rail, so OUT never settled. The four release latches kept their state through keepers of 0.5 um length on a few femtofarads, as the RANGE latch did before its mend. Each of their four state nodes now carries 45 fF (two MIM units) and their keepers are an l=15 nfet and an l=8 pfet, so a keeper needs 7 ns or more to swing its node half the supply. The same range run at ff_hot then settled (`signoff sim signoff/picoamp.toml range --corner ff_hot`).

The runs use a 200 ns ceiling and trtol = 2, which take 20% fewer Newton iterations than 100 ns and trtol = 1 in the step bench at tt. Against trtol = 1 and 100 ns they read gain100 at tt 0.003% lower, the step bench's rise time within 0.01 us and its ripple within 0.03 mV at tt and ss_cold, wake_settle at ss_cold within 0.01 us, and the offset of the first two mismatch samples at tt 0.2 and 0.6 pA lower (`signoff sim` of a copy of signoff/picoamp.toml with the other options, before the release latches were changed). trtol = 3 was rejected: it moved gain100 at tt from +0.57% to +0.15% and the same two offsets by 22 pA.

## Co-simulated READY ended the clock-loss run in a time reversal

The first run of the clock-loss bench (`signoff sim signoff/picoamp.toml clock_loss --corner tt`, core extracted) ended with an error from the Icarus shim of d_cosim (time reversal of 0.53 ns) at the moment LOST rose, 20 us after the clock stopped. ctrl clears READY as soon as LOST rises, so d_cosim had an output to deliver within the same step. With its default delay of 1 ns it had to cut back the analog step, which had run more than 1 ns past the flag, and the solver's next accepted time point then lay before the time that Icarus had already reached. The waveforms of that run were sound (recovery 90.1 us), but signoff voids a run with an ngspice error. d_cosim now schedules ctrl's output 200 ns after the input that moves it, as long as the decks' step ceiling, so that it never cuts back a step. READY rises 0.2 us later in every bench (wake ready_us 163.2 us at tt, ss_cold and ff_hot, `signoff sim signoff/picoamp.toml wake`, core extracted), and the clock-loss bench runs without the error at the same three corners. The changed step sequence also moves wake settle_us at tt from 83.1 to 88.0 us, since OUT's held level from 92 to 97 us lies within 0.04 mV of the 1% band's edge and the final value moved by 0.05 mV. The waveforms of the two runs agree within 0.07 mV.

## Model characterisation read Cf 50% high from VO's T2 slope

The first cut of the model bench (scripts/characterise.py, `signoff sim signoff/picoamp.toml model --corner tt`) took Cf from VO's ramp in T2, and read 124 fF against 83 fF drawn. In T2 the loop's only feedback is Cf against about 6 pF at IN, so IN moves by 0.3 to 0.8 mV while the loop settles, and part of the current waits on IN. Cf is now taken from the sampled loop pole, Cf = z x C1/(1 - z), which reads 83.4 fF at tt against 83.0 fF in the extraction.

## Model agreement missed at ff_hot through a filter sample taken after the RANGE edge

`make model-params` first gave agree_mv = 6.9 mV at ff_hot against the 6 mV limit (tt 0.8 mV). The filter's gain was extrapolated from the last three 100 MOhm samples of OUT, and the last of them is read in the T1 after the bench's RANGE edge, which disturbs it (the step ratio of the last sample was 0.61 against 0.46 for the others). Leaving that sample out gives a filter gain of -1.023 in place of -1.050 at ff_hot, and agreement of 0.48, 0.35 and 2.53 mV at tt, ss_cold and ff_hot.

## Offset bench shortened: plain means first, then limits of the settling cycles

Starting the offset bench's zero-input window six cycles after the hold opens (72 to 102 us, a 192 us run) in place of ten (110 to 140 us, 230 us) moved the input offset at tt with no mismatch from +3.71 to -2.45 pA (`signoff sim signoff/picoamp.toml offset --corner tt --samples 0`). The cause was first put on the filtered reference copies. A later run of the same deck at tt that wrote every cycle's mean (commit 758e1f5) shows otherwise: VCMF and VCMFB stay within 1 uV of VCM from 20 us on, while OUT - VCM rises from -35 mV in the cycle at 20 us to -1.09, -0.36, -0.02, +0.14, +0.21, +0.24, +0.25 and +0.26 mV in the cycles from 70 to 140 us, closing on its final value by 0.45 a cycle, the loop's own pole. OUT leaves the hold about 35 mV from its final value, so ten cycles are needed before a plain mean reads the offset within 0.3 pA.

The bench now runs 182 us and takes each level as the least-squares limit of its window's cycle means, with the settling ratio fitted to the five cycles after the 3 nA step (scripts/measure.py `offset`). A first cut with the zero window at 52 to 102 us failed one of eight samples at ss_cold on its own check of first-order settling, since that sample's first cycle in the window still fell faster than the loop's pole. The zero window is now 62 to 112 us and the signal window 132 to 182 us. On the same 16 samples at tt and ss_cold, the fitted offsets lie within -0.25 and +0.58 pA of the 230 us bench's plain means and the transimpedance reads 0.4% higher, by the step's tail that the plain mean left out (`signoff sim signoff/picoamp.toml offset --corner ss_cold,tt --samples 8`, against the CI run of commit 1bec46f). A run at tt held at zero input to 302 us settled at 1.528 mV, which the fit to 52 to 102 us read as 1.536 mV and the old window as 1.474 mV. Each run is a fifth shorter (182 in place of 230 us), about a tenth of the simulation time in CI.

## Negative filter pole in four mismatch samples of the model's offset bench

The second full CI run ended in an error of offset_1g_model: four of its 90 samples wrote a filter pole below zero, which the model refuses. The characterisation took the limit of the ideal-phase bench's cycle samples by Aitken's formula on three samples, which divides by the second difference; where the samples had all but settled, that difference was a few microvolts and mismatch tipped the result. scripts/characterise.py now fits the limit by least squares over five or more cycles with the loop pole as the known ratio (`settled_limit` in scripts/measure.py, which the offset bench also uses). Read again from the 90 saved sample logs, every pole lies between 0.098 and 0.107 and every filter gain between -1.019 and -1.013, and the model rows moved by under 0.2% (`make model-params`: agree_mv 0.30, 0.29 and 2.92 mV at tt, ss_cold and ff_hot).

## Clock-loss timer's comparator moved the start-up current at ss_cold

The first full CI run after the clock-loss timer was added failed the bias start-up row at ss_cold. The start-up bench runs with the clock stopped, so the timer's capacitor ramps on its 45 nA and trips at about 26 us at ss_cold. The comparator's devices were l=1 and its feedback l=2, and its crowbar current while the slow ramp crossed the threshold moved the supply current late enough to read as start-up current. The comparator's input devices are now l=8 and its feedback devices l=15, so its crowbar stays near 0.2 uA while the timer ramps. The start-up row is read through a 1 us running mean of the supply current, an ammeter of that bandwidth (scripts/measure.py `startup --average`), so that the nanosecond edges of the digital cells do not read as start-up current. The amplitude of the first run's excursion is not recorded here; that run's folder is gone.

## Phase-margin bench measured T1 on one range only

The pm bench froze T1 and then changed RANGE for its second T1 analysis. The range latch passes RANGE only in T2, and the operating point with T1 frozen settles the bistable latch in its 1 GOhm state whatever RANGE is, so both T1 analyses gave a 78.8 kHz crossover at tt, equal to five digits, and the 100 MOhm loop was never measured. .nodeset and .ic on the latch's nodes did not hold it. The bench now holds the latch's stored node through 1 kOhm from a bench source in each T1 analysis and lets it go for T2, prints the latch output of every analysis, and leaves t1_deg unprinted when the latch is in the wrong state. The 100 MOhm loop crosses over at 145.7 kHz with 83.6 degrees at tt (schematic OTA and feedback network with the drawn core's port loads).

## Model characterisation read the over-range thresholds from a 2 ns pulse

The first characterisation of the over-range cell (benches/model/overrange.sp, VO swept past each threshold at 2 mV a cycle) read the low threshold as 0.259 V and the high one as 0.435 V at tt, against 0.195 and 0.194 V from the block bench. OVER pulses to between 1.2 and 1.8 V for about 2 ns just after some decisions that do not change it, while the strongarm latch's two outputs both pass the result latch's inverters before the latch regenerates, and the bench took the first rise through VDD/2 as the trip. ctrl reads OVER at the CLK fall, 5 us after the decision, so the pulse never reaches OVR. The characterisation bench now reads OVER through a 1 us RC filter and reads 0.1949 and 0.1949 V at tt, within 0.6 mV of the block bench. The pulse is still in the cell.

## Model's offset bench failed on over-range comparators that chatter near a threshold

The first CI run with the over-range cell (commit aafc209) failed offset_1g_model: in 11 of the 30 ff_hot mismatch samples the characterisation read the high threshold as 0.405 V. Near a threshold, with VO stepping 2 mV a cycle, OVER trips, clears and trips again on successive decisions, and the bench took OVER's second rise as the high threshold's trip. The bench now takes the first rise after 1085 us, once OVER has cleared with VO back in range, and reads 0.183 to 0.207 V over the same 30 samples. The offset command no longer runs the clock-loss, bias and over-range benches for each sample, since a steady-state offset depends on none of their parameters: it takes them from model/params/tt.params, which cut model_offset from 43 CPU minutes in the CI run of commit aafc209 to 11.6 in that of commit b732959.

## Power-up bench fed IN the reference's ramp through the detector's capacitances

The first powerup deck drove the detector with the plain 2400 V/s ramp of the other benches. While the supply ramps, VCM and IN ramp with it, so the 1.25 pF detector and the 5 pF at IN drew a displacement current from IN. In a 1 ms ramp that made the input about -2.6 nA until the ramp's end and a 3 nA step there, which the bench then read as READY rising 10 to 320 us before OUT had settled at the six crossings. The deck now adds five times the reference's source to the detector's far plate, which cancels both displacement currents while IN follows the reference, and the bench prints OUT's largest error against the reference's source while READY is high. With the 20 us ramp of CI, OUT's settling after the ramp moved from 80.6 to 90.5 us at tt, since the circuit now wakes with 3 nA at IN (`signoff sim signoff/picoamp.toml powerup --corner tt`, at commits f75ee71 and 21bb3fc).

## Hold-loop phase margin read from a voltage injection alone

The pm bench read each loop gain from a series voltage injection at the amplifier's output. That reading holds only where the load's impedance is far above the amplifier's output impedance. In the wake-up hold VO sees the detector's 6.25 pF at IN through the tie, and ob sees g through xsho and xshg, so at ss_cold the bench read 84.1 degrees where the loop had 52.9. With a current injection added and the loop gain taken as (Tv Ti - 1)/(Tv + Ti + 2), the main amplifier had 47.1 to 62.2 degrees in the hold and the buffer 52.6 to 82.9 over the five corners, worst at ss_cold_cnom (`signoff sim signoff/picoamp.toml pm` at commit cff62d1, schematics). The bench had also held the filter's HOLD low and run at three corners only.

The tie's resistance and IN's capacitance make a pole near 5 MHz at ss (by hand, about 4.4 kOhm and 7.5 pF), close to the follower's 2.7 to 3.0 MHz crossover. Trials on the schematics at ss_cold_cnom, each a one-off edit of commit cff62d1 run with its pm bench: a tie of twice the width raised the crossover with the pole and gave 54.0 degrees, left the buffer at 52.6 and would add to the tie's leakage into IN; the Miller resistor at 45 and 50 um instead of 30 um gave 56.2 and 57.3 degrees; nine capacitor units at 30 um gave 55.3 degrees.

A first repair, a 40 um resistor with nine units (commit b2ecae5), met every pm row at the five corners but left 55.8 degrees in the hold at the ss_cold_rclow crossing, and the OTA block's follower with 2.5 pF right at its output (ota_follower, benches/blocks/ota_ac.sp) fell from 71.7 to 50.0 degrees at ff_highv_cold, since the lower zero lifted its crossover to 13.5 MHz. The OTA now has a 35 um resistor (36 kOhm) and twelve units (3.54 pF) in a 3 x 4 grid. The pm bench gives 67.1 to 77.8 degrees for the main amplifier in the hold and 71.8 to 88.1 for the buffer over the five corners (schematics), ota_follower keeps 67.0 degrees at ff_highv_cold, and T1 crosses over at 89.1 kHz instead of 146.2 kHz on 100 MOhm at tt, with the transimpedance unchanged within 0.01% at tt. The closed loop from VCMF to IN in the hold, with the core extracted, peaked by 2.23 dB at ss_cold_cnom before the repair and by 0.47 dB with the first one, and with the present one it rises nowhere above its low-frequency level at the five corners (a one-off deck, not committed).

## Block bring-up

These were met in the block testbenches under benches/blocks before the blocks were joined.

| block | failure | cause | fix |
|---|---|---|---|
| ota | 75.7 dB gain at ss | a narrow PMOS mirror with high source-gate voltage left the input pair 0.13 V of drain-source voltage | mirror widened to W/L 32 a side (800 um2) |
| ota | 19 degrees of phase margin | the large mirror's pole-zero pair near 1 MHz and an output pole at 7 MHz | current split 8 uA tail and 14 uA second stage, L = 0.5 output device, 2.07 pF Miller capacitor with 31 kOhm in series (3.54 pF and 36 kOhm since the hold-loop repair above) |
| ota | 0.3 to 0.8 mV systematic offset | the second-stage pfet needed a lower source-gate voltage than the mirror | output device sized to W = 20, L = 0.5 |
| ota | phase margin read 8 to 10 degrees high | the open-loop measurement left out the INN gate load of a real follower | loop gain by Tian's method in ota_ac.sp |
| bias | false settling of 9 us after PD release | trapezoidal integration left a false current in the ammeters after the fast start-up edge | the bias benches use method=gear, which gives 0.25 us |
| bias | 0.31 V drain-source voltage on the K device at ss_cold | PMOS mirror units of W=2 L=4 needed 1.25 V source-gate | units of W=4 L=2 need 1.13 V |
| clkgen | 317 nA in power-down at ff_hot | short-channel pfet leakage (see above) | every pfet at L = 0.25 or longer |
| clkgen | 9.3 nA of Schmitt switching current in power-down | strong hysteresis devices fought the input stack | feedback devices weakened to 0.42/2 (3.6 nA, 0.32 V hysteresis) |
| clkgen | rise 1.4 ns and skew 0.72 ns read at ss | default trtol with a 1 ns step | trtol = 1, which agrees with a 0.05 ns step limit |

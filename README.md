# skarn-picoamp

skarn-picoamp is a switched-capacitor DC current amplifier (electrometer) for the ion-current channel of a mass-spectrometer readout chip, in SKY130. It converts a current into IN to a voltage at OUT with a transimpedance of 100 MOhm (RANGE = 0) or 1 GOhm (RANGE = 1) at a 100 kHz clock, and it is power-gated between scans by PD. READY tells the host when OUT may be read, and OVR flags a current beyond the range's linear swing.

## First commands

On a machine with the tools listed under Use (signoff, ngspice, Icarus Verilog, Magic, netgen, Yosys, OpenROAD and the sky130A PDK), from the repository's root:

| command | what it does | run time |
|---|---|---|
| `python3 -m pip install -r requirements.txt && make demo` | installs the Python packages that the scripts import (numpy, pytest, klayout, matplotlib), draws the core, runs a +-3 nA square wave of 0.5 ms period on 100 MOhm at tt with the drawn core extracted, prints the transimpedance and its error, and plots OUT in build/demo/square_wave.png | 3.8 minutes, in a fresh clone of commit 0f49da8 with an empty HOME and a new Python environment without those packages |
| `bash .ci/run` | installs what CI uses and runs `make test`: the measurement tests, then `signoff run` whole on signoff/core.toml and signoff/picoamp.toml, which end SIGNOFF PASS and SIGNOFF OPEN (range_settle is missed and stands in signoff/pending) | 26.9 to 32.1 minutes on 8 cores in the last three recorded CI runs (Results) |

A two-stage Miller OTA holds IN at a virtual ground. Its feedback is an integrating capacitor Cf in parallel with a switched capacitor C1, which is charged in T1 from the tap of a C2/C3 divider on the OTA output and emptied in T2, so that the feedback resistance is R = 1/(x C1 fs) with x = (K C3 + C2 + C3)/(K (C1 + C2 + C3)). The technique and its equations are those of H. Higa, R. Onaga and N. Nakamura, "A Very Low Level dc Current Amplifier Using SC Circuit: Effects of Parasitic Capacitances and Duty Ratio on Its Output", Open Journal of Applied Sciences 4 (2014), Section 2.2. RANGE moves 36 of the 48 divider units between the C3 and C2 groups (x = 0.75 or 0.075, doc/capacitor_plan.md). A latch passes RANGE to the divider only in T2. A damped SC integrator samples the OTA output at the end of each T1 (Section 2.3 of the same paper), inverts it once more and drives OUT in T1, so that V(OUT) - V(VCM) = +R I(IN).

```
                  +------------------ Cf (3 units) ------------------+
                  |                                                  |
  detector --> IN +--(-)\                                            |
                  |       ota >--------------------------+--- VO --> scf --> OUT
          VCMF -------(+)/                               |     (Cs 18, Cd 18, Ch 2 units,
                  |                                     S12 T1      buffer ota, sout T1,
                  +-- S11 --+-- C1 (5) ---+-- S13 --b----+ C3 group  hold 10 units)
                     T1     |             |    T1   |  (4 + 36 range units)
                           S21           S24        C2 group (8 units) to VSS
                           T2            T2         S22 b to VCM in T2
                           VCM           VCM

  CLK, PD, BIASOK --> clkgen --> P1, P1B, P2, P2B, HOLD, LOST --> ctrl --> READY, OVR
  bias --> IBM, IBB, VCMF, VCMFB, ITIM (clkgen's timer current), BIASOK
  VO, P2 --> overrange (comparators at the end of T2) --> OVER --> ctrl
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | analog in | detector current, held at the virtual ground |
| OUT | analog out | VCM + R I(IN), driven in T1 and held in T2, load 2 pF |
| VCM | analog in | reference, VDD/2 from the host's buffer |
| CLK | digital in | 100 kHz, high time is T1 |
| RANGE | digital in | 0 = 100 MOhm, 1 = 1 GOhm |
| PD | digital in | 1 = powered down: bias and amplifiers off, clocks held in T2, IN tied to VCM |
| READY | digital out | 1 = OUT has settled, 15 CLK cycles after the hold opens on 100 MOhm and 61 on 1 GOhm, and as many after a RANGE change, a clock restart or OVR's fall (doc/datasheet.md, Integration); 0 in power-down, while BIASOK is low, while the clock is lost and while OVR is high |
| OVR | digital out | 1 while the last comparison, at the end of a T2, found VO within 0.19 V of a rail; 0 in power-down |

After PD falls, the bias starts and raises BIASOK once its loop conducts. The amplifiers start at once but are held as followers, with Cf and the filter empty, until the second CLK rising edge after BIASOK's rise. The first T1 starts at that edge. ctrl is cleared while PD is high or BIASOK is low, so after a supply ramp with PD low READY rises only once OUT has settled, as after a PD release.

Two clocked comparators in the overrange cell compare VO at the end of each T2 with thresholds 0.19 V inside each rail. ctrl registers the result at the next CLK fall and drives OVR, READY is low while OVR is high, and the count starts again when OVR falls.

A timer in clkgen detects a lost clock. A 0.85 pF capacitor is charged by a twelfth of a bias mirror unit (about 45 nA) and emptied for about 30 ns after every edge of CLK, and a Schmitt trigger raises LOST when it reaches about 1 V, 17.6 to 27.3 us after the last edge over the three corners (clkgen and bias schematics, benches/blocks/clkgen_timer_tt.sp, _ss_cold.sp and _ff_hot.sp, and 17.6 to 27.2 us in the whole circuit's clock_loss bench). While LOST is high, the core and the filter are held as after PD release, with the phases in T2 and the bias and amplifiers running, and ctrl holds READY low. The first CLK edge after the stop clears LOST, and the hold opens at the second CLK rising edge after that edge, as after PD. In power-down the timer is held empty and draws no current.

## Results

doc/datasheet.md is the reference manual, with the transfer, the sequencing, the model's characterisation and sweeps, the plots and the conditions left untested. Its table of characteristics is repeated here.

Every figure in this table comes from `signoff run signoff/picoamp.toml`, run by `bash .ci/run` in a fresh clone of commit fecfa3c with an empty HOME, unless its row says otherwise. In that run the core is the drawn layout, extracted by Magic with its capacitances, and bias, scf, clkgen and overrange are schematics with junction areas and estimated wire loads. signoff labels such mixed runs "on the schematic". The model rows come from the real-number model, whose parameters that run characterised from the same transistors. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high), ff_hot (1.98 V, 70 C, resistors and capacitors low), and the two extremes with nominal capacitors (_cnom).

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| gain error, 100 MOhm, +-3 nA square wave of 0.5 ms | within +-3% | +0.49 to +0.55% | ff_hot_cnom | transistors, core extracted |
| gain error, 1 GOhm, +-0.3 nA square wave of 2 ms | within +-6% | +0.70 to +0.80% | ff_hot_cnom | transistors, core extracted |
| transimpedance, 100 MOhm, after wake, 3 nA | 90 to 110 MOhm at tt | 100.60 MOhm | tt | transistors, core extracted |
| transimpedance, 1 GOhm, after a RANGE change, 0.3 nA | 900 to 1100 MOhm at tt | 1022.7 MOhm | tt | transistors, core extracted |
| absolute transimpedance, 100 MOhm, capacitor corners | 70 to 130 MOhm | 85.9 to 118.9 MOhm | ff_hot | transistors, core extracted, five corners |
| absolute transimpedance, 1 GOhm, capacitor corners | 700 to 1300 MOhm | 877 to 1203 MOhm | ff_hot | transistors, core extracted, five corners |
| rise time 10 to 90%, 0 to 3 nA step, resolved to the 10 us clock period because OUT changes once a cycle | at most 40 us | 29.88 to 30.04 us | tt | transistors, core extracted |
| ripple at OUT, peak to peak, 3 nA | at most 10 mV | 0.54 to 0.86 mV | tt | transistors, core extracted |
| active supply current, 3 nA | at most 150 uA | 59.7 uA (0.11 mW) | tt | transistors, core extracted |
| power-down current, CLK running, ctrl's transistors included | at most 200 nA | 13.0 nA | ff_hot | transistors, core extracted, ctrl synthesised |
| phase margin, main OTA, T1 network, 100 MOhm | at least 55 deg | 85.9 to 86.6 deg | ff_hot | schematics with the drawn core's port loads, voltage and current injection, five corners |
| phase margin, main OTA, T1 network, 1 GOhm | at least 55 deg | 85.9 to 86.6 deg | ff_hot | as above |
| phase margin, main OTA, T2 network | at least 55 deg | 85.7 to 86.3 deg | ff_hot | as above |
| phase margin, main OTA, wake-up hold | at least 55 deg | 67.1 to 77.8 deg | ss_cold_cnom | as above |
| phase margin, buffer OTA, worst of T1, T2 and the wake-up hold | at least 55 deg | 71.8 to 88.1 deg | ss_cold_cnom (hold) | as above |
| bias start-up after PD release and after a supply ramp | at most 20 us | 1.09 to 1.90 us | ss_cold | transistors, core extracted |
| wake settling to 1%, 3 nA, 100 MOhm | at most 150 us | 83.08 to 93.09 us | ss_cold | transistors, core extracted |
| settling to 1% on 1 GOhm after a RANGE edge in mid-T1, 0.3 nA (project row) | at most 400 us | fails at ff_hot: 397.6 us at tt and ss_cold, 407.5 us at ff_hot (signoff/pending) | ff_hot | transistors, core extracted, `signoff sim signoff/picoamp.toml range` at each corner at commit 08c81ff |
| input offset, 100 MOhm, mean +- 3 sigma of 30 samples | within +-100 pA | -30.5 to +37.6 pA | ss_cold | transistors, core extracted, mismatch |
| input offset, 100 MOhm, stretch | within +-30 pA | missed at all three corners, worst +37.6 pA | ss_cold | transistors, core extracted, mismatch |
| offset on 1 GOhm, mean +- 3 sigma of 30 samples | within +-100 pA | -12.2 to +24.9 pA | ss_cold | model, each sample's parameters from its block benches, divided by the sample's own 1 GOhm transimpedance from the model |
| input noise at 10 Hz, 1 GOhm (stretch) | at most 30 fA/rtHz | 16.8 to 17.8 fA/rtHz | ss_cold | estimate from .noise with the sampled kT/C of C1 |
| model against transistors, OUT at 3 nA DC on 100 MOhm | at most 6 mV | 0.53 to 2.08 mV | ff_hot | model and transistors at the same corner |
| model transimpedance, 100 MOhm (project row) | 90 to 110 MOhm at tt | 100.53 MOhm | tt | model |
| model transimpedance, 1 GOhm (project row) | 900 to 1100 MOhm at tt | 1007.1 MOhm | tt | model |
| READY after PD release, less the 1% settling time (project row) | at least 0 | 80.11 to 80.13 us | ss_cold | transistors, ctrl's RTL co-simulated |
| clock-loss trip, last CLK edge to LOST (project row) | 9 to 30 us | 17.6 to 27.2 us | ss_cold | transistors, core extracted |
| recovery to 1% after a 1 ms clock stop, 3 nA (project row) | at most 150 us | 90.08 to 90.09 us | ss_cold | transistors, core extracted |
| READY while the clock is lost (project row) | within 0.1 V of VSS | 0 V | all three | transistors, ctrl's RTL co-simulated |
| READY after the restart, less the 1% recovery (project row) | at least 0 | 80.11 to 80.13 us | ss_cold | transistors, ctrl's RTL co-simulated |
| READY after a 20 us supply ramp with PD low, less the 1% settling time (project row) | at least 0 | 80.11 to 80.13 us | ss_cold | transistors, ctrl's RTL co-simulated |
| settling to 1% after a 20 us supply ramp with PD low, 3 nA (project row) | at most 150 us | 80.58 to 90.59 us | ss_cold | transistors, core extracted |
| largest OUT error while READY is high after a 20 us supply ramp with PD low, 3 nA (project row) | at most 1% | 0.07 to 0.14% | tt | transistors, ctrl's RTL co-simulated |
| largest OUT error while READY is high after 180 us at 6 nA, then 1 nA (project row) | at most 1% | 0.12 to 0.44% | tt | transistors, ctrl's RTL co-simulated |
| largest OUT error while READY is high after one missing CLK period at 3 nA (project row) | at most 1% | 0.06 to 0.16% | tt | transistors, ctrl's RTL co-simulated |
| READY's fall after a clock stop, ahead of OUT's leaving its 1% band (project row) | at least 0 | 0.013 to 0.029 us | ff_hot | transistors, ctrl's RTL co-simulated |
| over-range threshold, low, from VSS (project row) | 0.17 to 0.21 V | 0.1887 to 0.1956 V | ss_cold | overrange schematic |
| over-range threshold, high, from VDD (project row) | 0.17 to 0.21 V | 0.1897 to 0.1944 V | ss_cold | overrange schematic |
| loop current at BIASOK's rise in a 1 ms ramp, against its final value (project row) | at least 0.5 | 0.914 to 0.978 | ff_hot | bias schematic |
| highest BIASOK with the loop at its zero-current point, three cases (project rows) | at most 0.2 V | 0.037 V | ss_cold | bias schematic |
| ctrl's self-checking testbench, failures | 0 | 0 | | RTL and model in Icarus |
| ctrl's outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| ctrl setup slack, slow and fast corners, 5% derate; the core's range and OVR are half-cycle paths from the falling edge | at least 0 | 2997.4 ns | | OpenROAD, routed sky130_fd_sc_hd |
| ctrl hold slack, slow and fast corners, 5% derate | at least 0 | 0.148 ns | | OpenROAD, routed sky130_fd_sc_hd |
| ctrl routing violations | 0 | 0 | | OpenROAD |
| core area, bounding box from LVS (stretch) | at most 40,000 um2 | 23,197 um2 (309.7 x 74.9 um) | | extracted layout |
| rise time with the drawn core alone in ideal surroundings (`signoff run signoff/core.toml`) | at most 40 us | 30.00 us | tt, ss_cold, ff_hot | extracted layout |

The pm bench runs the main OTA, the feedback network, the filter with its buffer, the bias and the overrange cell as schematics, with the drawn core's wiring at IN and VO added as capacitors from its extraction, because each loop is broken between the amplifier's output devices and its output node, which the flat extracted core does not offer. For each amplifier in each frozen network (T1 on both ranges, T2, and the wake-up hold with the filter held too) it makes one run with a series voltage injection and one with a shunt current injection, and takes the loop gain as (Tv Ti - 1)/(Tv + Ti + 2). The voltage injection alone reads the loop gain only where the load's impedance is far above the amplifier's output impedance, which does not hold in the hold, where VO drives IN's 6.3 pF through the tie. The range latch is set for each frozen T1 analysis. At tt the main loop crosses over at 89.1 kHz on 100 MOhm and 47.0 kHz on 1 GOhm in T1, 42.9 kHz in T2 and 3.67 MHz in the hold, and the buffer's at 148 kHz in T1, 824 kHz in T2 and 4.15 MHz in the hold (`signoff sim signoff/picoamp.toml pm` at commit fecfa3c). The T1 ratio of 1.90 follows Cf + x C1 (1.97 from the model's characterisation at tt), since Cf lies in parallel with the switched branch.

The offset's mean and sigma are -1.3 and 12.8 pA at tt, +0.4 and 12.6 pA at ss_cold and +1.7 and 12.3 pA at ff_hot. Without mismatch the offset bench reads +2.7 pA at tt (`signoff sim signoff/picoamp.toml offset --corner tt --samples 0` at commit 50d6234). The bench takes the offset and the signal as the least-squares limits of their windows' settling cycles (doc/failures.md). The model's 1 GOhm offset has a mean of +3.0 to +4.3 pA and a sigma of 5.2 to 6.1 pA over the three corners, each sample divided by its own model transimpedance on 1 GOhm (857.6 to 860.5 MOhm at ss_cold, 1003.4 to 1007.7 at tt and 1178.8 to 1190.8 at ff_hot). The noise figure is an estimate, because ngspice has no periodic noise analysis: the bench adds the sampled kT/C charge of C1 to the amplifier noise from .noise, carried to the input.

The offset's stretch row is missed. Its spread is mismatch, with a sigma of 10.2 to 11.3 pA, and at these means +-30 pA as |mean| + 3 sigma needs a sigma below about 8.6 pA. No trim or chopping is built. The stretch row gates nothing, and every CI run prints it.

`signoff run signoff/core.toml` ends SIGNOFF PASS: the kit's KLayout DRC deck and Magic's full rules find no error, LVS matches analog/core.spice, the planted layout fault is caught, and its one row, the rise time with the drawn core, is met. That row's bench (benches/step_core.sp) runs the extracted core alone, with an ideal 2 uA bias current, ideal non-overlapping phases and the output filter's switched-capacitor network built from ideal switches, capacitors and a gain of 10^4, so that no undrawn cell takes part. `signoff run signoff/picoamp.toml` ends SIGNOFF OPEN, which is not a sign-off: the project row range_settle is missed at ff_hot and stands in signoff/pending, and every other row, fault and test passes. The 1 GOhm loop leaves about 0.89 of its error after each cycle (Cf/(Cf + x C1)), so after an edge from 100 MOhm to 1 GOhm, which leaves OUT 90% short of its new value, it needs some 39 cycles to reach 1%; OUT moves once a cycle, so the figure steps by 10 us. READY rises 62 edges after the edge, once OUT has settled.

Five planted faults show that the checks see a designer's slip. Each is a patch that signoff applies to a copy of the project, and each turns a passing row into a failing one in that run:

| fault | slip | caught by |
|---|---|---|
| tests/faults/output_switch_phase.patch | the filter's output switch driven by T2 instead of T1 | the ripple row (signoff/picoamp.toml) |
| tests/faults/range_unit_on_c2.patch | one range unit of the array drawn as a C2 unit, its bottom plate on VSS | LVS of the core (signoff/core.toml); DRC passes |
| tests/faults/range_unit_on_c3.patch | one range unit listed with the fixed C3 group in both schematic and layout, so LVS matches | model_tz_1g, the model's 1 GOhm transimpedance (807 MOhm at tt) |
| tests/faults/ctrl_count_short.patch | ctrl's counter compares one cycle short on 1 GOhm | ctrl_bench, ctrl's self-checking testbench |
| tests/faults/overrange_ladder_top.patch | the over-range ladder's top resistor given the bottom resistor's line, as a copied line would | over_threshold_high, the high comparator's threshold (0.258 V at tt) |

The corner crossings that CI does not run are in doc/crossings.md, the layout and its drawn couplings in doc/layout.md, the design failures with their causes and fixes in doc/failures.md, and the faults of the design review with their runs in doc/design_review.rst.

`bash .ci/run` took 31.4 minutes on 8 cores in a fresh clone of commit fecfa3c with an empty HOME (221 CPU minutes, user and system), over the 30-minute aim. Two single-corner simulations ran beside it for about six of those minutes. The CI run of commit 2767152, the same design with documents changed and nothing beside it, took 26.9 minutes and 199 CPU minutes and gave the same 47 figures. Summed over their runs, the offset bench's 90 whole-circuit runs took 82 minutes, gain1g 26, model_offset 20 and function 18, of 218 minutes in all benches. The machine was slower than in earlier runs: the CI run of commit b732959 took 17.0 minutes and 122 CPU minutes, its ctrl_flow bench, which no analog change touches, 1.1 minutes against 1.5 here, and gain100 at tt, run as a pair with nothing else running, took 200 s of CPU on commit 626e429 and 213 s on commit fecfa3c. The OTA's larger Miller network therefore adds some 7% to a whole-circuit run. Two CI runs of a design of the first version took 36.3 and 40.8 minutes on this machine, the second with another simulation running beside it, so the 30-minute aim is not held with a margin that covers the slower runs. The CI run of commit a79f416, with the range bench's record lengthened from 600 to 1000 us, took 32.1 minutes and 232 CPU minutes with nothing beside it, and gave the same figures but range_settle. Its range bench took 12.6 CPU minutes against 8.0 in the run of commit 10f91cd, and the unchanged offset, gain1g, function and gain100 benches took 22 to 32% longer than there (offset 83.0 against 67.9 minutes), so the machine was slower again.

The stretch rows are printed in every run and gate nothing. The noise and area stretch rows are met. The offset's stretch row (+-30 pA) is missed and stands in signoff/pending with its best figure. One attempt to lower the offset's spread is recorded (doc/design_review.rst row 19), so the row is open, not shown out of reach. signoff/pending also lists range_settle, missed at ff_hot (Results), and three findings of the corner crossings, which run outside CI (doc/crossings.md): OVR stays low at +-3.5 nA with the MIM low at 1.62 V, the over-range thresholds leave 0.17 to 0.21 V with mismatch at two crossings, and READY can rise while a 1 ms supply ramp is still rising.

## Use

These commands are run from the repository's root:

| command | what it does |
|---|---|
| `make demo` | runs a +-3 nA square wave of 0.5 ms period on the 100 MOhm range at tt and prints the transimpedance and its error |
| `make test` | draws the core (build/gds/core.gds), runs the measurement tests (pytest), prints signoff/pending, and runs `signoff run` whole on each configuration in signoff/ |
| `make layout` | draws the core with layout/core.py |
| `make layout-plot` | draws doc/core_layout.png from the GDS (scripts/plot_layout.py) |
| `make couplings` | extracts the core and prints its drawn couplings onto c1a, c1b and b |
| `make crossings` | runs each block's shortest bench at the corner crossings, outside CI (doc/crossings.md) |
| `make integration` | runs benches/vcm_pin.sp at tt, ss_cold and ff_hot and with 100 pF and 1 nF at the VCM pin, outside CI: the charge exchanged with VCM and OUT's settling and droop (doc/datasheet.md, Integration) |
| `make model-params` | runs the model's characterisation bench at tt, ss_cold and ff_hot into build/model/CORNER/model.params and refreshes model/params/tt.params, which ctrl's testbench reads |
| `make ctrl-netlist`, `make ctrl-flow` | synthesise ctrl onto sky130_fd_sc_hd and write its transistor netlist (build/ctrl/ctrl.spice); run the stock OpenROAD flow on it (flow/ctrl.sh) |
| `make datasheet-plots` | the datasheet's plots in doc/plots/ from the last `signoff run signoff/picoamp.toml` |
| `make sweep-duty`, `make sweep-fs`, `make sweep-linearity` | run the model over T1 duty, clock frequency and input current at tt, ss_cold and ff_hot from $(MODEL_PARAMS_DIR)/CORNER/model.params (default build/model), outside CI; CSV and PNG in doc/ |

`.ci/run` installs the Python packages (numpy, pytest, klayout, matplotlib) and make, then runs `make test`.

One whole-circuit bench runs at one corner with `signoff sim signoff/picoamp.toml BENCH --corner tt` after `make layout ctrl-vvp` (and `make ctrl-netlist` for ipd), where BENCH is a [[bench]] name of signoff/picoamp.toml. It runs on the drawn core, extracted from build/gds/core.gds, with bias, scf, clkgen and overrange as schematics. `--schematic` runs analog/core.spice in place of the extraction, and `--samples 0` leaves out the mismatch samples of the offset rows. The figures and each run's deck and log land in build/signoff/picoamp.sim.BENCH (or the folder given with `--out`).

The whole-circuit benches simulate the core as drawn by layout/, not as written in analog/. A size changed in analog/ota.spice or analog/feedback.spice must therefore be drawn in layout/ota.py or layout/feedback.py too: `signoff sim` goes on simulating the old drawing without a word, and the LVS check of `signoff run` fails until schematic and layout match again (`signoff run signoff/core.toml --only lvs` tells in seconds).

The block benches in benches/blocks are plain decks with paths relative to that folder, and they run from it: `cd benches/blocks && ngspice -b ota_ac.sp`. Each loads the kit's combined library at the corner written in its .lib line and includes the schematics from analog/.

The project needs `signoff`, the sign-off tool of this workplace, ngspice 45 with XSPICE and its d_cosim shim for Icarus, Magic and netgen (which signoff runs), Icarus Verilog 13 for the model and ctrl, Yosys and OpenROAD-flow-scripts ($FLOW_HOME) for ctrl, and the sky130A PDK under $PDK_ROOT. The layout scripts run in $PYTHON_EXE, or python3, with the klayout module. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| path | contents |
|---|---|
| analog/ | one subcircuit a file: bias, reffilter, ota, tgate, feedback, core, filter, scf, clkgen, overrange, and the top level picoamp |
| layout/ | the core's layout script (core.py) with its OTA and feedback cells and drawing helpers |
| benches/ | the whole-circuit decks that the rows name, fixture.spice (the detector, supply, reference, pin resistors and loads that every whole-circuit transient deck shares, while each deck drives CLK, PD and RANGE), and step_core.sp, the core alone in ideal surroundings |
| benches/blocks/ | block testbenches of bias, ota and clkgen, and of the digital inputs' thresholds (inputs_*.sp), run by hand from that folder with `ngspice -b`; bias_ok.sp also runs in CI |
| benches/crossings.toml | the corner crossings and the rows they are judged by, outside signoff/ so that CI does not run them |
| benches/integration.toml, benches/vcm_pin.sp | the integration bench and its configuration, outside signoff/ so that CI does not run them |
| model/ | the real-number model (picoamp.sv) and its testbench (picoamp_bench.sv), run in Icarus Verilog (doc/model.md) |
| model/params/tt.params | the model's parameters at tt, generated by `make model-params`, for ctrl's testbench |
| rtl/ctrl.sv, flow/ | ctrl, and its OpenROAD flow script with its configuration and constraints |
| benches/model/ | the block decks of the model's characterisation, run by scripts/characterise.py through $SIGNOFF_HEADER and $SIGNOFF_NETLIST |
| benches/ctrl_logic.spice | ctrl's RTL as a d_cosim instance for the transient benches; ipd takes its transistor netlist instead |
| scripts/characterise.py | the command benches `model` and `model_offset` |
| scripts/ctrl_sim.py, tests/ctrl/ | ctrl's self-checking testbench and reset test around the model, the command bench `ctrl_sim` |
| scripts/ctrl_synth.tcl, scripts/ctrl_spice.py, scripts/flow_figures.py | ctrl's synthesis, its SPICE netlist writer, and the flow's figures |
| scripts/plot_datasheet.py | the datasheet's plots from the benches' data |
| scripts/model_bench.py, scripts/sweep.py | the model's runner and steady-state mean, and its sweeps |
| scripts/measure.py | the measurements of the transient benches, run by signoff after each deck |
| scripts/couplings.py | the drawn couplings of the core, from its extraction |
| scripts/plot_layout.py | doc/core_layout.png from the GDS, with axes in um, a scale bar and the port labels |
| tests/ | tests of the measurements; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (picoamp.toml for the whole circuit, core.toml for the drawn core), the locked limits (copies, never edited) and the pending list |
| doc/ | the datasheet, the model's reference page, the design review table, the design failures met, the capacitor plan, the layout, the crossings and the model sweeps |

Every whole-circuit bench drives the circuit through the detector model of the specification (a voltage ramp through 10 kOhm into 1.25 pF at IN, 5 pF from IN to VSS), CLK, PD and RANGE through 500 Ohm with 5 ns edges, VCM through 1 kOhm from VDD/2 and VDD through 1 Ohm, and loads OUT with 2 pF. The pm bench freezes each phase by holding P1, P1B, P2 and P2B at DC and measures each amplifier's loop gain by a voltage and a current injection at its output.

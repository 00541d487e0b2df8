# skarn-picoamp

skarn-picoamp is a switched-capacitor DC current amplifier (electrometer) for the ion-current channel of a mass-spectrometer readout chip, in SKY130. It converts a current into IN to a voltage at OUT with a transimpedance of 100 MOhm (RANGE = 0) or 1 GOhm (RANGE = 1) at a 100 kHz clock, and it is power-gated between scans by PD.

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

  CLK, PD --> clkgen --> P1, P1B, P2, P2B, HOLD, LOST --> ctrl --> READY
  bias --> IBM, IBB, VCMF, VCMFB, ITIM (clkgen's timer current)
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
| READY | digital out | 1 once OUT has settled after wake-up, a RANGE change or a lost clock (ctrl) |
| READY | digital out | 1 = OUT has settled, 15 CLK cycles after the hold opens on 100 MOhm and 60 on 1 GOhm; 0 in power-down and while the clock is lost |

After PD falls, the amplifiers start at once but are held as followers, with Cf and the filter empty, until the second CLK rising edge. The first T1 starts at that edge.

A timer in clkgen detects a lost clock. A 0.85 pF capacitor is charged by a twelfth of a bias mirror unit (about 45 nA) and emptied for about 30 ns after every edge of CLK, and a Schmitt trigger raises LOST when it reaches about 1 V, 15.3 to 25.3 us after the last edge over the three corners (clkgen and bias schematics, benches/blocks/clkgen_timer_tt.sp, _ss_cold.sp and _ff_hot.sp). While LOST is high, the core and the filter are held as after PD release, with the phases in T2 and the bias and amplifiers running, and ctrl holds READY low. The first CLK edge after the stop clears LOST, and the hold opens at the second CLK rising edge after that edge, as after PD. In power-down the timer is held empty and draws no current.

## Results

Every figure below comes from the run `signoff run signoff/picoamp.toml` that `bash .ci/run` made in a fresh clone of this commit's design on this machine (signoff 1.6c, ngspice 45), which ends SIGNOFF OPEN, except where a row names another run. In that run the core (main OTA, feedback switches, C1, Cf and the C2/C3 array) is the drawn layout, extracted by Magic with its capacitances (`parasitics = "c"`), and bias, scf and clkgen are schematics with junction areas and estimated wire loads. signoff labels such mixed runs "on the schematic". No figure comes from the model (doc/model.md), whose corner parameters are not characterised yet. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high), ff_hot (1.98 V, 70 C, res and cap low) and the same two extremes with nominal capacitors (_cnom).

| figure | limit | result, core extracted | corners |
|---|---|---|---|
| gain error, 100 MOhm, +-3 nA, 0.5 ms | within +-3% | +0.52 to +0.59% | tt, ss_cold_cnom, ff_hot_cnom |
| gain error, 1 GOhm, +-0.3 nA, 2 ms | within +-6% | +0.64 to +0.76% | tt, ss_cold_cnom, ff_hot_cnom |
| transimpedance, 100 MOhm range, after wake | 90 to 110 MOhm at tt | 100.7 MOhm | tt |
| transimpedance, 1 GOhm range, after a RANGE change | 900 to 1100 MOhm at tt | 1030 MOhm | tt |
| absolute transimpedance, 100 MOhm range | 70 to 130 MOhm | 85.9 to 119.1 MOhm | all five |
| absolute transimpedance, 1 GOhm range | 700 to 1300 MOhm | 879 to 1210 MOhm | all five |
| rise time 10-90%, 3 nA step | at most 40 us | 30.0 to 30.1 us | tt, ss_cold, ff_hot |
| ripple at OUT, 3 nA | at most 10 mV | 0.83 to 0.87 mV | tt, ss_cold, ff_hot |
| active supply current | at most 150 uA | 55.2 uA | tt |
| phase margin, main OTA, T1 (both ranges) | at least 55 deg | 84.4 to 85.1 deg | tt, ss_cold, ff_hot |
| phase margin, main OTA, T2 | at least 55 deg | 84.4 to 85.1 deg | tt, ss_cold, ff_hot |
| phase margin, main OTA, wake-up hold | at least 55 deg | 84.2 to 101.4 deg | tt, ss_cold, ff_hot |
| phase margin, buffer OTA (worse phase) | at least 55 deg | 82.5 to 85.7 deg | tt, ss_cold, ff_hot |
| bias start-up (PD release and supply ramp) | at most 20 us | 1.1 to 2.1 us | tt, ss_cold, ff_hot |
| wake settling to 1%, 3 nA | at most 150 us | 83.1 to 83.2 us | tt, ss_cold, ff_hot |
| settling to 1% on 1 GOhm after a RANGE edge in mid-T1, 0.3 nA (the design's own row) | at most 400 us | 368 to 378 us | tt, ss_cold, ff_hot |
| power-down current, clock running | at most 200 nA | 4.1 nA (analog cells and clkgen only) | ff_hot |
| clock-loss trip, last CLK edge to LOST, CLK stopped for 1 ms at 3 nA (the design's own row) | 9 to 30 us | 15.3 to 25.2 us | tt, ss_cold, ff_hot |
| recovery to 1% from the first CLK edge after that stop (the design's own row) | at most 150 us | 90.1 to 90.2 us | tt, ss_cold, ff_hot |
| READY from 1 us after LOST rises to the restart (the design's own row) | within 0.1 V of VSS | 0 V | tt, ss_cold, ff_hot |
| READY's rise after the restart, less the recovery (the design's own row) | at least 0 | 80.0 to 80.1 us | tt, ss_cold, ff_hot |
| input offset, 100 MOhm, mean +- 3 sigma, 30 samples | within +-100 pA | -23.5 to +37.8 pA | tt, ss_cold, ff_hot |
| input offset, stretch | within +-30 pA | missed at all three (worst +37.8 pA at ff_hot) | tt, ss_cold, ff_hot |
| input noise at 10 Hz, 1 GOhm, estimate from .noise | at most 30 fA/rtHz (stretch) | 16.8 to 17.8 fA/rtHz | tt, ss_cold, ff_hot |
| core area, bounding box from LVS | at most 40,000 um2 (stretch) | 23,197 um2 (309.7 x 74.9 um) | |

The offset is divided by the transimpedance measured in the same run and sample (zero input, then 3 nA). Its mean is +5.4 to +10.4 pA and its sigma 9.2 to 9.7 pA over the three corners. Without mismatch the extracted core reads +3.7 pA at tt (`signoff sim signoff/picoamp.toml offset --corner tt --samples 0`) against -0.1 pA for the schematic, mostly from the unequal clock coupling onto c1b and b (doc/layout.md). The power-down figure leaves out the control logic, which is not built yet. The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench adds the sampled kT/C charge of C1 to the amplifier noise from .noise, carried to the input through C1 fs (C2 + C3)/(C1 + C2 + C3), with C1 (149 fF at tt, with the drawn strays of its plates) and C2 + C3 measured on the extracted core at each corner. The phase-margin bench needs the amplifier and the network apart for its series injection, so it runs their schematics with the drawn core's port loads from the extraction.

The four clock-loss rows are not from the CI run. They come from `signoff sim signoff/picoamp.toml clock_loss --corner tt` (and ss_cold, ff_hot) on this commit's design with the core extracted, and each such run takes 123 CPU seconds alone on one thread at tt (152 to 155 s with three runs at once). The same command on the same design reads wake settling 88.0 us at tt and 83.2 us at ss_cold and ff_hot, READY 163.2 us after PD release, step rise time 30.09 us, ripple 1.02 mV and supply current 55.25 uA at tt, and a power-down current of 4.49 nA at ff_hot. The wake figure at tt moved by half a period from 83.1 us because OUT's held level from 92 to 97 us lies within 0.04 mV of the 1% band's edge, and the final value moved by 0.05 mV with the timer and ctrl's output delay (doc/failures.md). Of the ripple's rise from 0.88 mV, about 0.06 mV a cycle is the timing capacitor's sawtooth coupled into the bias mirror, and the rest is OUT's residual drift across the 50 us window.

`signoff run signoff/core.toml` ends SIGNOFF PASS: the kit's KLayout DRC deck and Magic's full rules find no error, LVS matches analog/core.spice, the planted layout fault is caught, and its one row, the rise time with the drawn core, is met at 30.0 us at tt, ss_cold and ff_hot. That row's bench (benches/step_core.sp) runs the extracted core alone, with an ideal 2 uA bias current, ideal non-overlapping phases and the output filter's switched-capacitor network built from ideal switches, capacitors and a gain of 10^4, so that no undrawn cell takes part.

Two planted faults show that the checks see a designer's slip. Each is a patch that signoff applies to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| tests/faults/output_switch_phase.patch | the filter's output switch driven by T2 instead of T1 | the ripple row (signoff/picoamp.toml) |
| tests/faults/range_unit_on_c2.patch | one range unit of the array drawn as a C2 unit, its bottom plate on VSS | LVS of the core (signoff/core.toml); DRC passes |

The corner crossings that CI does not run are in doc/crossings.md, the layout and its drawn couplings in doc/layout.md, and the faults of the design review with their runs in doc/design_review.rst.

`bash .ci/run` took 23.5 minutes on 8 cores in a fresh clone with an empty HOME (172 CPU minutes), within the 30-minute aim; an earlier run of the same design took 25.8 minutes. The offset bench's 90 whole-circuit runs take 93 of the 169 CPU minutes spent in simulation. CI took 49.6 minutes before the hold tie was drawn with half its devices, KLU was set in the transient decks, trtol went from 1 to 2 with a 200 ns step ceiling in place of 100 ns (doc/failures.md gives what that moves), and the offset bench was shortened from 240 to 230 us. A 10 us clock cycle costs about 2.1 CPU seconds with the extracted core at tt (52 s for the 250 us step bench alone on one thread), and 2.8 to 3.8 s when eight runs share the machine.

Still open, and listed in signoff/pending: the real-number model and its two rows, the control logic with its bench and OpenROAD flow, the planted faults that need the model and the logic, and the datasheet.

## Use

These commands are run from the repository's root:

| command | what it does |
|---|---|
| `make demo` | runs a +-3 nA square wave of 0.5 ms period on the 100 MOhm range at tt and prints the transimpedance and its error |
| `make test` | draws the core (build/gds/core.gds), runs the measurement tests (pytest), prints signoff/pending, and runs `signoff run` whole on each configuration in signoff/ |
| `make layout` | draws the core with layout/core.py |
| `make couplings` | extracts the core and prints its drawn couplings onto c1a, c1b and b |
| `make crossings` | runs each block's shortest bench at the corner crossings, outside CI (doc/crossings.md) |
| `make model-params` | runs the model's characterisation bench at tt, ss_cold and ff_hot into build/model/CORNER/model.params and refreshes model/params/tt.params, which ctrl's testbench reads |
| `make ctrl-netlist`, `make ctrl-flow` | synthesise ctrl onto sky130_fd_sc_hd and write its transistor netlist (build/ctrl/ctrl.spice); run the stock OpenROAD flow on it (flow/ctrl.sh) |
| `make datasheet-plots` | the datasheet's plots in doc/plots/ from the last `signoff run signoff/picoamp.toml` |
| `make sweep-duty`, `make sweep-fs`, `make sweep-linearity` | run the model over T1 duty, clock frequency and input current at tt, ss_cold and ff_hot from $(MODEL_PARAMS_DIR)/CORNER/model.params (default build/model), outside CI; CSV and PNG in doc/ |

`.ci/run` installs the Python packages (numpy, pytest, klayout, matplotlib) and make, then runs `make test`.

The project needs `signoff`, the sign-off tool of this workplace, ngspice 45 with XSPICE and its d_cosim shim for Icarus, Magic and netgen (which signoff runs), Icarus Verilog 13 for the model and ctrl, Yosys and OpenROAD-flow-scripts ($FLOW_HOME) for ctrl, and the sky130A PDK under $PDK_ROOT. The layout scripts run in $PYTHON_EXE, or python3, with the klayout module. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| path | contents |
|---|---|
| analog/ | one subcircuit a file: bias, reffilter, ota, tgate, feedback, core, filter, scf, clkgen, and the top level picoamp |
| layout/ | the core's layout script (core.py) with its OTA and feedback cells and drawing helpers |
| benches/ | the whole-circuit decks that the rows name, fixture.spice (the detector, supply, reference, pin resistors and loads that every whole-circuit transient deck shares, while each deck drives CLK, PD and RANGE), and step_core.sp, the core alone in ideal surroundings |
| benches/blocks/ | block testbenches of bias, ota and clkgen, run by hand with `ngspice -b` |
| benches/crossings.toml | the corner crossings and the rows they are judged by, outside signoff/ so that CI does not run them |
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
| scripts/plot_layout.py | doc/core_layout.png from the GDS |
| tests/ | tests of the measurements; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (picoamp.toml for the whole circuit, core.toml for the drawn core), the locked limits (copies, never edited) and the pending list |
| doc/ | the datasheet, the model's reference page, the design review table, the design failures met, the capacitor plan, the layout, the crossings and the model sweeps |

Every whole-circuit bench drives the circuit through the detector model of the specification (a voltage ramp through 10 kOhm into 1.25 pF at IN, 5 pF from IN to VSS), CLK, PD and RANGE through 500 Ohm with 5 ns edges, VCM through 1 kOhm from VDD/2 and VDD through 1 Ohm, and loads OUT with 2 pF. The pm bench freezes each phase by holding P1, P1B, P2 and P2B at DC and measures each amplifier's loop gain by a series voltage injection at its output.

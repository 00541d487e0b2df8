# Real-number model

picoamp_model (model/picoamp.sv) is a behavioural model of the whole channel in SystemVerilog with real-valued ports, run in Icarus Verilog 13 (`iverilog -g2012`). It follows the charge at the input node from clock edge to clock edge, so its feedback resistance is that of H. Higa, R. Onaga and N. Nakamura, "A Very Low Level dc Current Amplifier Using SC Circuit: Effects of Parasitic Capacitances and Duty Ratio on Its Output", Open Journal of Applied Sciences 4 (2014), Section 2.2, and its output filter that of Section 2.3. Note that the paper calls the (1 - d) Ts part of the cycle T1. Here T1 is CLK high, d = T1/Ts, and C1 is connected between IN and b in T1.

Every number of the circuit comes from a parameter file written by the characterisation bench. The model holds none of its own. The clock is measured at every edge, so the model takes any period and duty.

## Ports

| port | type | function |
|---|---|---|
| clk | logic in | the CLK pin, high time is T1 |
| range_select | logic in | the core's range, 0 = 100 MOhm, 1 = 1 GOhm; in the whole circuit it comes from ctrl, which takes the RANGE pin at each CLK fall |
| pd | logic in | the PD pin, 1 = powered down (X or Z counts as 1) |
| input_current | real in | current into IN, A |
| vcm | real in | the VCM pin, V |
| out | real out | the OUT pin, V |
| vo | real out | the main amplifier's output, V |
| clock_lost | logic out | the clock-loss flag that ctrl reads |
| biasok | logic out | the bias cell's BIASOK, high bias_start after PD falls |
| over | logic out | the over-range comparators' result, decided at the end of each T2 |

## Parameter file

The file is named by the plusarg `+params=FILE`. It holds one `name = value` line for each name below, in SI units, as a plain decimal number with an optional exponent (a unit suffix such as `75f` is refused). `#` starts a comment, and blank lines are allowed. A missing file, a missing, unknown or repeated name, or a value that is not a number stops the simulation with `$fatal`, naming the file and the name.

| name | meaning | unit |
|---|---|---|
| k | main amplifier DC gain | V/V |
| c1 | C1 | F |
| cf | Cf with every capacitance between IN and VO | F |
| c2_100m, c2_1g | capacitance from b to the reference that is neither C1 nor the C3 group, per range | F |
| c3_100m, c3_1g | C3 group, b to VO in T1, per range | F |
| c_in | capacitance from IN to ground outside the loop (detector, shunt, IN's own) | F |
| tau_t1 | time constant of the charge transfer in T1 | s |
| q_inj | charge injected into IN per cycle by the switches, positive into IN | C |
| vos_main | main amplifier input offset, so that IN sits at VCM + vos_main | V |
| vos_buffer | buffer amplifier input offset | V |
| filter_gain | filter DC gain G = (OUT - VCM)/(VO - VCM), about -1 | V/V |
| filter_pole | filter pole p = Ch/(Ch + Cd), about 0.1 | |
| filter_injection | OUT - VCM with VO at VCM, less (1 - G) vos_buffer | V |
| vo_low, vo_high | VO's swing limits relative to VCM | V |
| nonoverlap | gap between the phases at each CLK edge | s |
| clock_loss | time after the last CLK edge at which clock_lost rises | s |
| bias_start | time from PD's fall to BIASOK's rise | s |
| over_low, over_high | over-range thresholds, VO from VSS and from VDD (2 VCM) | V |

## Equations

Every voltage is taken relative to VCM (u = V - VCM). The attenuation and the feedback resistance of the latched range are

    x = (K C3 + C2 + C3) / (K (C1 + C2 + C3)),    R = 1 / (x C1 fs),

with fs from the measured period. C1 counts in the specification's C2 (C2' = C1 + C2), so the specification's formula, read with C2 alone, is not the model's form.

The state is the charge q on the input node (c_in, Cf's plate and, in T1, C1's input plate) together with VO. The charge on the floating node b gives ub = (C1 ui + C3 uo)/(C1 + C2 + C3) in T1, so IN sees

    q = Cin ui - Cout uo,    Cin = c_in + Cf + C1 (C2 + C3)/(C1 + C2 + C3),    Cout = Cf + C1 C3/(C1 + C2 + C3)

in T1, and Cin = c_in + Cf, Cout = Cf otherwise. At the virtual ground ui = vos_main - uo/K this gives the charge balance uo = (Cin vos_main - q)/(Cout + Cin/K), where Cout + Cin/K = Cf + x C1 + (c_in + Cf)/K in T1.

| interval | what the model does |
|---|---|
| T2, and both gaps | C1 is off the input. The input current charges Cf, so VO ramps at -I/(Cf + (c_in + Cf)/K). |
| T1 | VO approaches the charge balance with the time constant tau_t1, exactly for the ramp that the current makes. |
| end of T1 | S11 opens with C1's charge C1 (ui - ub), which is C1 vos_main (C2 + C3)/(C1 + C2 + C3) - x C1 uo once T1 has settled. q_inj is added to the input node here. The filter samples VO. |
| start of T2 | the filter moves y[n] = p y[n-1] + (1 - p) (G uo[n] + (1 - G) vos_buffer + filter_injection), and the RANGE latch passes RANGE |
| start of T1 | OUT = VCM + y of the last T2, held through the following T2 |

In steady state this gives uo = -(I + q_inj fs - vos_main C1 fs (C2 + C3)/(C1 + C2 + C3))/(x C1 fs) and a sampled loop pole z = Cf/(Cf + x C1), or (Cf + (c_in + Cf)/K)/(Cf + x C1 + (c_in + Cf)/K) with the finite gain. The phases follow the cross-coupled clock generator: T2 opens at the CLK rising edge and T1 closes one gap later, T1 opens at the falling edge and T2 closes one gap later. A CLK high time shorter than the gap leaves C1 off the input for that cycle.

Charge that the loop has not moved at the end of T1 stays on the input node and is carried into the next cycle, so charge is conserved. VO is held within [vo_low, vo_high]. Charge that the amplifier cannot put on Cf while VO is clipped stays on the input node, where IN leaves VCM by q/(c_in + Cf), and it returns when VO comes back into range. With a T1 that settles, clipping in T2 therefore costs no gain. With tau_t1 near T1 the residual charge on IN shifts the sampled VO: the step that C1 makes at each T1 start reads high, and clipping, by starting T1 nearer its end value, reads lower than the free swing would.

## Power-down, wake-up and clock loss

| condition | state |
|---|---|
| PD = 1 | VO, IN and OUT at VCM, Cf and the filter empty, clock_lost = 0, RANGE passes |
| PD falls | BIASOK rises bias_start later; the amplifiers are followers (uo = ui = vos_main), Cf and the filter empty, OUT at VCM, until the second CLK rising edge after BIASOK's rise; the first T1 starts at that edge, one gap later |
| no CLK edge for clock_loss seconds with PD = 0 | clock_lost rises and the model is held as after PD's fall |
| first CLK edge after that | clock_lost falls and the model wakes as from PD, released at the second rising edge after this edge |

The clock-loss timer is re-armed by every CLK edge and by PD's fall. over is low while the model is not running. At the end of each T2 the model compares VCM + VO with over_low and with 2 VCM - over_high, before VO's swing limit, and a VO held at its limit counts as past a threshold, since in silicon the charge left on IN drives it on toward the rail. over takes the result one gap later. The three parameters come from benches/model/bias.sp (PD released at the corner's supply) and benches/model/overrange.sp (VO swept past each threshold at 2 mV a cycle, OVER read through a 1 us filter). The offset command (model_offset) characterises each mismatch sample without those benches and without the clock-loss bench, and takes the four parameters from model/params/tt.params, since a steady-state offset depends on none of them.

## Running the model

`+params=FILE` is the model's only required plusarg. `+model_step=SECONDS` (default 100e-9) sets how often VO is brought up to date between events. The equations are integrated exactly between events for a constant current, so the step changes only the resolution of the vo waveform and the instant at which VO leaves a limit within T1.

These internal signals can be read by hierarchical reference: `mode` (OFF, HELD, RUNNING), `phase1` and `phase2` (the phases closed), `range_latched`, `clipped`, `ui` (IN - VCM), `period`, `fs` and `t1_time` as measured, and `x`, `r_feq` and `pole` of the latched range.

model/picoamp_bench.sv drives the model for the unit tests and the sweeps. It takes `+period`, `+duty`, `+clock_start`, `+clock_stop` and `+clock_restart` (CLK stays low from the first cycle at clock_stop to the first cycle at clock_restart), `+current`, `+step_current` and `+step_time`, `+range` and `+range_edge` (a toggle), `+pd_fall` and `+pd_rise`, `+vcm`, `+window` (start of VO's extremes) and `+stop`, all in SI units, and writes a row at every CLK edge, change of OUT, clock_lost, phase1 and the latched range to `+trace=FILE`.

## Sweeps

`make sweep-duty`, `make sweep-fs` and `make sweep-linearity` run scripts/sweep.py on the parameter files $(MODEL_PARAMS_DIR)/CORNER/model.params for tt, ss_cold and ff_hot (MODEL_PARAMS_DIR defaults to build/model) and write doc/sweep_NAME.csv and doc/sweep_NAME.png. Each fails with a message naming every missing file. Each point is the mean of OUT over 50 whole cycles after 100 cycles of settling from the release (200 on 1 GOhm), and the transimpedance of the duty and fs sweeps is (OUT(I) - OUT(0))/I, so that the offset drops out. A point where VO clipped, where the 50 cycles before did not agree within 0.01% of full scale, or where the simulation failed is kept, with its status in the last column.

| target | sweep | figures |
|---|---|---|
| sweep-duty | d from 0.10 to 0.60, 100 kHz, 3 nA on 100 MOhm | transimpedance and its error against 100 MOhm |
| sweep-fs | fs from 50 to 200 kHz, d = 0.5, 100 MOhm, 3 nA x fs/100 kHz so that the nameplate output stays at 0.3 V | transimpedance, its error against 1/(x C1 fs) at that fs and against 100 MOhm x 100 kHz/fs |
| sweep-linearity | 13 points from -3 to +3 nA on 100 MOhm and from -0.3 to +0.3 nA on 1 GOhm | deviation from the best-fit and the end-point lines in % of full scale, and the largest of each per corner and range |

The recorded sweeps in doc/ come from the parameter files that `make model-params` wrote at commit e45248b (core extracted, other blocks schematic). Every point of the three sweeps at the three corners has status ok. At tt the duty sweep reads 102.60 MOhm at d = 0.10 and 100.32 MOhm at d = 0.5, the fs sweep stays within 0.4% of 100 MOhm x 100 kHz/fs, and the linearity sweep's deviation from the best line is below 1e-10 % of full scale, since the model holds no nonlinear term inside VO's range. doc/datasheet.md sets five of these points beside transistor runs.

## Limits

The model has no slewing, no noise and no leakage. It does not settle the residual charge on IN within T2, only within T1, and it puts all the switches' charge onto IN at the end of T1. The filter's buffer, the hold capacitor on OUT and their settling are taken as ideal within one phase.

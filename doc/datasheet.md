# skarn-picoamp datasheet

skarn-picoamp is a switched-capacitor DC current amplifier (electrometer) in SKY130 for the ion-current channel of a mass-spectrometer readout chip. It converts a current into IN to a voltage at OUT with a transimpedance of 100 MOhm (RANGE = 0) or 1 GOhm (RANGE = 1) at a 100 kHz clock. It is power-gated between scans by PD, READY tells the host when OUT has settled, and OVR flags a current beyond the range's linear swing.

The feedback resistor is a switched capacitor C1 behind a C2/C3 divider on the main amplifier's output, as in H. Higa, R. Onaga and N. Nakamura, "A Very Low Level dc Current Amplifier Using SC Circuit: Effects of Parasitic Capacitances and Duty Ratio on Its Output", Open Journal of Applied Sciences 4 (2014), Section 2.2. A damped switched-capacitor integrator samples the main amplifier's output at the end of each T1 and drives OUT (Section 2.3 of the same paper).

## Block diagram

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

  CLK, PD, BIASOK --> clkgen (phases, release latches, clock-loss timer) --> P1, P1B, P2, P2B, HOLD, LOST
  bias --> IBM, IBB, ITIM, VCMF, VCMFB, BIASOK   VO, P2 --> overrange --> OVER
  CLK, PD, BIASOK, RANGE, LOST, OVER --> ctrl --> READY, OVR, and the core's range
```

| block | file | contents |
|---|---|---|
| core | analog/core.spice, drawn by layout/core.py | main amplifier, feedback switches, C1, Cf, the 48-unit C2/C3 array, RANGE latch, hold tie |
| scf | analog/scf.spice | damped SC integrator with its buffer amplifier, output switch and hold capacitor |
| bias | analog/bias.spice | beta multiplier with start-up, the amplifiers' currents, the timer current, filtered VCM copies, BIASOK |
| clkgen | analog/clkgen.spice | Schmitt input, PD and clock-loss release latches, non-overlapping phases, clock-loss timer |
| overrange | analog/overrange.spice | two clocked comparators on VO at the end of T2, against a poly ladder 0.19 V inside each rail |
| ctrl | rtl/ctrl.sv, synthesised onto sky130_fd_sc_hd | power-on clear, gated clock, RANGE retiming for the core, over-range register, cycle counter, READY and OVR |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | analog in | detector current, held at the virtual ground (VCM) |
| OUT | analog out | VCM + R I(IN), driven in T1 and held in T2, load 2 pF |
| VCM | analog in | reference, VDD/2 from the host's buffer; the switched capacitors exchange a charge packet with it at each CLK edge (Integration) |
| CLK | digital in | 100 kHz, high time is T1 |
| RANGE | digital in | 0 = 100 MOhm, 1 = 1 GOhm |
| PD | digital in | 1 = powered down: bias and amplifiers off, clocks held in T2, IN tied to VCM |
| READY | digital out | 1 once OUT has settled after power-up, wake-up, a RANGE change, a lost clock or an over-range; 0 in power-down, while the clock is lost and while OVR is high |
| OVR | digital out | 1 while the last comparison, at the end of a T2, found VO within 0.19 V of a rail; 0 in power-down and while the clock is lost |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| clock | 100 kHz with T1 duty 0.5 in every CI bench; duties of 0.10 to 0.60 and rates of 50 to 200 kHz on the model at three corners, and at five one-off transistor points at tt (Real-number model, sweeps) |
| full scale | +-3 nA on 100 MOhm, +-0.3 nA on 1 GOhm (OUT = VCM +- 0.3 V) |
| detector (bench) | a voltage ramp through 10 kOhm and 1.25 pF into IN, 5 pF from IN to VSS |
| reference source | 1 kOhm |
| OUT load | 2 pF |
| CLK, PD, RANGE drive | through 500 Ohm with 5 ns edges |

## Transfer

In T1 (CLK high) C1 joins IN to the floating node b of the divider, whose C3 group sits on VO. In T2 both plates of C1, b and the C3 group return to VCM. Charge balance at b with the amplifier's finite gain K gives the attenuation and the feedback resistance

    x = (K C3 + C2 + C3) / (K (C1 + C2 + C3)),    R = 1 / (x C1 fs).

C1 returns to the virtual ground in T1, so it counts in the specification's C2 (C2' = C1 + C2). C2 holds every capacitance from b to the reference. Sampled at the end of each T1 the loop is first order with pole z = Cf/(Cf + x C1). An amplifier offset Vos adds Vos C1 fs (C2 + C3)/(C1 + C2 + C3) to the input current. The filter gives y[n] = p y[n-1] - (1 - p)(Cs/Cd) v[n] with p = Ch/(Ch + Cd), so OUT is inverted once more and V(OUT) - V(VCM) = +R I(IN).

RANGE moves 36 of the 48 divider units between the C3 and C2 groups (x = 0.74 on 100 MOhm and 0.074 on 1 GOhm with the drawn strays, from the model's characterisation at tt). A latch passes RANGE to the divider only in T2.

## Sequencing

After PD falls the bias starts, and BIASOK rises once the bias loop conducts, 1.3 to 3.1 us later over the three corners (benches/model/bias.sp, run by `make model-params`, bias schematic). The amplifiers start at once but are held as followers, with Cf and the filter empty, until the second CLK rising edge after BIASOK's rise, where the first T1 starts. ctrl is cleared while PD is high or BIASOK is low, and its clock is gated off meanwhile. It raises READY at the 17th CLK rising edge after BIASOK's rise on 100 MOhm (two release edges and 15 counted cycles) and at the 63rd on 1 GOhm.

ctrl passes RANGE to the core at each CLK fall, at the start of the T2 in which the core's range latch is transparent, so the core only takes a range that ctrl has already seen. A RANGE change drops READY at once, and the count starts again once the core has taken the new range.

The over-range comparators decide at the end of each T2, and ctrl registers the result at the next CLK fall as OVR. READY is low while OVR is high, and its count starts again when OVR falls. The delays after every event are listed under Integration.

A CLK stopped for about two periods trips a timer in clkgen. LOST then clears READY at once and holds the core and the filter as after PD release, with the amplifiers running. The filter's tie of OUT to VCM waits about 15 ns for READY's fall, so READY is low before OUT moves. The first CLK edge clears LOST, the circuit wakes as from PD, and READY follows 18 edges after the restart on 100 MOhm.

## Integration

The host drives CLK, PD and RANGE from logic on the same VDD, supplies VCM from a buffer, samples OUT and reads READY.

### Digital inputs

CLK enters clkgen through a Schmitt trigger and clocks ctrl. PD drives an inverter in bias, clkgen, both amplifiers, the feedback network and the filter, and it is also the gate of the switch that empties the clock-loss timer and of a clamp on each amplifier's bias input. RANGE drives the range latch in the feedback network, which is transparent only in T2, and ctrl. ctrl is built from sky130_fd_sc_hd cells, whose thresholds are not simulated here. In the whole-circuit benches ctrl's RTL reads its pins at VDD/2.

The thresholds of the analog cells come from the block benches benches/blocks/inputs_tt.sp, inputs_ss_cold.sp and inputs_ff_hot.sp (schematics of bias, clkgen, core and scf, core and filter held in T2, PD and RANGE swept at DC through 500 Ohm, CLK ramped at about 9 mV/us).

| input | tt, 1.80 V | ss_cold, 1.62 V | ff_hot, 1.98 V |
|---|---|---|---|
| CLK rising trip | 0.980 V (0.545 VDD) | 0.928 V (0.573 VDD) | 1.034 V (0.522 VDD) |
| CLK falling trip | 0.663 V (0.368 VDD) | 0.546 V (0.337 VDD) | 0.775 V (0.391 VDD) |
| PD, over the six cells | 0.736 to 0.787 V | 0.655 to 0.729 V | 0.821 to 0.840 V |
| RANGE, range latch in T2 | 0.755 V (0.419 VDD) | 0.722 V (0.445 VDD) | 0.769 V (0.389 VDD) |

| pin | V_IL, max | V_IH, min | reason |
|---|---|---|---|
| CLK | 0.2 VDD | 0.8 VDD | at least 0.14 VDD beyond both Schmitt trip points |
| RANGE | 0.2 VDD | 0.8 VDD | at least 0.19 VDD beyond the latch's trip point |
| PD | 0.1 VDD | 0.9 VDD | PD is a gate of leaking switches as well as a logic input |

PD needs the tighter levels. At ff_hot with PD at 0.1 VDD the timer loses 0.18 nA of its 59.3 nA through the switch that empties it, but at 0.2 VDD it loses 10.2 nA, and at 0.25 VDD 73.6 nA, more than its charging current, so that LOST would never rise. With PD at 0.8 VDD the analog cells draw 25.4 nA in power-down against 0.83 nA at VDD (inputs_ff_hot.sp, clock still). An input held near its trip point draws up to 16.7 uA in clkgen (CLK) and 40.4 uA in the range latch during T2 (RANGE) at ff_hot, so inputs must not be left floating.

Every whole-circuit figure in this datasheet was obtained with CLK, PD and RANGE switched from 0 V to VDD through 500 Ohm with 5 ns linear edges (benches/fixture.spice and the decks), and CLK at exactly 100 kHz with T1 duty 0.5. No jitter was applied in any run. CLK's edges must be clean and monotonic, because ctrl's flops take CLK without hysteresis. Each CLK phase must stay well below the clock-loss trip of 17.6 us. Phases of up to 9 us (duty 0.10 and 0.60 at 100 kHz) do not trip it (benches/blocks/clkgen_timer_*.sp, clkgen schematic).

RANGE may change at any time, and ctrl drops READY at once. The core takes the pin's level only at a CLK fall, through ctrl. A RANGE pulse that holds no CLK fall never reaches the core, and READY is high again at the pulse's end. A pulse that holds a fall restarts the count on the range that the core took last (ctrl's testbench runs pulses of one and of half a period that hold a fall, and pulses of 0.3 periods inside a T1 and inside a T2).

### Reference pin

The switched capacitors are reset to VCM, so the circuit exchanges a charge packet with the VCM pin at each CLK edge. The packet follows the signal: a positive input draws charge from the host's source at the CLK fall, a negative input returns it. The figures come from the whole-circuit bench benches/vcm_pin.sp (`make integration`, which runs `signoff sim benches/integration.toml vcm_pin` at the three corners and at tt with a capacitor at the pin; core extracted, bias, scf and clkgen schematics, commit 78b973d), each the mean of three settled cycles.

| input | charge in the 1 us after the CLK fall | after the CLK rise | net per cycle | mean current, tt | mean current over the corners |
|---|---|---|---|---|---|
| +3 nA, 100 MOhm | 74.4 fC drawn | 4.0 fC returned | 69.9 fC drawn | 6.99 nA drawn | 6.63 to 7.40 nA |
| -3 nA, 100 MOhm | 72.5 fC returned | 3.2 fC drawn | 68.6 fC returned | 6.86 nA returned | 6.55 to 7.23 nA |
| zero, 100 MOhm | 1.0 fC drawn | 0.4 fC returned | 0.7 fC drawn | 0.07 nA drawn | 0.06 to 0.09 nA |
| +0.3 nA, 1 GOhm | 36.8 fC drawn | 5.8 fC returned | 31.1 fC drawn | 3.11 nA drawn | 3.04 to 3.19 nA |

The host's source must therefore supply up to about 80 fC within a microsecond of each CLK fall and a mean of up to 7.4 nA in either direction. Through the bench's bare 1 kOhm the pin moves by 50 to 61 mV at tt and ff_hot for about a nanosecond after the fall (21 mV at ss_cold), a depth that depends on the simulator's time steps, and every figure of the table of characteristics holds with it. A capacitor at the pin holds the step to Q/C and leaves the source the mean current alone: 0.72 mV with 100 pF and 0.076 mV with 1 nF at +3 nA, where OUT reads 0.12 to 0.15 mV (0.05% of full scale) below its level with the bare pin. A capacitor of 100 pF to 1 nF behind the host's source resistance (1 kOhm in every bench) is recommended. Channels that share one VCM add their packets.

### Sampling OUT

OUT is joined to the filter's buffer in T1 and held on the hold capacitor and its load in T2. It steps at each CLK rise, by at most 0.49 mV at the three corners, and is within 0.3 mV of its late-T1 level 0.80 us after the rise. In T2 it moves by at most 3.4 uV from 0.1 us after the fall to 0.1 us before the next rise (vcm_pin, the four inputs above at tt, ss_cold and ff_hot). OUT can therefore be sampled at any time from 1 us after a CLK rise until the next rise, and the last microseconds of T2 are the quietest. In T2 nothing drives OUT, so the load on OUT must draw no charge then: a switched-capacitor ADC input should sample OUT in the second half of T1 and hold at the CLK fall. OUT's load in every bench is 2 pF, and other loads were not run.

### READY

READY is the host's sign that OUT may be read. ctrl counts CLK rising edges from the event, the event's own edge included where it is a rise, and READY rises at the edge N given below. The counts are those that ctrl's self-checking testbench (tests/ctrl/ctrl_tb.sv, the ctrl_sim bench of every CI run) requires of the RTL around the real-number model.

| event | READY falls | N, 100 MOhm | N, 1 GOhm |
|---|---|---|---|
| PD high | at once, ctrl cleared | 17 from BIASOK's rise after PD's fall | 63 |
| supply ramp with PD low | held low while BIASOK is low | 17 from BIASOK's rise | not run |
| RANGE change in a T1 | at once | 17 | 62 |
| RANGE change in a T2 | at once | 18 | not run |
| clock stopped with CLK low | at LOST, 17.6 to 27.2 us after the last edge | 18 from the restart's first edge (a rise) | 63 |
| clock stopped with CLK high | at LOST | 17 from the rise after the restart's first edge (a fall) | not run |
| over-range, VO within 0.19 V of a rail at the end of a T2 | with OVR, at the next CLK fall | 15 from OVR's fall | 60 from OVR's fall |
| one missing CLK period at 3 nA | with OVR, at the CLK fall after the long T2 | 15 from OVR's fall | not run |

At 100 kHz the delay is (N - 1) x 10 us plus the time from the event to the first rising edge. In the whole-circuit benches READY rises 70.2 to 80.1 us after OUT has settled within 1%, after a supply ramp, after PD release and after a restart, and OUT stays within 0.52% of its final value whenever READY is high after an overload or a missing period (table of characteristics). After a 1 ms clock stop READY falls 14 to 29 ns before OUT leaves its 1% band.

A CLK gap shorter than the clock-loss timer's trip that leaves VO inside the thresholds is not flagged. OUT then carries the extra charge of the longer T2 for the cycles that the loop needs to settle, with READY high. The host must keep CLK's period, or drop the readings of the cycles that follow a gap. Gaps at currents below 3 nA were not run.

### Over-range flag

The over-range cell compares VO with two thresholds at the end of each T2, where VO's excursion is largest, and holds the result until the next decision. The thresholds come from a poly ladder whose diode branches make them follow VDD about a third as much as a plain string would. Their levels (overrange bench, schematic) are:

| threshold | tt, 1.80 V | ss_cold, 1.62 V | ff_hot, 1.98 V | limit |
|---|---|---|---|---|
| low, from VSS | 0.1949 V | 0.1887 V | 0.1956 V | 0.17 to 0.21 V |
| high, from VDD | 0.1944 V | 0.1897 V | 0.1938 V | 0.17 to 0.21 V |

With mismatch the comparators' offsets have a sigma of 3.6 to 5.1 mV, so that the thresholds of 30 samples lie within 0.1865 to 0.2063 V at tt but leave 0.17 to 0.21 V at the crossings ff, 1.62 V, 70 C and ff, 1.98 V, 0 C (doc/crossings.md, signoff/pending). The cell draws 2.7 to 5.9 uA while running and 0.09 to 0.46 nA in power-down, and its decision moves VO by at most 1.4 mV through a 20 kOhm source. PD and HOLD clear it, so OVR is low in power-down, in the wake-up hold and while the clock is lost.

At full scale with the MIM capacitors low at 1.62 V, where VO's excursion is largest, OVR stays low at +-3.00 nA in all 30 mismatch samples at 0 C and 70 C, and rises between 3.6 and 3.8 nA at 0 C (doc/crossings.md). At +-3.5 nA VO ends T2 0.207 V from VSS and 0.205 V from VDD there, inside the thresholds, and OVR stays low. The amplifier is still linear at that swing. At a T1 duty below 0.5 the T2 excursion is longer, so at 1.62 V OVR can rise below full scale; no such run was made.

### Power-up

With PD low while VDD ramps, BIASOK holds ctrl cleared and clkgen's phases in T2 until the bias loop conducts and VDD is high enough for the logic. BIASOK compares a copy of the loop current with about 0.46 of its nominal value and checks VDD against the sum of an nfet's VGS and a pfet's VSG, and it rises after a delay of 1 to 3 us from a 20 nA source into 45 fF. In a 1 ms ramp it rises with VDD at 1.35 V at tt, 1.45 V at ss_cold and 1.21 V at ff_hot, with the loop at 95%, 98% and 91% of its final current. With the loop forced to its zero-current point BIASOK stays below 37 mV, in a 10 us ramp, a 1 ms ramp and a PD release (benches/blocks/bias_ok.sp, bias schematic). The core then starts from the hold as after a PD release.

In the powerup bench (VDD from 0 to its corner value in 20 us, PD low, CLK running with its amplitude following the supply, 3 nA into IN throughout), OUT settles to 1% 90.5 to 90.7 us after the ramp's end, READY rises 70.2 to 80.0 us after that, and OUT is within 0.16% of its final value whenever READY is high. A 10 us ramp gives the same at the six corner crossings (doc/crossings.md).

READY rises at least 160 us after BIASOK, and BIASOK rises with VDD at 1.18 to 1.47 V. In a ramp that is still rising then, READY is not a valid sign: with a 1 ms ramp READY rises 760 to 940 us into the ramp at five of the six crossings, and while VDD still rises OUT dips at each T1 start by up to 14% of the signal. A ramp is covered if VDD goes from 1.18 V to its final value within those 160 us, which at 1.98 V holds for ramps from 0 V of up to about 0.4 ms. With a slower ramp the host must hold PD high until VDD has reached its value, or ignore READY until then. Holding PD high through the ramp and releasing it later works as a PD release does (benches/blocks/clkgen_powerup.sp, at tt only).

### Choosing a range

Full scale is +-3 nA on 100 MOhm and +-0.3 nA on 1 GOhm, both with OUT = VCM +- 0.3 V. Linearity beyond full scale is shown on the model only, so a reading with |OUT - VCM| above 0.3 V is over range. A host that tracks the current can start on 100 MOhm, change to 1 GOhm when the current read on 100 MOhm falls below 0.15 nA, and change back when |OUT - VCM| on 1 GOhm exceeds 0.27 V (0.27 nA). The band of 0.15 to 0.27 nA is wider than the two ranges' worst offsets added (39.7 and 22.5 pA, table of characteristics), so a current near the boundary does not toggle the range. Readings count only with READY high, and each change costs 62 edges (about 620 us) to 1 GOhm and 17 or 18 edges (about 175 us) back, so a change should rest on the mean of several readings. On 1 GOhm the input offset is smaller (-14.0 to +22.5 pA on the model against -39.7 to +38.7 pA on 100 MOhm), and the input noise at 10 Hz is estimated at 16.8 to 17.8 fA/rtHz.

## Characteristics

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

The offset's mean and sigma are +1.8 and 10.7 pA at tt, +3.6 and 11.3 pA at ss_cold and +4.1 and 10.2 pA at ff_hot. Without mismatch the offset bench reads +2.7 pA at tt (`signoff sim signoff/picoamp.toml offset --corner tt --samples 0` at commit 50d6234). The bench takes the offset and the signal as the least-squares limits of their windows' settling cycles (doc/failures.md). The model's 1 GOhm offset has a mean of +3.9 to +6.3 pA and a sigma of 5.4 to 6.2 pA over the three corners, each sample divided by its own model transimpedance on 1 GOhm (859.9 to 862.6 MOhm at ss_cold, 1005.7 to 1009.0 at tt and 1182.1 to 1193.0 at ff_hot). The noise figure is an estimate, because ngspice has no periodic noise analysis: the bench adds the sampled kT/C charge of C1 to the amplifier noise from .noise, carried to the input.

The offset's stretch row is missed. Its spread is mismatch, with a sigma of 10.2 to 11.3 pA, and at these means +-30 pA as |mean| + 3 sigma needs a sigma below about 8.6 pA. No trim or chopping is built. The stretch row gates nothing, and every CI run prints it.

Settling after a RANGE edge misses the project's 400 us row at ff_hot, at 407.5 us. The 1 GOhm loop leaves about 0.89 of its error after each cycle (Cf/(Cf + x C1)), and an edge from 100 MOhm to 1 GOhm leaves OUT 90% short of its new value, so OUT needs some 39 cycles to come within 1%; it moves once a cycle, so the figure steps by 10 us. READY rises 62 edges after the edge, once OUT has settled, so a reading taken with READY high is not affected.

## Real-number model

model/picoamp.sv is a real-number SystemVerilog model run in Icarus Verilog (doc/model.md). Its parameter file is written at each corner by the command bench `model` (scripts/characterise.py), which simulates block benches under benches/model: the drawn core and the filter with ideal phases (x, C1, Cf, the loop pole, the T1 time constant, the injected charge and the filter's gain and pole), the amplifiers as followers (their offsets), the main amplifier's open-loop gain and output range, one unit of each MIM size, and clkgen's clock-loss delay. The same bench then compares the model's steady-state OUT at 3 nA on 100 MOhm with a transistor run of the whole circuit at the same corner.

Characterised figures at the three corners, from the model bench of the CI run of commit fecfa3c (`make model-params` runs the same `signoff sim signoff/picoamp.toml model --corner CORNER`; core extracted, bias, scf and clkgen schematics):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| main amplifier gain K | 18,504 | 17,020 | 19,106 |
| C1 measured (drawn, from the extraction) | 137.0 fF (136.6) | 159.5 fF (159.2) | 116.8 fF (116.5) |
| Cf from the loop pole (drawn) | 75.7 fF (83.0) | 84.9 fF (96.3) | 67.0 fF (71.1) |
| x on 100 MOhm / 1 GOhm | 0.738 / 0.0737 | 0.741 / 0.0739 | 0.736 / 0.0732 |
| T1 charge-transfer time constant | 1.68 us | 1.79 us | 1.49 us |
| VO range (70 dB of gain) | +-0.70 V | +-0.65 V | +-0.80 V |
| loop pole on 100 MOhm, filter pole, filter gain | 0.428, 0.105, -1.019 | 0.418, 0.105, -1.017 | 0.438, 0.110, -1.016 |
| model transimpedance, +-full scale, 100 MOhm / 1 GOhm | 100.53 / 1007.1 MOhm | 85.99 / 860.9 MOhm | 118.02 / 1185.8 MOhm |
| model_agreement: OUT at 3 nA, model against transistors (limit 6 mV) | 0.53 mV | 0.91 mV | 2.08 mV |

At tt and 3 nA the model reads 302.25 mV and the whole circuit 301.73 mV; at ff_hot 354.68 and 356.76 mV, where the model's 2.1 mV shortfall is the largest of the three corners and stays inside the 6 mV limit. The model's own rows at tt, model_tz_100m and model_tz_1g (the specification's typical limits of 90 to 110 and 900 to 1100 MOhm), are met with 100.53 and 1007.1 MOhm. Cf is read from the loop's pole per cycle, Cf/(Cf + x C1), and comes out 6 to 12% below the drawn value, most likely because T1's time constant is about a third of T1 and the fitted pole also holds the charge that T1 leaves on the input node. This was not isolated. The zero-input levels and the filter's gain come from least-squares limits of several cycles of the ideal-phase bench, with the loop pole as the known ratio (`settled_limit` in scripts/measure.py, called by scripts/characterise.py). The model's offset on 1 GOhm over 30 fixed-seed samples (offset_1g_model, limit +-100 pA as |mean| + 3 sigma) is given in the table of characteristics.

The sweeps run the model at the three corners, each against the nameplate:

| sweep | result (model) | transistor check at tt, +-3 nA square wave, core extracted | model at the same point |
|---|---|---|---|
| T1 duty 0.10 to 0.60, 3 nA, 100 kHz (doc/sweep_duty.csv) | at tt within 0.3% of its duty-0.5 error (+0.32%) from duty 0.25 up, and +2.60% at duty 0.10; the other corners follow their capacitor corners | duty 0.10: 101.41 MOhm; duty 0.30: 100.65 MOhm; duty 0.50: 100.56 MOhm | 102.60 MOhm; 100.47 MOhm; 100.32 MOhm |
| fs 50 to 200 kHz (doc/sweep_fs.csv) | follows 1/(x C1 fs) | 150 kHz: 67.02 MOhm; 200 kHz: 50.28 MOhm | 66.88 MOhm; 50.19 MOhm |
| linearity, +-full scale on both ranges, 11 or more points (doc/sweep_linearity.csv) | deviation from the best line below 1e-10 % of full scale at every corner: the model holds no nonlinear term inside VO's range | not run on the transistors | |

The transistor checks are five one-off runs of the gain100 bench at tt with the duty or the clock period changed (`signoff sim signoff/picoamp.toml gain100 --corner tt --samples 0 --at duty=0.1`, and `duty=0.3`, `duty=0.5`, `period=6.6667u`, `period=5u`, run at commit 758e1f5). The model reads 0.18 to 0.24% below the transistors at duty 0.30 and 0.50 and at 150 and 200 kHz; the model's point is its steady state at 3 nA DC, the transistors' a +-3 nA square wave. At duty 0.10 the model reads 1.2% higher than the transistors: T1 is then 1 us, about one charge-transfer time constant, and the model leaves the charge not transferred by the end of T1 on the input node until the next T1, while the real amplifier settles part of it during T2. VO does not reach its range limit at duty 0.10 at tt in either.

## Area and power

The core's bounding box from LVS is 309.7 x 74.9 um = 23,197 um2 (`signoff run signoff/core.toml`, doc/core_layout.png). bias, scf and clkgen are not drawn. ctrl places in a 40 x 40 um core at 46% utilisation in the stock flow (flow/ctrl.sh). The active supply current is 59.7 uA at tt (the step bench), 0.11 mW at 1.8 V, of which the over-range cell draws 4.0 uA and BIASOK about 0.4 uA. The power-down current is 13.0 nA at ff_hot with the clock running (the ipd bench, which integrates the supply's charge on 10 pF from 50 to 100 us). ctrl's clock is gated off while PD is high, so its flops no longer see the CLK edges that drew about 47 nA in the first version.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must turn a passing row into a failing one.

| fault | slip | caught by |
|---|---|---|
| tests/faults/output_switch_phase.patch | the filter's output switch driven by T2 instead of T1 | ripple row (signoff/picoamp.toml) |
| tests/faults/range_unit_on_c2.patch | one range unit drawn as a C2 unit, its bottom plate on VSS | LVS of the core (signoff/core.toml) |
| tests/faults/range_unit_on_c3.patch | one range unit listed with the fixed C3 group in both schematic and layout, so LVS matches | the model's 1 GOhm transimpedance row (807 MOhm at tt against 900 to 1100) |
| tests/faults/ctrl_count_short.patch | ctrl's counter compares one cycle short on 1 GOhm | ctrl's self-checking testbench (ctrl_bench row) |
| tests/faults/overrange_ladder_top.patch | the over-range ladder's top resistor given the bottom resistor's line, as a copied line would | the high threshold row (0.258 V at tt against 0.17 to 0.21) |

## Plots

All three are from the transistors with the core extracted at tt, in the CI run of commit 50d6234 named above, drawn by scripts/plot_datasheet.py (`make datasheet-plots PLOT_RUNS=...`). OUT is drawn against the mean of VCM, because VCM's pin moves for about a nanosecond at each CLK fall (Integration, reference pin).

![+-3 nA square wave](plots/square_wave.png)
![3 nA step](plots/step.png)
![wake-up](plots/wake.png)

The model sweeps (`make sweep-duty`, `make sweep-fs`, `make sweep-linearity`, parameters from `make model-params`):

![duty sweep](sweep_duty.png)
![clock-rate sweep](sweep_fs.png)
![linearity](sweep_linearity.png)

The layout of the core (layout/core.py, drawn by `make layout`; the picture by `make layout-plot`):

![core layout](core_layout.png)

## Untested conditions

- T1 duties other than 0.5 and clock rates other than 100 kHz at ss_cold and ff_hot on the transistors. They are shown on the model at three corners, and on the transistors at tt only, at five one-off points (duty 0.10, 0.30 and 0.50 at 100 kHz, and 150 and 200 kHz at duty 0.5, commit 758e1f5).
- The model sweeps, four of their five transistor points and the corner crossings other than the phase-margin and ota_follower rows were run before the OTA's Miller network became 36 kOhm and 3.54 pF at commit fecfa3c, which lowered T1's crossover on 100 MOhm from 146 to 89 kHz at tt. They were not rerun. The duty 0.10 point was, and reads 101.51 MOhm against 101.41 MOhm before (`signoff sim signoff/picoamp.toml gain100 --corner tt --samples 0 --at duty=0.1` at commit fecfa3c).
- Linearity over full scale is shown on the model only.
- A detector capacitance other than the bench's 1.25 pF plus 5 pF, and any detector leakage.
- A VCM source impedance other than 1 kOhm (with 100 pF or 1 nF at the pin at tt only), and noise on VCM.
- CLK jitter, CLK edges slower than 5 ns, inputs between the levels of the Integration section, and the thresholds of ctrl's standard cells.
- An OUT load other than 2 pF.
- A supply ramp with PD high in the whole circuit (clkgen's block bench at tt only), and supply ramps other than 10 us, 20 us and 1 ms with PD low.
- A supply that dips below BIASOK's trip and returns without reaching 0 V.
- CLK gaps shorter than the clock-loss trip at currents below 3 nA, and T1 duties other than 0.5 with a current near full scale, where OVR can rise below full scale at 1.62 V.
- OVR and READY after an over-range on 1 GOhm in the whole circuit (ctrl's testbench on the model only).
- Temperature outside 0 to 70 C, and supplies outside 1.62 to 1.98 V.
- Mismatch in the corner crossings, except the 30 samples of the full-scale OVR run (doc/crossings.md), and mismatch of the 1 GOhm offset on the transistors (the model carries it).
- Noise beyond the .noise estimate: ngspice has no periodic noise analysis.
- Layout of bias, scf, clkgen and ctrl: they are schematics with estimated wire loads, and ctrl's routed layout is not simulated.
- Radiation, ESD, latch-up, ageing and packaging.

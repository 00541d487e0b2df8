# skarn-picoamp

skarn-picoamp is a switched-capacitor DC current amplifier (electrometer) for the ion-current channel of a mass-spectrometer readout chip, in SKY130. It converts a current into IN to a voltage at OUT with a transimpedance of 100 MOhm (RANGE = 0) or 1 GOhm (RANGE = 1) at a 100 kHz clock, and it is power-gated between scans by PD.

A two-stage Miller OTA holds IN at a virtual ground. Its feedback is an integrating capacitor Cf in parallel with a switched capacitor C1, which is charged in T1 from the tap of a C2/C3 divider on the OTA output and emptied in T2, so that the feedback resistance is R = 1/(x C1 fs) with x = (K C3 + C2 + C3)/(K (C1 + C2 + C3)). The technique and its equations are those of H. Higa, R. Onaga and N. Nakamura, "A Very Low Level dc Current Amplifier Using SC Circuit: Effects of Parasitic Capacitances and Duty Ratio on Its Output", Open Journal of Applied Sciences 4 (2014), Section 2.2. RANGE moves 18 of the 40 divider units between the C3 and C2 groups (x = 0.39 or 0.04). A damped SC integrator samples the OTA output at the end of each T1 (Section 2.3 of the same paper), inverts it once more and drives OUT in T1, so that V(OUT) - V(VCM) = +R I(IN).

```
                  +------------------ Cf (3 units) ------------------+
                  |                                                  |
  detector --> IN +--(-)\                                            |
                  |       ota >--------------------------+--- VO --> scf --> OUT
          VCMF -------(+)/                               |     (Cs 18, Cd 18, Ch 2 units,
                  |                                     S12 T1      buffer ota, sout T1,
                  +-- S11 --+-- C1 (10) --+-- S13 --b----+ C3 group  hold 10 units)
                     T1     |             |    T1   |  (2 + 18 range units)
                           S21           S24        C2 group (20 units) to VSS
                           T2            T2         S22 b to VCM in T2
                           VCM           VCM

  CLK, PD --> clkgen --> P1, P1B, P2, P2B, HOLD        bias --> IBM, IBB, VCMF, VCMFB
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

After PD falls, the amplifiers start at once but are held as followers, with Cf and the filter empty, until the second CLK rising edge. The first T1 starts at that edge.

## Results

Every figure below is from the schematic (transistors, with junction areas and estimated wire loads, no extracted layout), from the run `signoff run signoff/picoamp.toml` of the committed design on this machine (signoff 1.6c, ngspice 45), which ends SIGNOFF OPEN. Nothing here comes from an extracted layout or from the model, neither of which exists yet. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high), ff_hot (1.98 V, 70 C, res and cap low) and the same two extremes with nominal capacitors (_cnom).

| figure | limit | result | corners |
|---|---|---|---|
| gain error, 100 MOhm, +-3 nA, 0.5 ms | within +-3% | -0.21 to -0.20% | tt, ss_cold_cnom, ff_hot_cnom |
| gain error, 1 GOhm, +-0.3 nA, 2 ms | within +-6% | -0.47 to -0.40% | tt, ss_cold_cnom, ff_hot_cnom |
| transimpedance, 100 MOhm range, after wake | 90 to 110 MOhm at tt | 99.8 MOhm | tt |
| transimpedance, 1 GOhm range, after a RANGE change | 900 to 1100 MOhm at tt | 997 MOhm | tt |
| absolute transimpedance, 100 MOhm range | 70 to 130 MOhm | 84.4 to 119.1 MOhm | all five |
| absolute transimpedance, 1 GOhm range | 700 to 1300 MOhm | 846 to 1180 MOhm | all five |
| rise time 10-90%, 3 nA step | at most 40 us | 30.0 us | tt, ss_cold, ff_hot |
| ripple at OUT, 3 nA | at most 10 mV | 0.53 to 0.73 mV | tt, ss_cold, ff_hot |
| active supply current | at most 150 uA | 55.1 uA | tt |
| phase margin, main OTA, T1 (both ranges) | at least 55 deg | 82.9 to 83.6 deg | tt, ss_cold, ff_hot |
| phase margin, main OTA, T2 | at least 55 deg | 84.4 to 85.1 deg | tt, ss_cold, ff_hot |
| phase margin, buffer OTA (worse phase) | at least 55 deg | 82.5 to 85.7 deg | tt, ss_cold, ff_hot |
| bias start-up (PD release and supply ramp) | at most 20 us | 1.2 to 3.5 us | tt, ss_cold, ff_hot |
| wake settling to 1%, 3 nA | at most 150 us | 83.1 us | tt, ss_cold, ff_hot |
| power-down current, clock running | at most 200 nA | 4.1 nA (analog cells and clkgen only) | ff_hot |
| input offset, 100 MOhm, mean +- 3 sigma, 30 samples | within +-100 pA | -42.9 to +41.4 pA (sigma 10.7 to 14.1 pA) | tt, ss_cold, ff_hot |
| input offset, stretch | within +-30 pA | missed at all three (worst -42.9 pA) | tt, ss_cold, ff_hot |
| input noise at 10 Hz, 1 GOhm, estimate from .noise | at most 30 fA/rtHz (stretch) | 21.9 to 24.2 fA/rtHz | tt, ss_cold, ff_hot |

The power-down figure leaves out the control logic, which is not built yet. The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench adds the sampled kT/C charge of C1 to the amplifier noise from .noise, carried to the input through C1 fs (C2 + C3)/(C1 + C2 + C3).

Other figures printed by the same run: the OTA output VO swings between 0.45 and 0.77 V at tt with 3 nA (VCM = 0.9 V), and in a separate `signoff sim ... step --corner ss_cold_cnom` run it reached 0.365 V, 0.445 V below VCM. The systematic offset, from `signoff sim signoff/picoamp.toml offset --corner tt --samples 0`, is -0.44 pA.

The whole circuit at tt takes 0.92 CPU seconds for each 10 us clock cycle (22.9 s of ngspice user time for the 250 us step bench with trtol = 1, one thread). A whole `signoff run` takes about 8 minutes on 8 cores (62 CPU minutes).

Still open, and listed in signoff/pending: the real-number model and its two rows, the control logic with its bench and OpenROAD flow, the clock-loss timer, the drawn and extracted core, the four planted faults, the corner crossings and the datasheet.

## Use

Two commands do all the set-up and checking, from the repository's root:

| command | what it does |
|---|---|
| `make demo` | runs a +-3 nA square wave of 0.5 ms period on the 100 MOhm range at tt and prints the transimpedance and its error |
| `make test` | runs the measurement tests (pytest), prints signoff/pending, and runs `signoff run` whole on each configuration in signoff/ |

`.ci/run` installs the Python packages and make, then runs `make test`.

The project needs `signoff`, the sign-off tool of this workplace, and ngspice 45 with the sky130A PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| path | contents |
|---|---|
| analog/ | one subcircuit a file: bias, reffilter, ota, tgate, feedback, core, filter, scf, clkgen, and the top level picoamp |
| benches/ | the whole-circuit decks that the rows name, and fixture.spice, the detector, supply, reference, clock and load that every transient deck shares |
| benches/blocks/ | block testbenches of bias, ota and clkgen, run by hand with `ngspice -b` |
| scripts/measure.py | the measurements of the transient benches, run by signoff after each deck |
| tests/ | tests of the measurements; inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| doc/ | the design review table and the design failures met |

Every bench drives the circuit through the detector model of the specification (a voltage ramp through 10 kOhm into 1.25 pF at IN, 5 pF from IN to VSS), CLK, PD and RANGE through 500 Ohm with 5 ns edges, VCM through 1 kOhm from VDD/2 and VDD through 1 Ohm, and loads OUT with 2 pF. The pm bench freezes each phase by holding P1, P1B, P2 and P2B at DC and measures each amplifier's loop gain by a series voltage injection at its output.

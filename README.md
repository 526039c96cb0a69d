# sweepgain-if-balun

An IF variable-gain amplifier for the IF strip of a receiver, built from SKY130 1.8 V devices. It takes a single-ended signal from the preceding mixer, DC-coupled at a common mode of 0.8 to 1.0 V, and gives a balanced differential output with 15 dB of gain to 150 MHz. A 3-bit code sets the gain in steps of about 3 dB over about 21 dB (20.41 dB at worst, extracted core, `signoff run signoff/ifvga.toml`). The design follows the amplifier of "A 2-V CMOS IF Amplifier with Improved Single-to-Differential Signal Converter" (Palmisano and Pennisi, Section 2 and Fig. 2).

The input is an NMOS pair with folded diode loads. Its idle gate is held by a feedback bias loop, an OTA that senses the output difference and integrates on C1, so the loop cancels the pair's offset at DC. C1 returns to the output of an inverting follower, so at IF the idle gate is driven in antiphase and the gain nearly doubles. The code steers a tail current between the pair and the fixed load currents, so the supply current does not move with code. A thermometer decoder turns one unit of the tail on or off for each code step. Every unit's gate stays on the DAC's bias line, and each unit reaches the tail through a series switch whose gate its decoder gate drives through starved devices, so the unit's drain charge reaches the bias line slowly and a code that is wrong for a few nanoseconds while the pins change apart moves no unit. The units are sized for steps of about 3 dB, and the OTA's tail current doubles every two codes down, so the loop settles at every code about as fast as at the top code.

EN switches the IP off. With EN low every bias line is clamped, the reference current runs to VSS, and a switch in the loop holds the idle gate at IN. When EN rises, and once the supply is above about 1.5 V, a delay timed by a bias current lets the follower settle before the switch opens. Each code pin and EN has a pull-down mirrored from one leg in the bias block that runs from the supply alone, so a pin that its driver lets go reads low with the IP on or off.

## 1. Block diagram

The four leaf blocks and the nets between them are shown below.

```
IREF, EN -> [ifvga_bias] --NB, PB, PB3--> core       --IBD, PDN--> [ifvga_dac] --OTAB--> loop
                  |  PRESET --------------------------------------------------> loop
IN -----> [ifvga_core: M1 | M2 pair, M3 M4 diodes, 2x IB2 ; M9 M10 follower, IB3, IB4, C2] ---> OUTP, OUTN
               TAIL ^          IDLE ^            | FOLLOW                            |
CODE[2:0] -> [ifvga_dac] --TAIL    [ifvga_loop: OTA, C1, preset switch, FOLLOW load] <-- OUTP, OUTN, IN
```

The pins of the top cell ifvga (cells/ifvga.spice), in port order VDD VSS IN OUTP OUTN CODE2 CODE1 CODE0 EN IREF, are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | signal, DC-coupled at 0.8 to 1.0 V |
| OUTP, OUTN | output | differential output, OUTP in phase with IN; each drives 150 fF |
| CODE2, CODE1, CODE0 | input | static CMOS gain code, a floating pin reads 0 |
| EN | input | static CMOS enable, high is on, a floating pin reads 0 |
| IREF | input | 10 uA reference current into the pin, clamped near VSS while EN is low |

## 2. Results

The binding rows are given below from `signoff run signoff/ifvga.toml`, which simulates the core from the capacitance extraction of its drawn layout (doc/layout.rst) and the loop, DAC and bias block from their schematics, with the estimated wiring between the blocks in the top cell. Each row gives the worst value over the five corners of the specification and both ends of the input common mode. The mismatch rows take 20 fixed seeds at every corner and both VCM ends. signoff labels each row "met on the schematic" because three of the four blocks are schematics, and its notes name the core as extracted.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Gain at 50 MHz, code 7 | at least 15 dB | 16.43 dB | ss_cold, VCM 0.8 V | extracted core | met |
| Upper -3 dB frequency, code 7 | at least 150 MHz | 178.1 MHz | ss_hot, VCM 1.0 V | extracted core | met |
| Lower -3 dB frequency, every code | at most 5 MHz | 3.66 MHz | ff_cold, VCM 1.0 V | extracted core | met |
| Bias-loop phase margin, every code | at least 60 deg | 83.9 deg | ff_hot, VCM 1.0 V | extracted core | met |
| Gain range, code 0 to 7 | at least 18 dB | 20.41 dB | ss_cold, VCM 0.8 V | extracted core | met |
| Smallest gain step | at least 0 dB | 2.87 dB | ss_cold, VCM 0.8 V | extracted core | met |
| Amplitude imbalance | at most 0.5 dB | 0.086 dB | ff_hot, VCM 0.8 V | extracted core | met |
| Phase imbalance | at most 5 deg | 0.59 deg | ss_cold, VCM 0.8 V | extracted core | met |
| Amplitude imbalance, 20 seeds | at most 0.5 dB | 0.241 dB | ff_cold, VCM 0.8 V, seed 20 | extracted core | met |
| Phase imbalance, 20 seeds | at most 5 deg | 0.90 deg | ss_cold, VCM 0.8 V, seed 19 | extracted core | met |
| Input impedance at 100 MHz | at least 5 kohm | 10.47 kohm | ff_cold, VCM 1.0 V | extracted core | met |
| Supply current, any code | at most 0.6 mA | 0.538 mA | tt | extracted core | met |
| Tone gain after power-up, typical | at least 15 dB | 17.88 dB | tt | extracted core | met |
| Tone gain after power-up | at least 15 dB | 16.41 dB | ss_cold, VCM 0.8 V | extracted core | met |
| Model against transistors, gain at 50 MHz, any code | at most 0.5 dB | 0.045 dB | ff_hot | model against extracted core | met |
| Input noise at 50 MHz (stretch) | at most 12 nV/rtHz | 9.75 nV/rtHz | tt | extracted core | met |
| Output 1 dB compression (stretch) | at least 200 mV | 315 mV | tt | extracted core | met |

The project's own rows, also in signoff/ifvga.toml, are given in the following table from the same run.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| step_dip: gain fall on a one-code step | at most 0.3 dB | 0.19 dB | ss_cold | extracted core | met |
| step_dip_mismatch: the same, 8 seeds at every corner | at most 0.3 dB | 0.46 dB | ff_cold, seed 3 | extracted core | unmet, in signoff/pending |
| step_settle: time to 0.5 dB of the new gain | at most 0.3 us | 0.18 us | ss_cold | extracted core | met |
| step_skew: fall on a step with the pins 1 or 5 ns apart | at most 1 dB | 0.18 dB | ss_cold | extracted core | met |
| step_spread: a one-code step against the mean step | at most 1 dB | 0.083 dB | ff_cold, VCM 1.0 V | extracted core | met |
| power_down_current: VDD and every pin but IREF, EN low | at most 1 uA | 0.54 uA | ff_cold | extracted core | met |
| pin_release: a pin let go from high, to below VDD/3 | at most 5 us | 3.13 us | ss_hot, EN low | extracted core | met |
| startup: 10 ns supply ramp, EN tied high, codes 0 and 7 | at most 3 us | 2.10 us | ss_cold, code 0 | extracted core | met |
| wakeup: EN rising after a ramp with EN low, codes 0 and 7 | at most 3 us | 2.22 us | ss_cold, VCM 1.0 V, code 0 | extracted core | met |
| preset_kick: IDLE against IN while PRESET is high | at most 20 mV | 17.0 mV | ss_cold | extracted core | met |
| model_band: model against transistors, 2 to 200 MHz, any code | at most 0.5 dB | 0.045 dB | ff_hot | model against extracted core | met |
| hd2: second harmonic, 200 mV peak differential out, code 7 | at most -35 dBc | -22.1 dBc | ss_cold (tt -23.8 dBc) | extracted core | unmet, in signoff/pending |

The preset switch holds IDLE within 20 mV at every corner. FOLLOW's rise on waking pulls IDLE through C1, and an 8.3 pF load switched onto FOLLOW while PRESET is high, with IB3's line brought up with PB in that time, keeps the pull at 17.0 mV at ss_cold (doc/failures.rst, item 33). Under mismatch the steps between the lowest codes are the weak point. The sign-off row's 8 seeds on the extracted core fall 0.46 dB at ff_cold (seed 3, the step from code 2 to 1), and the core's schematic with the same 8 seeds falls up to 1.53 dB at ss_cold on the step from code 0 to 1; both stand in signoff/pending (doc/datasheet.rst, Section 7.5, and doc/failures.rst, item 35).

The second harmonic comes from the follower's drive of M2 (doc/failures.rst, item 21). Three cures were run and recorded in runs/hd2, and none fits the S9 headroom rule at ss_cold, the 0.55 mA budget and the supply rejection together, so the row stays in signoff/pending with its best figure, the circuit as it is.

`make signoff` also runs signoff/ifvga_core.toml, which holds the drawn core to the kit's KLayout and Magic rules, LVS and the row core_bandwidth_high (the upper edge at ss_hot with the extracted core, limit 150 MHz).

The design margins that no row states are given in the following table. The targets are those of the architecture, held with the estimate that stood for the core's wiring before it was drawn, and the 200-seed aim is that every seed meets the binding limits.

| Margin | Target | Worst | Where | Source, run |
|---|---|---|---|---|
| Upper edge, before drawing | at least 170 MHz | 168.7 MHz, missed | ss_hot, VCM 1.0 V | schematic with the core's wiring estimate, `make schematic-margins` (runs/schematic_margins.md) |
| Gain, before drawing | at least 16.5 dB | 16.47 dB, missed | ss_cold, VCM 0.8 V | the same run |
| Supply current | at most 0.55 mA at tt | 0.538 mA | tt | extracted core, `signoff run signoff/ifvga.toml` |
| Loop unity-gain frequency against code 7's, any code | within a factor of 2 | 0.61 to 1.0 | ff_hot, code 0 | extracted core, loop bench of the same run |
| Switch drop in the DAC, code 7 | at most 3 mV | 2.0 mV | ss_cold, VCM 0.8 V | schematic, operating point (doc/failures.rst, item 28) |
| IBD move on a one-code step | at most 1.5 mV | 1.17 mV | ff_hot | DAC block bench with the tail held behind 300 ohm |
| Gain, 200 seeds | at least 15 dB every seed | 15.62 dB (sigma 0.37 dB) | ss_cold, VCM 0.8 V, seed 19 | extracted core, `make mismatch` (runs/mismatch.txt) |
| Upper edge, 200 seeds | at least 150 MHz every seed | 167.6 MHz | ss_hot, VCM 1.0 V, seed 93 | extracted core, `make mismatch` |
| Amplitude imbalance, 200 seeds | at most 0.5 dB every seed | 0.292 dB (sigma 0.064 dB) | ff_cold, VCM 0.8 V, seed 83 | extracted core, `make mismatch` |
| Output DC offset, 200 seeds, untrimmed | none | 17.8 mV (sigma 3.7 mV) | ff_hot, VCM 0.8 V, seed 155 | extracted core, `make mismatch` |

The upper edge and the gain before drawing both miss the architecture's targets, by about 0.8% and 0.03 dB. The units at 0.75 um lose a little tail current to the drain voltage at ss_cold, and the 3% that they carry above the diode ratio for it takes a little of the output pole at ss_hot (doc/failures.rst, item 28); the switch of FOLLOW's wake-up load puts its drain on FOLLOW and took 0.7 MHz more (doc/failures.rst, item 33). The extracted core, whose wiring the estimate stood for, gives 178.1 MHz at ss_hot and 16.43 dB at ss_cold. Both targets stand in signoff/pending.

The full records are runs/crossings.txt (every block at the crossings of the specification's ranges, and every whole-circuit group, the pins and the EN and supply sequences at every corner, 255 of 264 runs passing, the nine misses being the 100 us supply ramps with EN tied to VDD, Section 7.7 of the datasheet), runs/headroom.txt (operating-point margins), runs/mismatch.txt, runs/schematic_margins.md and runs/crossings_first_release.txt (the first release's). What is still open is listed in signoff/pending, which CI prints.

The datasheet, doc/datasheet.rst, gives every row at every corner, the gain of every code, the stretch rows, supply rejection, overload recovery, the reference-current and common-mode ranges, and a comparison with the RC-biased input stage that the IP replaces. Its records are runs/model.txt (the model at every corner against the transistors), runs/user.txt and runs/compare.txt, and its plots come from `make plot-runs` and `make plots`.

## 3. Model

The model (model/ifvga.py) gives the gain, imbalance and noise from the design's terms, A = (1 + k d - e) A1 / (1 + T_IF) with A1 = gm1/gm3, T_IF = A1 Gm Z_IDLE, the follower gain k = gm9/gm10 with its corner, the share d of FOLLOW that reaches the idle gate, the pull e of IN on the idle gate through M2's own gate, the output and follower poles, the OTA's Gm at each code, and the tail's common-mode leak. The tail current of code n is the sum of the DAC's units 0 to n, each taken as the step in tail current when its line turns on at that code's tail voltage. The OTA's transconductance, the admittances of IDLE, FOLLOW and C1 and M9's drive are taken over frequency from their block runs (20 points a decade, interpolated in log frequency), not fitted at one point. The model bench (`model` in signoff/ifvga.toml, `python3 -m model.bench`) runs the block decks of benches/model through each corner's models and netlist (the extracted core included), fits the model, and runs the whole circuit by AC at every code at 2, 5, 20, 50, 100, 150 and 200 MHz. It prints the largest gain difference at 50 MHz as gain_error_db (row model_agreement) and over those frequencies as band_error_db (row model_band). `python3 -m model.law` fits the model at tt from the schematics and fails when its gain law is not monotonic in code, which the planted switch-line fault must trigger. The model imports nothing from scripts/, and the scripts take their run helper, error type, ngspice failure list and table writer from model/spice.py.

## 4. Sign-off

The project needs the `signoff` tool, which judges every row of the specification over its corners, and for the drawn core also runs DRC, LVS and extraction. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. The planted faults of signoff/ifvga.toml (the OTA inputs swapped; the DAC's fourth switch driven from the inverted CODE2 bit in place of its decoded line, caught both by gain_monotonic and by the model's gain law; the IREF clamp left out and a code pin's pull-down with its gate on VDD in place of the PDN line, both caught by power_down_current) and of signoff/ifvga_core.toml (OUTP shorted to OUTN in the layout) are patches under tests/faults/ that signoff applies to a copy of the project. The release runs (`signoff run --release` on each configuration) are recorded with their last lines in doc/release.rst.

## 5. Use

The project needs the following tools, which CI finds or installs as .ci/run shows: GNU make, ngspice 45 (one thread a run), the `signoff` command, KLayout with its Python module `klayout` in the Python that `PYTHON_EXE` names, Magic and Netgen for the drawn core's checks, and Python 3.11 with NumPy and pytest. `make plots` also needs matplotlib, which CI does not install. The PDK is sky130A under $PDK_ROOT.

The main job, the power-up and 50 MHz tone bench of the whole circuit at the typical corner (it draws the core first, so it runs on a fresh clone):

    make function

The tests, the drawn core, and then sign-off of every configuration in signoff/ (this is what CI runs):

    make check

The times below were taken on this project's 8-core machine. `make function` takes about 20 s, and `make check` about 4.5 minutes on a clean clone with nothing else running (`.ci/run` took 4 min 24 s), most of it the transient benches at every corner and the staircase's mismatch samples.

Other targets are listed in the following table. The records that they write under runs/ are committed. Their times were taken while other runs shared the cores, so they are upper bounds.

| Target | Does |
|---|---|
| `make bench BENCH=ac CORNER=ss_hot` | one bench at one corner (seconds for the AC benches, 20 to 90 s for a transient bench) |
| `make layout` | the drawn core, build/gds/ifvga_core.gds, from layout/ifvga_core.py (under a second) |
| `make layout-png` | the picture doc/ifvga_core_layout.png |
| `make headroom` | operating-point margins, runs/headroom.txt (about 5 s) |
| `make mismatch` | 200 seeds of the ac bench and 50 of the codes bench at every corner, runs/mismatch.txt (17 minutes with three runs at a time) |
| `make crossings` | block benches at the crossings, IREF ends, code steps, open code pins, supply ramps, the staircase, power-down and the EN and supply sequences, runs/crossings.txt (15 minutes on 4 workers; `python3 scripts/crossings.py --group NAME --write` records some groups alone) |
| `make schematic-margins` | every bench on the schematic with the core's wiring estimate, runs/schematic_margins.md (about 1 minute) |
| `make model-records` | the model bench at every corner and the model's records, runs/model.txt (under a minute) |
| `make user-records` | supply rejection, overload recovery, IREF from 8 to 12 uA, VCM outside its range, output common mode, harmonics, two-tone intermodulation and noise figure, runs/user.txt (about 3 minutes) |
| `make compare` | the IP against the RC-biased input stage, runs/compare.txt (about 25 s) |
| `make plot-runs` | the runs behind the datasheet's plots, under build/plots (about 2 minutes) |
| `make plots` | the datasheet's plots, doc/plot_*.png, from those runs (needs matplotlib, which CI does not install) |
| `make netlists` | one flat netlist of the IP, parse-checked |
| `make blocks` | the DAC's block bench (tail current of every code and IBD's move on every step), the bias block's bench and the preset bench at `CORNER` (about 25 s) |

## 6. Files

The project is laid out as shown in the following table.

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE file per leaf block, and the top ifvga.spice with the wiring estimate between blocks |
| layout/ | the klayout.db script of the drawn core and its picture script |
| benches/ | ngspice decks of the whole circuit, one per figure group, block benches, the model's block decks (benches/model) and the datasheet's benches (benches/datasheet) |
| model/ | the small-signal model, its fit from the block runs, the model bench, the gain-law check and the records |
| measure/ | phase-margin, tone-gain, compression, settling, recovery and pin measurements used by the benches |
| scripts/ | headroom, crossings, mismatch, datasheet record, plot and flat-netlist scripts |
| signoff/ | sign-off configurations, the specification's limits and the pending list |
| runs/ | committed records |
| doc/ | datasheet and its plots, design review table, design failures, the drawn core and the release record |
| tests/ | pytest tests of the model, the measurements and scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| runs/hd2/ | the second-harmonic trace and the three attempts at a cure, each a patch |

# sweepgain-if-balun

An IF variable-gain amplifier for the IF strip of a receiver, built from SKY130 1.8 V devices. It takes a single-ended signal from the preceding mixer, DC-coupled at a common mode of 0.8 to 1.0 V, and gives a balanced differential output with 15 dB of gain to 150 MHz. A 3-bit code sets the gain over about 21 dB. The design follows the amplifier of "A 2-V CMOS IF Amplifier with Improved Single-to-Differential Signal Converter" (Palmisano and Pennisi, Section 2 and Fig. 2).

The input is an NMOS pair with folded diode loads. Its idle gate is held by a feedback bias loop, an OTA that senses the output difference and integrates on C1, so the loop cancels the pair's offset at DC. C1 returns to the output of an inverting follower, so at IF the idle gate is driven in antiphase and the gain nearly doubles. The code steers a binary-weighted tail current between the pair and the fixed load currents, so the supply current does not move with code.

## 1. Block diagram

The four leaf blocks and the nets between them are shown below.

```
IREF ---> [ifvga_bias] --NB, PB--> core, loop        --IBD--> [ifvga_dac]
IN -----> [ifvga_core: M1 | M2 pair, M3 M4 diodes, 2x IB2 ; M9 M10 follower, IB3, IB4, C2] ---> OUTP, OUTN
               TAIL ^          IDLE ^            | FOLLOW                            |
CODE[2:0] -> [ifvga_dac] --TAIL    [ifvga_loop: OTA, C1] <-------- senses OUTP, OUTN -+
```

The pins of the top cell ifvga (cells/ifvga.spice) are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | signal, DC-coupled at 0.8 to 1.0 V |
| OUTP, OUTN | output | differential output, OUTP in phase with IN; each drives 150 fF |
| CODE2, CODE1, CODE0 | input | static CMOS gain code, a floating pin reads 0 |
| IREF | input | 10 uA reference current into the pin |

## 2. Results

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet), made by the run `make signoff` (`signoff run signoff/ifvga.toml`) over the five corners of the specification and both ends of the input common mode. Each row gives the worst value and where it fell. Mismatch rows take 20 fixed seeds at every corner.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Gain at 50 MHz, code 7 | at least 15 dB | 16.74 dB | ss_cold, VCM 0.8 V | schematic | met |
| Upper -3 dB frequency, code 7 | at least 150 MHz | 155.2 MHz | ss_hot, VCM 1.0 V | schematic | met |
| Lower -3 dB frequency, code 7 | at most 5 MHz | 2.59 MHz | ff_cold, VCM 1.0 V | schematic | met |
| Bias-loop phase margin | at least 60 deg | 87.8 deg | ff_cold, VCM 1.0 V | schematic | met |
| Gain range, code 0 to 7 | at least 18 dB | 20.95 dB | ff_cold, VCM 0.8 V | schematic | met |
| Smallest gain step | at least 0 dB | 1.28 dB | ff_hot, VCM 1.0 V | schematic | met |
| Amplitude imbalance | at most 0.5 dB | 0.127 dB | ss_cold, VCM 0.8 V | schematic | met |
| Phase imbalance | at most 5 deg | 0.69 deg | ss_cold, VCM 0.8 V | schematic | met |
| Amplitude imbalance, 20 seeds | at most 0.5 dB | 0.368 dB | ss_cold, VCM 1.0 V, seed 4 | schematic | met |
| Phase imbalance, 20 seeds | at most 5 deg | 1.07 deg | ss_cold, VCM 0.8 V, seed 14 | schematic | met |
| Input impedance at 100 MHz | at least 5 kohm | 11.48 kohm | ff_cold, VCM 1.0 V | schematic | met |
| Supply current, any code | at most 0.6 mA | 0.447 mA | tt | schematic | met |
| Tone gain after power-up, typical | at least 15 dB | 17.94 dB | tt | schematic | met |
| Tone gain after power-up | at least 15 dB | 16.72 dB | ss_cold, VCM 0.8 V | schematic | met |
| Model against transistors | at most 0.5 dB | | | model | not built |
| Input noise at 50 MHz (stretch) | at most 12 nV/rtHz | 9.29 nV/rtHz | tt | schematic | met |
| Output 1 dB compression (stretch) | at least 200 mV | 299 mV | tt | schematic | met |

The specification binds gain, bandwidth, gain range, imbalance and input impedance on the extracted layout. Until the core is drawn these rows are judged on the schematic, which carries the routing capacitance that the drawn core is expected to add. What is still open is listed in signoff/pending, which CI prints.

The operating-point margins of every corner and both VCM ends are kept in runs/headroom.txt (`make headroom`).

## 3. Sign-off

The project needs the `signoff` tool, which judges every row of the specification over its corners. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## 4. Use

The main job, the power-up and 50 MHz tone bench of the whole circuit at the typical corner:

    make function

The tests, and then sign-off of every configuration in signoff/ (this is what CI runs):

    make check

Other targets are `make bench BENCH=ac CORNER=ss_hot` for one bench at one corner, `make headroom`, `make netlists` and `make blocks`.

## 5. Files

The project is laid out as shown in the following table.

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE file per leaf block, and the top ifvga.spice |
| benches/ | ngspice decks of the whole circuit, one per figure group, and block benches |
| measure/ | phase-margin, tone-gain and compression measurements used by the benches |
| scripts/ | headroom record and flat-netlist scripts |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| runs/ | committed records |
| doc/ | design review table and design failures |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |

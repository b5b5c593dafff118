# ILLA

ILLA is a fully differential programmable-gain amplifier for the readout channel of a radiation-monitor sensor chip on IHP SG13G2. It takes the differential output of the dosimeter's transimpedance stage through 200 ohm per side and drives the on-chip ADC (2 pF per output) at 0, 6 or 12 dB, from a 1.08 to 1.32 V supply over -40 to 85 C. The input pair and the tail mirror of its OTA are Wave (S-gate) MOSFETs, each sized from the Wave geometric-factor equation W/L = 2 pi / ln(R2/R1) with L = R2 - R1 ("Mitigating MOSFET Radiation Effects by Using the Wave Layout in Analog ICs Applications", Section III).

The gain is set by two tapped rppd strings. The string of each side runs from its input pin to the opposite output, and the OTA input is connected to one tap through a PMOS switch. Because the OTA input draws no current, the switch carries no signal current, and the gain is the ratio of the string resistance after the tap to the resistance before it. A small synchronous logic block picks the tap from two asynchronous gain pins.

## Block diagram

```
            200R   +---------------------- string P (rppd, taps 0/6/12 dB) -----+
  sensor P --/\/\--+ inp                                                         |
                        tap switches (PMOS, no signal current)                   |
                              |                                                  |
                              v   +---------------- illa_ota ----------+         |
                           in_p --| Wave NMOS pair -> PMOS loads -> CS |-- outn -+--> ADC N (2 pF)
                           in_n --| Wave tail mirror   Miller Cc, Rz   |-- outp -+--> ADC P (2 pF)
                              ^   +--------^-------------^-------------+         |
                              |            | vcmfb       | ibias (tail diode)    |
  sensor N --/\/\--+ inn      |   +-- illa_cmfb -----+   |   +-- illa_bias ---+  |
            200R   +----------+   | R average, then  |<--+   | beta multiplier|  |
                   string N       | replica of the   |       | with start-up  |  |
                                  | OTA input stage  |       +----------------+  |
                                  | against vcm      |                           |
                                  +------------------+                           |
  gain[1:0], clk, rst_n --> illa_gainctl (SystemVerilog, kit cells) --> sel[2:0] to the tap switches
```

| Block | File | Ports | Contents |
|---|---|---|---|
| illa_bias | circuit/illa_bias.spice | vdd vss ibias_ota vbp | Beta multiplier (constant gm, rppd), start-up branch, PMOS current output into the OTA's tail diode |
| illa_ota | circuit/illa_ota.spice | vdd vss in_p in_n out_p out_n ibias vbp vcmfb | Two-stage Miller OTA, Wave NMOS pair, Wave tail mirror, four PMOS first-stage loads on vcmfb, PMOS common-source second stage, NMOS sinks, cap_cmim Cc with rppd Rz |
| illa_cmfb | circuit/illa_cmfb.spice | vdd vss out_p out_n vcm ibias vcmfb | Output average through two rppd resistors with cap_cmim shunts, replica of the OTA input stage as error amplifier, diode output vcmfb, common-mode start-up clamp |
| illa_network | circuit/illa_network.spice | vdd vss inp inn out_p out_n in_p in_n sel0 sel6 sel12 | Two compensated tapped rppd strings, six PMOS tap switches with their wells on the taps, their drivers |
| illa_amp | circuit/illa_amp.spice | vdd vss inp inn outp outn vcm sel0 sel6 sel12 | The four analog blocks connected |
| illa_gainctl | rtl/illa_gainctl.sv | clk rst_n gain[1:0] sel[2:0] | Synchroniser, two-cycle stability filter, make-before-break tap change, reset to 0 dB |
| illa_pga | circuit/illa_pga.spice | vdd vss inp inn outp outn vcm clk rst_n gain1 gain0 | illa_amp with the gain control synthesised to sg13g2 standard cells |

| Pin | Level | Note |
|---|---|---|
| inp, inn | 0.7 V common mode | from the sensor stage through 200 ohm per side |
| outp, outn | 0.7 V common mode, 0.5 to 0.9 V | 2 pF each |
| vcm | 0.7 V | common-mode reference, gate load only |
| gain[1:0] | CMOS, asynchronous | 00 is 0 dB, 01 is 6 dB, 10 and 11 are 12 dB |
| clk | up to 50 MHz | |
| rst_n | asynchronous assert | selects 0 dB |

The common-mode loop differs from the first plan in two ways. Its error amplifier is a replica of the OTA's input stage, with six Wave tail units on the OTA's own tail-diode gate, so both tails carry the same Vds-dependent ratio error and the loop no longer has to absorb it. Every first-stage load of the OTA hangs on vcmfb, and the bias block has no separate CMFB current output. doc/design_notes.rst gives the failures that led there.

## Results

The table is the spec/table.md of the `signoff run signoff/illa.toml` that `make signoff` makes on this revision, on the schematic netlists at the five corners (typical, slow_cold, slow_hot, fast_hot, fast_cold) with estimated wire loads and no layout. The same run is made by CI.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of the 0 dB step at 100 kHz | at least -0.15, at most 0.15 | -0.068254 | dB | fast_cold | -0.068254 | -0.028998 | met on the schematic |
| Gain of the 6 dB step at 100 kHz | at least 5.871, at most 6.15 | 5.9381 | dB | fast_hot | 5.9381 | 5.9834 | met on the schematic |
| Gain of the 12 dB step at 100 kHz | at least 11.892, at most 12.15 | 11.913 | dB | fast_hot | 11.913 | 11.982 | met on the schematic |
| -3 dB bandwidth of the 12 dB step | at least 10 | 15.361 | MHz | slow_hot | 15.361 | 28.384 | met on the schematic |
| Supply to differential output rejection at 1 MHz, 12 dB step, worst mismatch sample | at least 40 | 61.597 | dB | slow_hot sample 9 | 61.597 | 79.407 | met on the schematic |
| THD at 0.8 Vppd output and 1 MHz, 12 dB step | at most -50 | -63.498 | dBc | slow_hot | -88.183 | -63.498 | met on the schematic |
| Input-referred noise at 1 MHz, 12 dB step, source resistance included | at most 20 | 18.031 | nV/rtHz | typical | 18.031 | 18.031 | met on the schematic |
| Differential loop phase margin at the 0 dB step | at least 55 | 66.362 | deg | fast_cold | 66.362 | 70.82 | met on the schematic |
| Common-mode loop phase margin | at least 50 | 59.731 | deg | fast_hot | 59.731 | 64.222 | met on the schematic |
| Supply power | at most 3 | 0.93256 | mW | typical | 0.93256 | 0.93256 | met on the schematic |
| Worst step gain error of a 1 MHz tone, whole circuit with its logic | at most 0.15 | 0.09229 | dB | typical | 0.09229 | 0.09229 | met on the schematic |
| Worst step gain error of a 1 MHz tone, whole circuit with its logic, every corner | at most 0.25 | 0.1312 | dB | fast_hot | 0.072998 | 0.1312 | met on the schematic |
| Time from the supply reaching its corner value until the bias current and the output common mode last enter 10% of their final values, or 0 if that was earlier | at most 10 | 0 | us | typical tramp=1e-06 | 0 | 0 | met on the schematic |
| Largest difference between the Verilog-A model's step gain and the transistors' at 100 kHz | at most 0.1 |  | dB |  |  |  | not measured |
| Failures of the self-checking logic testbench against its reference model | at most 0 |  |  |  |  |  | not measured |
| Outputs still unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack of the routed logic at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed logic at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and design-rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Input-referred offset sigma at the 12 dB step, no trim | at most 2 | 1.1134 | mV | typical, sigma of 30 samples | 1.1134 | 1.1134 | met on the schematic (stretch) |
| Output spur from a 50 mV, 50 MHz square wave with 200 ps edges on the supply, against a 0.8 Vppd output | at most -60 | -72.699 | dBc | typical sample 1 | -87.352 | -72.699 | met on the schematic (stretch) |

Every figure is from the schematic. The specification holds its binding rows on the extracted OTA, and no layout is drawn yet, so none of these figures is a sign-off figure. The rows marked "not measured" have no bench yet. They stand in signoff/pending, with every other part of the specification that is not built (layout, extraction, Verilog-A model, logic testbench, reset test, OpenROAD flow, planted faults, datasheet, the crossing runs and the open-loop HD3 run).

## Set-up

You need the tools of this machine on PATH (ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3.11 with pip), the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off command (`signoff help`). Two commands do all the set-up and checking, each installing the Python packages of requirements.txt first:

```
make signoff    # synthesise the logic, build the gm/ID tables, then signoff run signoff/illa.toml
make test       # the same build, the RTL self-check in Icarus, then pytest
```

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure stands in signoff/pending, and SIGNOFF FAIL or SIGNOFF ERROR means that something is broken. `.ci/run` runs both commands and prints signoff/pending.

To run one bench at one corner while you work, use `signoff sim signoff/illa.toml BENCH --corner typical`. A whole `signoff run` takes about 3 minutes on 8 cores.

## Files

| Path | Contents |
|---|---|
| circuit/ | the analog blocks and levels, hand-written SPICE |
| rtl/ | the gain control, its Yosys script and the netlister that turns the mapped cells into a SPICE subcircuit |
| sizing/ | gm/ID tables from ngspice sweeps (gmid.py) and Wave geometry (wave.py) |
| benches/ | one ngspice deck a specification row, shared includes, and measure.py for the transient figures |
| signoff/ | illa.toml, the locked copy illa.limits.toml, and pending |
| tests/ | pytest tests, the RTL self-check, and test inputs in tests/cases/ |
| doc/ | design_review.rst, design_notes.rst, and plots/gmid.png (written by sizing/gmid.py) |

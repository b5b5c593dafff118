# ILLA

ILLA is a fully differential programmable-gain amplifier for the readout channel of a radiation-monitor sensor chip on IHP SG13G2. It takes the differential output of the dosimeter's transimpedance stage through 200 ohm per side and drives the on-chip ADC (2 pF per output) at 0, 6 or 12 dB, from a 1.08 to 1.32 V supply over -40 to 85 C. The input pair and the tail mirror of its OTA are Wave (S-gate) MOSFETs, each sized from the Wave geometric-factor equation W/L = 2 pi / ln(R2/R1) with L = R2 - R1 ("Mitigating MOSFET Radiation Effects by Using the Wave Layout in Analog ICs Applications", Section III).

The gain is set by two tapped rppd strings. The string of each side runs from its input pin to the opposite output, and the OTA input is connected to one tap through a PMOS switch. Because the OTA input draws no current, the switch carries no signal current, and the gain is the ratio of the string resistance after the tap to the resistance before it. A small synchronous logic block picks the tap from two asynchronous gain pins.

doc/datasheet.rst is the datasheet: pins and levels, gain settings, the gain control's timing, every row at every corner, the model and its long spectra, and the layout.

## Block diagram

```
            200R   +---------------------- string P (rppd, taps 0/6/12 dB) -----+
  sensor P --/\/\--+ inp                                                         |
                        tap switches (PMOS, no signal current)                   |
                              |                                                  |
                              v   +---------------- illa_ota ----------+         |
                           in_p --| Wave NMOS pair -> folded cascode   |-- outn -+--> ADC N (2 pF)
                           in_n --| Wave tail mirror  -> NMOS CS stage |-- outp -+--> ADC P (2 pF)
                              ^   | Miller Cc, Rz                      |         |
                              |   +--------^-------------^-------------+         |
                              |            | vcmfb       | ibias (tail diode)    |
  sensor N --/\/\--+ inn      |   +-- illa_cmfb -----+   |   +-- illa_bias ---+  |
            200R   +----------+   | R average, then  |<--+   | beta multiplier|  |
                   string N       | replica of one   |       | with start-up  |  |
                                  | folded side      |       +----------------+  |
                                  | against vcm      |                           |
                                  +------------------+                           |
  gain[1:0], clk, rst_n --> illa_gainctl (SystemVerilog, kit cells) --> sel[2:0] to the tap switches
  pd --> illa_bias, illa_ota, illa_cmfb (every bias line driven, start-up branch off) and illa_gainctl (reset, clock stopped)
```

The dual amplifier illa_dual holds two such channels on one supply:

```
  vdd, vss, vcm: straight straps across both channels
     |                                                     |
  +--+-- channel A: illa_amp ---+  strip  +--+-- channel B: illa_amp ---+
  |  inp_a, inn_a -> outp_a,    |  tie to |  inp_b, inn_b -> outp_b,    |
  |  outn_a                     |  vss,   |  outn_b                     |
  |  sel*_a <- illa_gainctl A   |  24 pF  |  sel*_b <- illa_gainctl B   |
  +-----------------------------+  decap  +-----------------------------+
  clk, rst_n shared by both gain controls (illa_dual_pga); pd_a and pd_b put one channel each into power-down
```

| Block | File | Ports | Contents |
|---|---|---|---|
| illa_bias | circuit/illa_bias.spice | vdd vss pd ibias_ota vbp | Beta multiplier (constant gm, rppd), start-up branch, PMOS current output into the OTA's tail diode, power-down switches that hold vbp at vdd, vbn and the start-up kick at vss and open the start-up pull-up's source |
| illa_ota | circuit/illa_ota.spice | vdd vss in_p in_n out_p out_n ibias vbp vcmfb vbc vbn pd | Two-stage Miller OTA: Wave NMOS pair and Wave tail mirror into a folded cascode (PMOS folding sources and cascodes, NMOS sinks partly on vcmfb), NMOS common-source second stage with PMOS loads, cap_cmim Cc with rppd Rz, cascode and sink bias, power-down pull-downs on ibias, vbn, vbc, vcmfb, o1n and o1p and a pull-up on vbo |
| illa_cmfb | circuit/illa_cmfb.spice | vdd vss out_p out_n vcm ibias vbp vbc vbn vcmfb pd | Output average through two rppd resistors with cap_cmim shunts, replica of one side of the OTA's folded first stage as error amplifier, diode output vcmfb, common-mode start-up clamp whose pull-up is off in power-down |
| illa_network | circuit/illa_network.spice | vdd vss inp inn out_p out_n in_p in_n sel0 sel6 sel12 | Two compensated tapped rppd strings of 21 um unit stripes and one trim stripe a segment (4 um wide for matching), six PMOS tap switches with their wells on the taps, their drivers |
| illa_amp | circuit/illa_amp.spice | vdd vss inp inn outp outn vcm sel0 sel6 sel12 pd | The four analog blocks connected, with the drawn top cell's wiring as loads |
| illa_gainctl | rtl/illa_gainctl.sv | clk rst_n pd gain[1:0] sel[2:0] | Synchroniser, two-cycle stability filter, make-before-break tap change, reset to 0 dB, held in reset with its clock stopped in power-down |
| illa_pga | circuit/illa_pga.spice | vdd vss inp inn outp outn vcm clk rst_n gain1 gain0 pd | illa_amp with the gain control synthesised to sg13g2 standard cells |
| illa_ota, illa_cmfb (enclosed-gate core) | circuit/illa_ota_elt.spice, circuit/illa_cmfb_elt.spice | as illa_ota and illa_cmfb | The same blocks with every Wave unit replaced by an enclosed-gate unit of the same W and L |
| illa_dual | circuit/illa_dual.spice | vdd vss vcm inp_a inn_a outp_a outn_a sel0_a sel6_a sel12_a pd_a inp_b inn_b outp_b outn_b sel0_b sel6_b sel12_b pd_b | Two illa_amp channels, cap_cmim decoupling between them, the drawn dual's wiring as loads |
| illa_dual_pga | circuit/illa_dual_pga.spice | vdd vss vcm clk rst_n inp_a inn_a outp_a outn_a gain_a1 gain_a0 pd_a inp_b inn_b outp_b outn_b gain_b1 gain_b0 pd_b | illa_dual with two gain controls on one clock and reset |

| Pin | Level | Note |
|---|---|---|
| inp, inn | 0.7 V common mode | from the sensor stage through 200 ohm per side |
| outp, outn | 0.7 V common mode, 0.5 to 0.9 V | 2 pF each |
| vcm | 0.7 V | common-mode reference, gate load only |
| gain[1:0] | CMOS, asynchronous | 00 is 0 dB, 01 is 6 dB, 10 and 11 are 12 dB |
| clk | up to 50 MHz | |
| rst_n | asynchronous assert | selects 0 dB |
| pd | CMOS, asynchronous, active high | power-down: under 1 uA, outputs rest at the sensor's common mode; pd_a and pd_b on the dual |

The OTA differs from the first plan in its first stage. The Wave pair drives a folded cascode, because the pair's own output conductance held a simple loaded stage near 25 dB of gain, and the open-loop gain must stay above 62 dB at every corner to hold the 12 dB step. The second stage is an NMOS common-source driver, so the folded node sits one NMOS Vgs above vss, where the sinks have room. The common-mode loop is a replica of one side of that folded stage. Its Wave tail units share the OTA's tail-diode gate, its Wave pair compares the output average with vcm, and its diode sets the small trimmed part of the OTA's sinks on vcmfb. Both tails then carry the same ratio error, and the loop corrects only what the replica leaves. doc/design_notes.rst gives the failures that led there, and doc/design_review.rst the findings and the run that covers each.

The input noise sets the size of the first stage. The pair has four Wave units a side on ten tail units (112 uA a side), the folding sources are three 44u/2u devices a side, and the tap switches are 60u wide, so the OTA and switches add 6.1 nV/rtHz of white and 2.7 nV/rtHz of flicker noise at the OTA input at typical, against 13.8 nV/rtHz from the strings at the amplifier input. The cascode gate is one bias unit into 64 um of rppd, whose drop rises with temperature as the cascodes' Vgs falls, so the folded node stays at 0.62 to 0.79 V over every corner and crossing. doc/runs/noise_contributions.txt lists the contributions by device (`make noise-contributions`).

The OTA and the CMFB are drawn by layout/illa_ota.py and layout/illa_cmfb.py with gdstk (`make layout`). The input pairs are common-centroid arrays of Wave units with dummies, the tail units sit around their diode, and the rest is mirror-symmetric about the same axis. Each Wave unit is an S of two half-octagon gate bands whose apothems are placed by sizing/wave.py, and it extracts within 0.1% of the Wave equation's W and L.

The bias is drawn by layout/illa_bias.py. Its four K units stand two on each side of their diode in one row between dummies, the PMOS mirror and output units share one n-well row between dummies, and the resistor is two straight rppd stripes in series, joined in Metal2, beside the NMOS row. Nets that lie apart in x share a row of its routing channel, so its ten nets take seven rows.

![Drawn OTA (left) and CMFB (right)](doc/plots/illa_core_layout.png)

The feedback network is drawn by layout/illa_network.py. The P and N stripes alternate down one column with a dummy at each end, so a gradient moves both strings alike, and each string runs as a serpentine of straight stripes joined in metal. The shunts are stacked beside the column, and the six tap switches and their drivers sit at the edge that faces the OTA inputs, each tap's path mirrored about the axis.

layout/illa_amp.py stacks the four drawn blocks on one axis in the top cell illa_amp: the network (mirrored, so each string's output end lies under the OTA output that it feeds), the OTA, the CMFB and the bias. The script places straight Metal5 risers, each landing on its net's Metal4 track in every block it joins, and the two outputs run beside the network to its far end. The top-level wiring is 4.9 fF on each OTA input and 29 fF on each output (doc/runs/top_wiring.txt, `make top-wiring`), against budgets of 50 and 200 fF. circuit/illa_amp.spice carries those loads, so every row of signoff/illa.toml sees them.

![Drawn amplifier illa_amp: network, OTA, CMFB and bias from the bottom](doc/plots/illa_amp_layout.png)

layout/illa_dual.py places two references of the drawn illa_amp cell in the same orientation, channel B moved 415.06 um to the right of A, with a 37.5 um strip between them that holds a continuous substrate tie to vss and three cap_cmim plates (about 24 pF) from vdd to vss. vdd, vss and vcm cross both channels as straight TopMetal2 straps, at heights taken from the channel as drawn, and every pin of each channel runs straight down on Metal5 to the bottom edge, so no wire of one channel crosses the other. The dual's own wiring is 14 fF on each input and select pin, under 1 fF on each output and 62 fF on vcm (doc/runs/dual_wiring.txt, `make dual-wiring`), and circuit/illa_dual.spice carries it as loads.

![Drawn dual illa_dual: channel A, the decoupling strip and channel B](doc/plots/illa_dual_layout.png)

## Results

The table is the spec/table.md of the `signoff run signoff/illa.toml` that `make signoff` makes, from the clean-clone run of commit d68ceee, whose circuits, benches and flow are those of this revision, at six corners: typical, slow_cold, slow_hot, fast_hot, fast_cold and fs_hot_low (fs, 1.08 V, 85 C, bcs passives). Every row is met. illa_bias, illa_ota, illa_cmfb and illa_network are all simulated from their extracted layouts, and the top cell's wiring is in circuit/illa_amp.spice as loads taken from its extraction. The whole-circuit rows (tone, power, and dual_tone on the dual) also hold the gain control as the transistors of its kit cells, taken from the kit's SPICE, which is why signoff labels them "on the schematic". The two model rows compare the Verilog-A model with those transistors, the two logic rows come from the RTL, and the slack and violation rows from the routed gain control. doc/datasheet.rst gives every row at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of the 0 dB step at 100 kHz | at least -0.15, at most 0.15 | 0.016577 | dB | slow_hot | -0.01606 | 0.016577 | met |
| Gain of the 6 dB step at 100 kHz | at least 5.871, at most 6.15 | 6.0355 | dB | slow_hot | 5.9862 | 6.0355 | met |
| Gain of the 12 dB step at 100 kHz | at least 11.892, at most 12.15 | 12.059 | dB | slow_hot | 11.984 | 12.059 | met |
| -3 dB bandwidth of the 12 dB step | at least 10 | 15.153 | MHz | slow_hot | 15.153 | 26.793 | met |
| Supply to differential output rejection at 1 MHz, 12 dB step, worst mismatch sample | at least 40 | 56.58 | dB | slow_hot sample 2 | 56.58 | 79.815 | met |
| THD at 0.8 Vppd output and 1 MHz, 12 dB step | at most -50 | -69.066 | dBc | slow_hot | -94.187 | -69.066 | met |
| Input-referred noise at 1 MHz, 12 dB step, source resistance included | at most 20 | 16.338 | nV/rtHz | typical | 16.338 | 16.338 | met |
| Differential loop phase margin at the 0 dB step | at least 55 | 59.579 | deg | fs_hot_low | 59.579 | 63.576 | met |
| Common-mode loop phase margin | at least 50 | 61.136 | deg | fs_hot_low | 61.136 | 70.42 | met |
| Supply power | at most 3 | 1.6044 | mW | typical | 1.6044 | 1.6044 | met on the schematic |
| Worst step gain error of a 1 MHz tone, whole circuit with its logic | at most 0.15 | 0.0097061 | dB | typical | 0.0097061 | 0.0097061 | met on the schematic |
| Worst step gain error of a 1 MHz tone, whole circuit with its logic, every corner | at most 0.25 | 0.047608 | dB | fast_cold | 0.0097061 | 0.047608 | met on the schematic |
| Time from the supply reaching its corner value until the bias current and the output common mode last enter 10% of their final values, or 0 if that was earlier | at most 10 | 0.48352 | us | fs_hot_low tramp=1e-06 | 0 | 0.48352 | met |
| Largest difference between the Verilog-A model's step gain and the transistors' at 100 kHz | at most 0.1 | 0.002438 | dB | slow_cold | 0.001517 | 0.002438 | met |
| Failures of the self-checking logic testbench against its reference model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs still unknown after reset, in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup or hold slack of the routed logic at the slow corner, 5% derate | at least 0 | 0.3539 | ns | typical | 0.3539 | 0.3539 | met |
| Worst setup or hold slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.1136 | ns | typical | 0.1136 | 0.1136 | met |
| Routing and design-rule violations of the routed logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Input-referred offset sigma at the 12 dB step, no trim | at most 2 | 0.70148 | mV | typical, sigma of 30 samples | 0.70148 | 0.70148 | met (stretch) |
| Output spur from a 50 mV, 50 MHz square wave with 200 ps edges on the supply, against a 0.8 Vppd output | at most -60 | -80.371 | dBc | typical sample 4 | -89.039 | -80.371 | met (stretch) |
| Largest distance of the output common mode from vcm over the three steps | at most 10 | 1.6731 | mV | fast_cold | 0.96556 | 1.6731 | met |
| Input-referred noise at 1 MHz, 12 dB step, source resistance included, every corner | at most 20 | 19.078 | nV/rtHz | slow_hot | 13.429 | 19.078 | met |
| Open-loop DC gain of the OTA under the feedback string and 2 pF | at least 62 | 64.59 | dB | slow_hot | 64.59 | 68.063 | met |
| Difference between the Verilog-A model's THD and the transistors' at 0.8 Vppd output and 1 MHz, 12 dB step | at most 2 | 0.862 | dB | slow_hot | 0.088 | 0.862 | met |
| Worst gain error of channel A at 12 dB over windows that each hold one of channel B's tap changes, and of channel B after each of its steps, whole dual with its logic | at most 0.15 | 0.0096983 | dB | typical | 0.0096983 | 0.0096983 | met on the schematic |
| Supply current in power-down with the clock running at 50 MHz, averaged over 20 cycles | at most 1 | 0.037544 | uA | typical | 0.037544 | 0.037544 | met on the schematic |
| Supply current in power-down with the clock held low, the static leakage alone | at most 0.2 | 0.035871 | uA | typical | 0.035871 | 0.035871 | met on the schematic |
| Supply current in power-down with the clock running at 50 MHz, every corner | at most 20 | 0.78149 | uA | fast_hot | 0.0047509 | 0.78149 | met on the schematic |
| Output common mode in power-down with the sensor at 0.7 V | at least 0.6, at most 0.8 | 0.68963 | V | fast_hot | 0.68963 | 0.69982 | met on the schematic |
| Time from pd falling, pins at 12 dB and a 1 MHz tone, until the gain over one-period windows stepped by 0.25 us last leaves 20log4 by 0.15 dB | at most 10 | 0.25 | us | typical | 0.25 | 0.25 | met on the schematic |
| The startup row with pd held high through the supply ramp and released at full supply | at most 10 | 0.55278 | us | slow_cold tramp=0.001 | 0.20415 | 0.55278 | met |
| Worst gain error of channel A at 12 dB over windows that hold channel B's entry into power-down and its wake-up, and of channel B at 12 dB after it wakes, whole dual with its logic | at most 0.15 | 0.004056 | dB | typical | 0.004056 | 0.004056 | met on the schematic |

The main rows at each corner, from the values.csv of the same run:

| Row | typical | slow_cold | slow_hot | fast_hot | fast_cold | fs_hot_low |
|---|---|---|---|---|---|---|
| Open-loop gain (dB) | 66.48 | 65.91 | 64.59 | 66.45 | 68.06 | 64.67 |
| 12 dB step (dB) | 12.026 | 12.054 | 12.059 | 11.990 | 11.984 | 11.985 |
| Bandwidth, 12 dB (MHz) | 20.09 | 16.04 | 15.15 | 25.08 | 26.79 | 22.81 |
| Noise, 12 dB (nV/rtHz) | 16.34 | 15.25 | 19.08 | 16.98 | 13.43 | 17.31 |
| Loop margin (deg) | 63.58 | 62.64 | 63.42 | 62.50 | 63.49 | 59.58 |
| CM margin (deg) | 66.18 | 70.42 | 66.80 | 61.28 | 65.13 | 61.14 |
| THD, 12 dB (dBc) | -85.9 | -80.4 | -69.1 | -88.4 | -94.2 | -69.2 |
| Output CM error (mV) | 1.20 | 1.15 | 0.97 | 1.53 | 1.67 | 1.24 |
| Model error (dB) | 0.0019 | 0.0024 | 0.0024 | 0.0015 | 0.0015 | 0.0023 |
| Model THD error (dB) | 0.20 | 0.35 | 0.86 | 0.09 | 0.28 | 0.76 |
| Current in pd, clock running (uA) | 0.0375 | 0.00475 | 0.0899 | 0.781 | 0.0212 | 0.188 |
| Output CM in pd (V) | 0.698 | 0.700 | 0.696 | 0.690 | 0.700 | 0.693 |

The whole drawn amplifier (`signoff run signoff/illa_top.toml`) matches circuit/illa_amp.spice with its four blocks in LVS, is clean in DRC except the Gat.f items of its Wave gates, and holds these rows on the netlist extracted from its top cell, wiring included. Its area is 189,728 um^2 (377.6 um by 502.5 um), 0.6% more than before power-down. The differential and common-mode loops can't be opened in a flat extracted cell, so their stability is shown by the peaking of the closed loop:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the 12 dB step, whole amplifier extracted with its top-level wiring | at least 10 | 15.153 | MHz | slow_hot | 15.153 | 26.796 | met |
| THD at 0.8 Vppd output and 1 MHz, 12 dB step, whole amplifier extracted with its top-level wiring | at most -50 | -69.065 | dBc | slow_hot | -94.185 | -69.065 | met |
| Peak of the 0 dB step's differential response over its value at 100 kHz, which shows the differential loop's stability on the closed loop (a two-pole loop with 55 degrees of margin peaks by about 0.9 dB) | at most 1 | 0.72076 | dB | fs_hot_low | 0.44607 | 0.72076 | met |
| Peak of the output common mode's response to vcm over its value at 100 kHz, which shows the common-mode loop's stability on the closed loop | at most 1 | 0.77489 | dB | fast_hot | 0.52914 | 0.77489 | met |

The drawn core alone (`signoff run signoff/illa_core.toml`) matches its schematics in LVS, is clean in DRC except the Gat.f items of its Wave gates, and gives a common-mode margin of 61.2 to 71.1 degrees on its extracted netlist. Its area is 41,988 um^2 for the OTA and 24,407 um^2 for the CMFB, 1.8% and 1.0% more than before power-down.

The bias and the network alone (`signoff run signoff/illa_blocks.toml`) match their schematics in LVS, are clean in DRC, and meet their rows. Their areas are 1,320 um^2 and 36,734 um^2, each within its goal of 2% over its area before power-down (doc/attempts/bias_area.rst), and the run ends in SIGNOFF PASS. The bias feeds a copy of the OTA's tail diode, with vbp loaded by the gates it drives, and the network's row is the 12 dB ratio of each extracted string read through its closed switch:

| Corner | typical | slow_cold | slow_hot | fast_hot | fast_cold | fs_hot_low |
|---|---|---|---|---|---|---|
| Bias current (uA), window 12 to 32 | 20.37 | 12.43 | 20.52 | 31.08 | 19.41 | 27.41 |
| 12 dB string ratio (dB), window 11.925 to 12.165 | 12.047 | 12.078 | 12.085 | 12.011 | 12.002 | 12.011 |

The amplifier with the enclosed-gate core (`signoff run signoff/illa_elt.toml`) meets every row of the table above at every corner and ends in SIGNOFF PASS, with the enclosed-gate OTA and CMFB, the bias and the network simulated from their extracted layouts. The enclosed-gate core alone (`signoff run signoff/illa_core_elt.toml`) matches its schematics in LVS, is clean in DRC except the Gat.f items of its gate rings, and holds core_cm_pm. doc/datasheet.rst sets the two cores side by side, and every figure there names its run.

The dual amplifier (`signoff run signoff/illa_dual.toml`) matches circuit/illa_dual.spice with illa_amp and its blocks in LVS, is clean in DRC except the Gat.f items of its 90 Wave gates, and holds these rows on its flat extracted netlist at six corners, gain_match over 30 mismatch samples at typical and at fs_hot_low. Its area is 398,300 um^2 (792.6 um by 502.5 um, 2.10 times illa_amp). The crosstalk row is a stretch row, because Magic extracts no substrate resistance, so substrate coupling is in no figure:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of channel A's 0 dB step at 100 kHz | at least -0.15, at most 0.15 | 0.01658 | dB | slow_hot | -0.016058 | 0.01658 | met |
| Gain of channel B's 0 dB step at 100 kHz | at least -0.15, at most 0.15 | 0.01658 | dB | slow_hot | -0.016058 | 0.01658 | met |
| Gain of channel A's 6 dB step at 100 kHz | at least 5.871, at most 6.15 | 6.0355 | dB | slow_hot | 5.9862 | 6.0355 | met |
| Gain of channel B's 6 dB step at 100 kHz | at least 5.871, at most 6.15 | 6.0355 | dB | slow_hot | 5.9862 | 6.0355 | met |
| Gain of channel A's 12 dB step at 100 kHz | at least 11.892, at most 12.15 | 12.059 | dB | slow_hot | 11.984 | 12.059 | met |
| Gain of channel B's 12 dB step at 100 kHz | at least 11.892, at most 12.15 | 12.059 | dB | slow_hot | 11.984 | 12.059 | met |
| Largest difference between the two channels' gains over the three steps at 100 kHz, worst of 30 mismatch samples | at most 0.05 | 0.020976 | dB | typical sample 28 | 0.00256 | 0.020976 | met |
| -3 dB bandwidth of channel A's 12 dB step | at least 10 | 15.172 | MHz | slow_hot | 15.172 | 26.831 | met |
| -3 dB bandwidth of channel B's 12 dB step | at least 10 | 15.172 | MHz | slow_hot | 15.172 | 26.831 | met |
| Quiet channel's differential output over the driven channel's at 1 MHz, both at 12 dB, the worse direction; substrate coupling is not modelled, since the extraction holds no substrate resistance | at most -80 | -222.33 | dB | slow_hot | -225.18 | -222.33 | met (stretch) |
| The crosstalk bench with 40 fF from outp_a to inp_b, channel A driven, which shows that the bench sees the coupling that -80 dB stands for | at least -81, at most -79 | -79.924 | dB | slow_hot | -80.002 | -79.924 | met |
| Supply power of the dual with both gain controls clocked at 50 MHz; the specification's 3.0 mW holds for each channel | at most 6 | 3.2074 | mW | typical | 3.2074 | 3.2074 | met |
| Supply current of the dual with both channels in power-down and the clock running at 50 MHz, 1 uA a channel | at most 2 | 0.075005 | uA | typical | 0.075005 | 0.075005 | met |

The macro illa_pga is the drawn amplifier with its routed gain control in one cell, every pin on its bottom edge (`make macros` draws it, with its LVS netlist and the LEF abstract that Magic writes). Its sign-off configuration is not in CI yet: in the clean-clone run of commit d68ceee it matched circuit/illa_pga.spice, with the routed gain control's netlist read back from the flow, in LVS, was clean in DRC except the Gat.f items of its 45 Wave gates, passed signoff's lef check, caught its planted fault (two selects exchanged) and held these rows on its flat extracted netlist, standard cells included; but that run took 30.1 minutes, and drawing the macros in `make layout` broke the build of the dual's planted fault. The dual macro illa_dual_pga is drawn the same way and tested (doc/design_notes.rst):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of the 0 dB step at 100 kHz with rst_n held low, flat extracted macro with its logic | at least -0.15, at most 0.15 | 0.01658 | dB | slow_hot | -0.016058 | 0.01658 | met |
| Supply current in power-down with the clock running at 50 MHz, flat extracted macro with its logic | at most 1 | 0.03658 | uA | typical | 0.03658 | 0.03658 | met |
| Supply current in power-down with the clock running at 50 MHz, flat extracted macro, every corner | at most 20 | 0.90744 | uA | fast_hot | 0.00059339 | 0.90744 | met |

The illa_core, illa_core_elt, illa_top and illa_dual runs end in SIGNOFF OPEN, because the kit's extra DRC rule Gat.f flags every bent gate on Activ, which every Wave unit and every enclosed-gate ring is. Those items stand in signoff/pending with a 'tool:' reason, and tests/test_layout_blocks.py, tests/test_layout_top.py and tests/test_layout_dual.py check that every Gat.f marker lies on a unit gate. These Gat.f rows are the only items in signoff/pending.

## Model

model/illa_amp.va is a Verilog-A model of the whole amplifier with the ports of illa_amp, compiled by OpenVAF. It holds the two tapped strings, the tap switches driven by analog select inputs, a two-pole OTA with finite DC gain and three cubics (a static one, the input pair's before the dominant pole and the output stage's after it), the output common mode, the swing limits and the input noise density. The `model` bench (benches/model_bench.py, fit in model/fit.py) fits its parameters at each corner from simulations of the blocks at that corner, then runs the transistors and the model in the same testbenches and prints model_error_db, the largest difference of the three step gains at 100 kHz, and model_thd_error_db, the difference of their THD at 0.8 Vppd, 1 MHz and the 12 dB step (0.09 to 0.86 dB over the corners). The cubics are fitted from open-loop tones of the OTA at 0.3, 1 and 2 MHz under the 12 dB loading. The model carries the long-spectrum runs (`make model-spectrum`), whose results are in doc/runs/model_spectrum.txt and in the datasheet.

## Gain control

The `logic` bench (benches/logic.py) runs rtl/illa_gainctl.sv in Icarus through ngspice's d_cosim, driving the model's select inputs, and checks every clock cycle against a reference model of the rules: the tap of each settled code, make-before-break, the two-cycle filter on glitches and skew, and reset to 0 dB. Its fixed-seed sequence holds 2,000 random gain events, power-downs among them, and the directed cases, pd during a gain change and in reset among them. The same bench runs a reset test in Icarus on the RTL and on the synthesised netlist, with every input unknown until reset, pd included, and counts outputs still unknown after reset.

flow/run.sh takes the gain control through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 (`make flow`), with slow and fast corners repaired together. flow/constraint.sdc holds the 50 MHz clock, the 5% early and late derates, and port budgets counted from the mean clock arrival at the registers, which flow/post_cts.tcl reads again once the clock tree is built, so the flow's own repair sees all of them. The script then times the routed block with each Liberty corner loaded alone, the slow one on the flow's extracted RC raised by 11% and the fast one on it lowered by 11%, and runs the kit's KLayout DRC on the final GDS on one thread. Density rules are left out of that DRC, because they are met by fill on the whole die. The asynchronous gain, rst_n and pd pins are bounded to half a period, and sel[2:0] drive 20 fF each. pd also gates the clock through an AND cell (sg13g2_and2_1), so the script times that clock-gating check too and stops if it finds other than exactly one. The flow's metric report is skipped (SKIP_REPORT_METRICS), because OpenSTA's through-path report does not end on a clock gated ahead of its own input delay's reference pin.

## Power-down

pd high puts the channel to sleep. The bias holds vbp at vdd, vbn and its start-up kick at vss, and opens the source of its weak start-up pull-up, so the start-up branch can't restart the core. The OTA pulls its tail diode, vbn, vbc, vcmfb and both first-stage outputs to vss and vbo to vdd, and the CMFB's start-up pull-up has its gate on pd. Every block makes its own complement with a minimum inverter. The outputs then rest at the sensor's common mode through the strings, and the gain control is held in reset at 0 dB with its clock stopped inside the IP by an AND cell, so a clock left running costs nothing from the IP's supply. In the CI run the channel draws 0.038 uA at typical with the clock running at 50 MHz and 0.036 uA with it held, at most 0.78 uA at fast_hot with the synthesised gain control (the macro illa_pga, whose routed gain control adds the flow's 15 buffer and clock cells, draws at most 0.91 uA there: 0.907 uA on the flat extracted macro in the clean-clone run of d68ceee), its outputs rest at 0.690 to 0.700 V, and the gain is back within 0.15 dB of 12 dB within 0.25 us of pd falling at every corner (doc/runs/wake_corners.txt, `make wake-corners`). doc/datasheet.rst gives every corner.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each is caught in CI:

| Fault | Slip | Caught by |
|---|---|---|
| cmfb_inputs_swapped | the CMFB error pair's inputs exchanged in the schematic, so the common-mode loop turns positive | output_cm in signoff/illa.toml |
| string_segment_length | the trim stripe of the second segment of both strings drawn with the third segment's trim length, which moves the model's fitted string (rp2 from 3,199 to 3,996 ohm at typical, doc/runs/fault_model_parameter.txt) | gain6 in signoff/illa.toml |
| wave_apothems_on_radii | every Wave unit drawn with its octagon apothems on the channel radii, about 6% wide | LVS in signoff/illa_core.toml |
| make_before_break_dropped | the new tap replaces the old one at the same clock edge, with no overlap cycle | logic_bench in signoff/illa.toml |
| network_trims_at_unit | every stripe of string N drawn from the unit stripe, so its four trims come out 21 um long | ratio12 in signoff/illa_blocks.toml |
| elt_unit_untrimmed | every enclosed-gate unit drawn at the inner apothem that the mean edge length gives instead of its trimmed one, about 3% wide | LVS in signoff/illa_core_elt.toml |
| dual_outputs_exchanged | channel B's two output labels exchanged at the dual's edge | LVS in signoff/illa_dual.toml |
| bias_startup_ungated | the bias start-up pull-up's source on vdd instead of behind its power-down switch, so in pd it drives the kick against its clamp (0.61 uA at typical on the schematic) | pd_leakage in signoff/illa.toml |

## Recorded runs

Runs outside CI are recorded in doc/runs/: the crossings of the specification's ranges (`make crossings`, and `make crossings-elt` with the enclosed-gate core), the gain mismatch at the worst corner (`make gain-mismatch`), the output common mode over mismatch (`make outcm-mismatch`), the open-loop distortion of the OTA (`make open-loop-hd3`), the spectra and gain of the fitted model (`make model-spectrum`), the input noise density before and after the noise work (`make noise-density`), the noise contributions by device (`make noise-contributions`), the top-level wiring (`make top-wiring`), the Wave and enclosed-gate units side by side (`make unit-comparison`), the dual's own wiring (`make dual-wiring`), the whole dual with its logic at every corner (`make dual-tone-corners`), the wake-up from power-down at every corner (`make wake-corners`) and the model's fitted string under the planted segment fault (`make fault-model-record`). `make plots` draws the datasheet plots in doc/plots/ from those records, and `make datasheet-tables` writes the datasheet's tables from the last `make signoff`.

## Set-up

You need the tools of this machine on PATH (ngspice 45 with d_cosim, Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD, KLayout, Magic, and Python 3.11 or newer with its venv module; the project was checked with 3.11.7), OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off command (`signoff help`). Two commands do all the set-up and checking. Each first makes the project's own Python virtual environment in build/venv and installs the packages of requirements.txt into it, so they also work where the system Python refuses `pip install`. Every Python step of the Makefile, and the `python3` that signoff's benches call, runs in that environment:

```
make signoff    # synthesise the logic, compile the model, build the gm/ID tables, draw the
                # four blocks, the top cell, the enclosed-gate core and the dual, then signoff
                # run on signoff/illa_core.toml, signoff/illa_core_elt.toml,
                # signoff/illa_blocks.toml, signoff/illa_top.toml, signoff/illa_dual.toml,
                # signoff/illa.toml and signoff/illa_elt.toml
make test       # the same build, the RTL self-check in Icarus, then pytest
```

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure stands in signoff/pending, and SIGNOFF FAIL or SIGNOFF ERROR means that something is broken. `.ci/run` runs both commands and prints signoff/pending. `make signoff` prints the verdict of every configuration and fails if any ends in SIGNOFF FAIL or ERROR.

To run one bench at one corner while you work, use `signoff sim signoff/illa.toml BENCH --corner typical`. `make signoff` runs the seven configurations side by side and then prints each one's output in order. The whole `.ci/run` of commit a57f8a8, which runs the same configurations as this revision without the gain control's pin sides (flow/pins.tcl) and the macros' scripts and tests, took 24.8 minutes (180 CPU-minutes) on 8 cores in a clean clone with an empty HOME; only another job's short layout scripts ran beside it. The whole `.ci/run` of commit d47af12, which adds those and changes no configuration, took 44.6 minutes (328 CPU-minutes, its tests alone 20.3 minutes) on 8 cores in a clean clone with an empty HOME, over the 30-minute budget; what made it slower was not measured. `.ci/run` builds once and then runs the tests beside the sign-off. `make signoff` gives signoff/illa.toml 16 workers at full priority, because its own long benches (dualtone, pd, wake, startup_pd, dualpd) are queued behind the 160 runs of the rows it includes, runs the dual at full priority for its long single runs, the enclosed-gate amplifier at nice 3 and the short configurations at nice 5. Before these changes the run took 35.6 minutes (220 CPU-minutes): the shorter tone, thd, spur and power benches and the dual gain bench's alter in place of alterparam each keep their figures (doc/design_notes.rst).

## Files

| Path | Contents |
|---|---|
| circuit/ | the analog blocks and levels, hand-written SPICE |
| layout/ | the gdstk scripts of the drawn OTA, CMFB, bias, network and top cell, the Wave unit, the enclosed-gate unit and its trim (elt.py), the dual (illa_dual.py), the macros with the routed gain control (illa_pga.py, illa_dual_pga.py) and their LEF writer (lef.py), with the top-level helpers it shares with illa_amp (toplevel.py), placement and routing, the Gat.f check and the layout pictures |
| rtl/ | the gain control, its Yosys scripts (synthesis, and the routed netlist read back from the flow) and the netlister that turns the mapped or routed cells into a SPICE subcircuit |
| sizing/ | gm/ID tables from ngspice sweeps (gmid.py), Wave geometry (wave.py), tap centring (taps.py) and the reader of `signoff sim` output (simlog.py) |
| records/ | the scripts of the recorded runs in doc/runs (crossings.py, gain_mismatch.py, noise_density.py, noise_contrib.py, wire_loads.py, unit_compare.py, and bench_corners.py for one bench at every corner) |
| benches/ | one ngspice deck a specification row, shared includes, measure.py for the transient figures, the model bench (model_bench.py) and the logic bench (logic.py with its stimulus, checker, d_cosim wrapper and reset test) |
| model/ | the Verilog-A model (illa_amp.va), its parameter fit (fit.py) and the long-spectrum generator (spectrum.py) |
| flow/ | the OpenROAD flow script of the gain control, its configuration, constraints, pin sides (pins.tcl), timing script and report reader |
| signoff/ | illa.toml, illa_core.toml, illa_blocks.toml and illa_top.toml, the dual's illa_dual.toml, the enclosed-gate core's illa_elt.toml and illa_core_elt.toml, the rows and benches that both amplifier configurations include (illa_rows.toml), the locked copies illa.limits.toml and illa_core.limits.toml, and pending |
| tests/ | pytest tests, the RTL self-check, test inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet.rst with its generated datasheet_results.rst (doc/results.py), design_review.rst, design_notes.rst, runs/ (recorded runs), plots/gmid.png (sizing/gmid.py), plots/illa_core_layout.png, illa_core_elt_layout.png, illa_dual_layout.png and pair_units_layout.png (layout/png.py), and plots/gain_vs_frequency.png, thd_vs_amplitude.png and noise_density.png (doc/plots.py) |

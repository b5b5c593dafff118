ILLA datasheet
==============

ILLA is a fully differential programmable-gain amplifier for the readout
channel of a dosimeter chip on IHP SG13G2. It takes the differential output of
the sensor's transimpedance stage through 200 ohm per side and drives the
on-chip ADC, 2 pF per output, at a gain of 0, 6 or 12 dB. It runs from a 1.08
to 1.32 V supply over -40 to 85 C and draws about 1.6 mW. The input pair and
the tail mirror of its OTA are Wave (S-gate) MOSFETs, a layout for hardness by
design that is symmetric where an annular gate is not ("Mitigating MOSFET
Radiation Effects by Using the Wave Layout in Analog ICs Applications",
Section III). There is no radiation model in the kit, so no dose figure is
given.

The gain is set by two tapped rppd strings. The string of each side runs from
its input pin to the output of the opposite polarity, and the OTA input of that
side is connected to one tap through a PMOS switch. Because the OTA input
draws no current, the switch carries no signal current, and the gain is the
string resistance after the tap over the resistance before it, the 200 ohm
source included. A small synchronous block sets the tap from two asynchronous
gain pins.

Block diagram
-------------

::

              200R   +-------------------- string P (rppd, taps 0/6/12 dB) ----+
    sensor P --/\/\--+ inp                                                      |
                          tap switches (PMOS, no signal current)                |
                                |                                               |
                                v   +---------------- illa_ota ----------+      |
                             in_p --| Wave NMOS pair -> folded cascode   |-- outn --> ADC N (2 pF)
                             in_n --| Wave tail mirror -> NMOS CS stage  |-- outp --> ADC P (2 pF)
                                ^   | Miller Cc, Rz                      |      |
                                |   +--------^-------------^-------------+      |
                                |            | vcmfb       | ibias              |
    sensor N --/\/\--+ inn      |   +-- illa_cmfb -----+   |  +-- illa_bias --+ |
              200R   +----------+   | output average,  |<--+  | constant gm,  | |
                     string N       | replica of one   |      | start-up      | |
                                    | folded side      |      +---------------+ |
                                    +------------------+                        |
    gain[1:0], clk, rst_n --> illa_gainctl (kit standard cells) --> sel[2:0] to the tap switches

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - illa_ota
     - Wave NMOS pair and Wave tail mirror into a folded cascode, NMOS
       common-source second stage with PMOS loads, Miller capacitors with
       rppd zero resistors
   * - illa_cmfb
     - Output average through two rppd resistors, error amplifier built as a
       replica of one side of the folded stage, common-mode start-up clamp
   * - illa_bias
     - Constant-gm beta multiplier on rppd with its start-up branch
   * - illa_network
     - Two compensated tapped rppd strings (each segment shunted by cap_cmim
       for a 15 ns time constant), six PMOS tap switches with their n-wells on
       the taps, and their drivers
   * - illa_gainctl
     - Synchroniser, two-cycle stability filter, make-before-break tap change,
       reset to 0 dB

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Note
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - 1.2 V nominal
   * - inp, inn
     - input
     - 0.7 V common mode
     - from the sensor stage through 200 ohm per side
   * - outp, outn
     - output
     - 0.7 V common mode, 0.5 to 0.9 V
     - 2 pF each (ADC)
   * - vcm
     - input
     - 0.7 V
     - common-mode reference, gate load only
   * - gain[1:0]
     - input
     - CMOS, asynchronous
     - see the gain settings below
   * - clk
     - input
     - CMOS, up to 50 MHz
     - the chip's clock
   * - rst_n
     - input
     - CMOS, asynchronous assert, active low
     - selects 0 dB
   * - pd
     - input
     - CMOS, asynchronous, active high
     - power-down, see below; pd_a and pd_b on the dual

Gain settings
-------------

The gain is measured from the source's open-circuit voltage to the
differential output. Each string is 24 kohm with the 200 ohm source, and the
taps divide it as below. The ratios lie slightly above 1, 2 and 4 so that the
OTA's finite gain is made up at the middle of the corners.

.. list-table::
   :header-rows: 1

   * - gain[1:0]
     - Gain
     - Tap
     - Resistance before the tap
     - Resistance after the tap
   * - 00
     - 0 dB
     - sel[0]
     - 12.0 kohm
     - 12.0 kohm
   * - 01
     - 6 dB
     - sel[1]
     - 8.0 kohm
     - 16.0 kohm
   * - 10, 11
     - 12 dB
     - sel[2]
     - 4.8 kohm
     - 19.2 kohm

Gain control
------------

The gain pins are sampled on the rising clock edge by a two-flop
synchroniser. A code is taken only when it is sampled on two consecutive
edges and differs from the present step, so a glitch or skew between the two
gain bits never reaches the taps. When a code is taken, the new tap is closed
one clock before the old tap opens, so the OTA input always has a tap. Codes
10 and 11 both select 12 dB. rst_n low selects 0 dB at once, without the
overlap cycle, and after rst_n rises the gain pins are sampled from the third
rising edge. pd high acts as rst_n low and also stops the clock of every
flip-flop through an AND cell inside the IP. When pd falls while clk is high,
the gated clock rises with it, and the reset synchroniser may count that
edge, so the tap can follow a held code one clock sooner than after rst_n. The figures below are for a 50 MHz clock (T = 20 ns), with about
0.25 ns of clock to output in the kit's flip-flops.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Clocks
     - At 50 MHz
   * - Gain pin change to new tap closed
     - 3 to 4 T
     - 60 to 80 ns
   * - Gain pin change to old tap opened
     - 4 to 5 T
     - 80 to 100 ns
   * - Overlap, both taps closed
     - 1 T
     - 20 ns
   * - Code held for less than 1 T
     - never taken
     - under 20 ns
   * - Code held for 1 to 2 T
     - taken if sampled on two edges
     - 20 to 40 ns
   * - Code held for 2 T or more
     - always taken
     - 40 ns or more
   * - rst_n low to 0 dB
     - asynchronous
     - about 0.25 ns
   * - rst_n high to the tap of a held code
     - 5 to 6 T
     - 100 to 120 ns
   * - pd high to 0 dB, clock stopped inside
     - asynchronous
     - about 0.3 ns
   * - pd low to the tap of a held code
     - 4 to 6 T
     - 80 to 120 ns

These rules are checked by the ``logic`` bench (benches/logic.py). It runs the
RTL in Icarus through ngspice's d_cosim, driving the Verilog-A model's select
inputs through 1 kohm and 20 fF, with pins driven through 1 kohm and 200 ps
edges. A fixed-seed sequence of 2,000 random gain events with glitches, skew
between the bits, resets and power-downs, plus directed cases (pd at each
step and in each cycle of a change, waking in each half of the clock period,
pins moving in pd, and all four orders of pd and rst_n), gives 17,449 checked
cycles with 62 power-downs against a reference model of the rules. The same bench runs a reset
test in Icarus on the RTL and on the synthesised netlist, with every input,
pd included, unknown until reset and the clock running, and counts outputs still unknown
after reset. The gain control goes through the stock OpenROAD flow for
ihp-sg13g2 (flow/run.sh) with a 50 MHz clock and a 5% derate, and is timed
with the slow and the fast Liberty corner each loaded alone.

Power-down
----------

pd high puts the channel to sleep between readings. Every bias line is then
driven to its off level: vbp and vbo to vdd, and the tail diode, vbn, vbc,
vcmfb and both first-stage outputs to vss. The tails, the folding stage and
both output stages carry no current, and the outputs are high impedance. The
bias keeps its start-up branch off, with the kick held low and the source of
its weak pull-up opened, so it can't restart the core, and the CMFB's start-up
pull-up is gated off. Each block makes its own complement of pd with a
minimum inverter. The outputs then rest at the sensor's common mode through
the strings and the CMFB's averaging resistors, so the ADC inputs stay in
range, and the sensor sees about 348 kohm differential instead of 24 kohm a
side. The gain control is held in reset (the 0 dB tap) with its clock stopped
inside the IP, so a clock left running at the pin costs next to nothing.

When pd falls, the bias kick restarts the core and the common-mode loop
settles, while the reset synchroniser of the gain control releases after two
clocks and the tap follows the gain pins as after reset. The clock must run
for about eight cycles after pd falls for a held 12 dB code to reach the
taps.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
   * - Supply current in pd
     - typical, clock running at 50 MHz
     - 0.038 uA (at most 1 uA)
   * - Leakage in pd
     - typical, clock held low
     - 0.036 uA (at most 0.2 uA)
   * - Supply current in pd, every corner
     - clock running at 50 MHz, gain control as the synthesised netlist
     - 0.0048 to 0.78 uA (at most 20 uA)
   * - Supply current in pd, every corner, macro illa_pga
     - clock running at 50 MHz, routed gain control with the flow's buffers
     - 0.0006 to 0.91 uA, 0.907 uA at fast_hot (at most 20 uA)
   * - Output common mode in pd
     - every corner, sensor at 0.7 V
     - 0.690 to 0.700 V (0.6 to 0.8 V)
   * - Wake time
     - pd falling to the gain last within 0.15 dB of 12 dB
     - 0.25 us at every corner, the windows' step (at most 10 us)
   * - Start-up with pd released at full supply
     - 1 us and 1 ms ramps, every corner
     - 0.23 to 0.55 us (at most 10 us)

The figures come from the pd, wake and startup_pd benches of ``signoff run
signoff/illa.toml`` (four blocks extracted, gain control as kit cells) and
from ``make wake-corners`` (doc/runs/wake_corners.txt), except the macro's
row, which comes from the flat extracted illa_pga in the clean-clone run of
commit d68ceee (see Integration). The flow adds 15 cells to the gain control
(clock-tree, hold, input and output buffers, a placement buffer and a clock
load inverter), whose leakage makes the macro's figure the one to budget at
the hot corner. The pd bench starts in operation, enters pd with the clock
running, holds the clock low, and averages the supply current over 20 clock
cycles of the transient in each state. It never takes the current from an
operating point, which leaves the gain control's latches in an arbitrary
state. The wake bench releases pd with the pins at 12 dB and a 1 MHz tone at
0.8 Vppd out, and the wake time is the start of the first 1 us window,
stepped by 0.25 us, after which no window's gain leaves 20log4 by more than
0.15 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current in pd, clock running (uA)
     - Output common mode in pd (V)
     - Start-up with pd, worst ramp (us)
     - Wake time (us)
   * - typical
     - 0.0375
     - 0.6983
     - 0.23
     - 0.25
   * - slow_cold
     - 0.00475
     - 0.6998
     - 0.55
     - 0.25
   * - slow_hot
     - 0.0899
     - 0.6955
     - 0.34
     - 0.25
   * - fast_hot
     - 0.781
     - 0.6896
     - 0.32
     - 0.25
   * - fast_cold
     - 0.0212
     - 0.6995
     - 0.42
     - 0.25
   * - fs_hot_low
     - 0.188
     - 0.6934
     - 0.46
     - 0.25

The wake time reads 0.25 us at every corner because that is the step of
the windows: the first window that starts 0.25 us after pd falls is already
within 0.15 dB, so the gain settles in less than that. The figures of the
table come from the same CI run, except the wake time at slow_hot,
fast_hot, fast_cold and fs_hot_low, which comes from ``make wake-corners``.

Two effects are outside the rows. At pd entry the output loads turn off
before the second-stage drivers, so the outputs dip for a moment, to about
0.50 V at typical and 0.465 V at fast_hot, about 55 ns after pd rises, and
return to the resting common mode through the strings in about 0.25 us
(review of the schematic, doc/design_review.rst). In pd the sensor also
sources a small common-mode current into each input, which leaves through
the leaking output drivers: 0.09 uA a side at typical and 0.48 uA at
fast_hot.

Leakage rises steeply with temperature, so the current in pd is set by the
hot corners (fast_hot, 1.32 V, 85 C). The kit's latch clock gate was not
used for the gate of the gain control's clock, because its clock pin draws
0.65 uA at 50 MHz with its gate closed. A plain AND cell with clk on one
input draws nothing from the IP's supply with its other input low, and it is
safe here because every flip-flop but the reset synchroniser is held in
reset whenever pd changes (doc/design_notes.rst).

Characteristics
---------------

Every figure below comes from the whole ``make signoff`` run that CI also
makes, run on the sources of this revision on 8 cores. In that run, signoff
simulates the bias, the OTA, the CMFB and the network from their extracted
layouts, with the top cell's wiring as estimated loads taken from its
extraction, and the whole-circuit rows (tone, power, the power-down rows,
wake_time and dual_pd_tone) also hold the gain control as the transistors of
its kit cells. The rows of
signoff/illa_top.toml run on the whole amplifier extracted from its top cell,
those of signoff/illa_elt.toml on the enclosed-gate OTA and CMFB with the
same bias and network, and those of signoff/illa_dual.toml on the whole dual
extracted flat. The model rows compare the Verilog-A model with the
transistors. The logic rows come from
the RTL, and the slack and violation rows from the routed gain control. The
Netlist column names the source of each row. The tables are written by
doc/results.py from that run's spec/values.csv files and model cards (``make
datasheet-tables`` after ``make signoff``).

.. include:: datasheet_results.rst

The input noise at the 12 dB step is 16.3 nV/rtHz at typical and 13.4 to
19.1 nV/rtHz over the six corners (noise12 and noise12_corners above, all
blocks extracted), worst at slow_hot, where the white noise of the resistors
and of the constant-gm OTA both rise. At typical the strings give
13.8 nV/rtHz of it and the source 2.6. The OTA and the closed tap switches
add 6.1 nV/rtHz of white and 2.7 nV/rtHz of flicker noise at the OTA input
(doc/runs/noise_contributions.txt, schematic).

Verilog-A model
---------------

model/illa_amp.va is a behavioural model of the whole amplifier with the ports
of illa_amp, compiled by OpenVAF (``make model``). It is continuous-time, so
each select is an analog input that turns its tap on above vdd/2, and so is
pd. The model holds:

- both tapped strings with their 15 ns shunts and their thermal noise, so the
  gain of a step is G = R_after / R_before with the source resistance in
  R_before,
- the tap switches, whose conductance follows their select voltage,
- the OTA as a transconductor into a dominant pole with DC gain a0 and unity
  frequency gbw, then a second pole fp2, with three cubics: a static input
  error c3, the input pair's cubic c3pair in the differential input, and the
  output stage's cubic c3out, which sits after the dominant pole, so its
  share of the input error rises as the first stage's gain falls,
- the output common mode as vcm + dvcm, and symmetric swing limits between
  vlow and vhigh with a sharp limiter,
- the OTA's input noise density en and the supply current idd,
- power-down: with pd above vdd/2 the OTA's transconductance, its output
  conductance and idd fade smoothly to zero, so the outputs follow the
  strings. The wake-up is not modelled, because OpenVAF is continuous-time
  only, and the model's pd is not compared with the transistors.

The ``model`` bench of signoff/illa.toml (benches/model_bench.py, fit in
model/fit.py) fits every parameter at each corner from simulations of the
blocks at that corner: the string segments and switch resistance from an
operating point of illa_network, a0, gbw and fp2 from the OTA's open-loop
response under the string and 2 pF (the crossover and its phase are kept),
vlow and vhigh from a DC sweep through both swing limits, dvcm and idd from
the operating point, and en so that the model's input noise at the 12 dB
step and 1 MHz equals the transistors'. c3, c3pair and c3out are fitted from
open-loop tones of 0.8 Vppd at 0.3, 1 and 2 MHz under the 12 dB loading,
with the loop closed for the operating point only. Each tone's third
harmonic, referred to the OTA input through the OTA's gain at the harmonic,
is matched by least squares with the model's swing limiter counted in. The
bench then simulates the transistors and the model in the same testbenches
and prints model_error_db, the largest difference of the three step gains
at 100 kHz, and model_thd_error_db, the difference between the model's THD
and the transistors' in the thd row's testbench. The fitted parameters are
listed above.

The model follows the transistors closely in gain and at the 1 MHz test
tone, and less closely elsewhere. Its 12 dB bandwidth lies 6 to 16% above
the transistors' at every corner (the model bench prints both), because the
two-pole fit leaves out the OTA's higher poles and its zero. At 0.8 Vppd,
1 MHz and the 12 dB step its THD lies within 0.9 dB of the transistors' at
every corner (the model_thd row above, extracted blocks): it gives -86.1
against -85.9 dB at typical and -69.9 against -69.1 dB at slow_hot. It is
slightly optimistic at the hot, low-supply corners, because it leaves out
most of the transistors' fifth harmonic, which is about -80 dBc there. The
distortion is fitted from tones between 0.3 and 2 MHz, so treat the
long-spectrum figures at 5 and 10 MHz as estimates.

Long spectra
------------

These curves come from the Verilog-A model fitted at typical and at
fs_hot_low, the corner whose fitted card predicts the largest third harmonic
at the 12 dB step (``make model-spectrum``, record in
doc/runs/model_spectrum.txt). Each tone is a coherent record of 4096 samples
over 31 cycles after the start-up transient. The same runs with the three
cubics removed and the limits at 100 V give a floor below -249 dB, so the
figures are the model's and not the simulator's.

.. list-table:: Model, 0.8 Vppd output at 1 MHz
   :header-rows: 1

   * - Step
     - THD, typical (dB)
     - SFDR, typical (dB)
     - THD, fs_hot_low (dB)
     - SFDR, fs_hot_low (dB)
     - -3 dB bandwidth, typical (MHz)
     - -3 dB bandwidth, fs_hot_low (MHz)
   * - 0 dB
     - -94.0
     - 94.0
     - -77.7
     - 77.7
     - 57.3
     - 66.1
   * - 6 dB
     - -90.5
     - 90.5
     - -74.2
     - 74.2
     - 37.7
     - 45.7
   * - 12 dB
     - -86.1
     - 86.1
     - -69.8
     - 69.9
     - 21.4
     - 26.5

Over 0.2 to 1.0 Vppd the model's THD rises by about 12 dB for each doubling
of the amplitude, as a cubic gives, and reaches -63.3 dB at 1.0 Vppd on the
12 dB step at fs_hot_low. At 0.8 Vppd it rises with frequency, because the
output stage's error referred to the input grows as the loop gain falls. On
the 12 dB step at typical it is -98.5 dB at 100 kHz, -86.1 dB at 1 MHz and
-66.7 dB at 5 MHz (doc/runs/model_spectrum.txt).

.. figure:: plots/gain_vs_frequency.png

   Gain of each step against frequency, Verilog-A model fitted at typical and
   at fs_hot_low. Drawn by doc/plots.py from doc/runs/model_spectrum_gain.csv.

.. figure:: plots/thd_vs_amplitude.png

   THD at 1 MHz against the differential output amplitude, Verilog-A model.
   Drawn by doc/plots.py from doc/runs/model_spectrum_distortion.csv.

.. figure:: plots/noise_density.png

   Input-referred noise density at the 12 dB step and typical, with the
   200 ohm source resistors, from the transistors with every block extracted
   (``make noise-density``, record in doc/runs/noise_density.txt), beside the
   record of the design before its noise work (OTA and CMFB extracted,
   doc/runs/noise_density_before.txt). At 1 MHz it is 16.3 nV/rtHz, against
   19.0 before.

Layout
------

The OTA and the CMFB are drawn by layout/illa_ota.py and layout/illa_cmfb.py
with gdstk (``make layout``). The Wave input pairs are common-centroid arrays
(ABAB over BABA) with dummies, the tail units sit around their diode, and the
rest is mirror-symmetric about the same axis.

The bias is drawn by layout/illa_bias.py. Its four K units stand two on each
side of their diode in one row with a dummy at each end, and the PMOS diode,
its copy into the NMOS diode and the two output units share one n-well row,
also between dummies. The resistor is two straight rppd stripes of
18.565 um in series, joined at their upper heads on Metal2.

The network is drawn by layout/illa_network.py. Each segment is whole 21 um
unit stripes of rppd and one trim stripe, which sizing/taps.py sets when it
centres the taps on the extracted network. The P and N stripes alternate
down one column with a dummy at each end, each string a serpentine of
straight stripes joined in metal. The shunts sit beside the column, and the
tap switches and their drivers at the edge that faces the OTA inputs, each
tap's path mirrored about the axis.

The top cell illa_amp (layout/illa_amp.py) stacks the network, the OTA, the
CMFB and the bias on one axis. Straight Metal5 risers placed by the script
join each net's tracks in the blocks, and the outputs run beside the network
to its far end. pd runs on one more Metal5 riser from the three blocks' pd
tracks and steps over on Metal4 under the OTA to its pin beside the select
pins, clear of the input wires. The top-level wiring is 4.9 to 5.2 fF on each
OTA input, 29 fF on each output and 19.7 fF on pd (doc/runs/top_wiring.txt),
and circuit/illa_amp.spice carries it as loads for the rows of
signoff/illa.toml.

Each block draws its power-down devices beside the nodes that they pull,
outside the matched arrays: the o1n and o1p pull-downs beyond the
second-stage drivers they turn off, mirrored about the axis, the other OTA
pull-downs beyond the bias NMOS, and its inverter and PMOS pull-up in a small
n-well of their own at the end of the row. In the bias the kick clamp stands
beside the start-up devices and the series switch over the weak pull-up, the
vbp pull-up and the inverter's PMOS at the left end of the mirror's n-well,
and the vbn pull-down and the inverter's NMOS over the resistor stripes. The
bias shares its channel rows between nets that lie apart, so its ten nets
take seven rows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um^2)
   * - illa_ota
     - 41,988 (41,233 before power-down, +1.8%)
   * - illa_cmfb
     - 24,407 (24,175, +1.0%)
   * - illa_bias
     - 1,320 (1,320, 0%)
   * - illa_network
     - 36,734 (unchanged)
   * - illa_amp (the whole amplifier)
     - 189,728 (377.6 um by 502.5 um; 188,595, +0.6%)

The areas are signoff's figures from the extracted cells of the same run.
Each configuration holds its cells' areas as goals of at most 2% over their
areas before power-down, and every goal is met. The bias keeps its area
because its channel rows are shared by nets that lie apart, so its three new
nets (pd, pdb and kicks) take no new row (doc/attempts/bias_area.rst).

.. figure:: plots/illa_amp_layout.png

   The drawn amplifier illa_amp, from the bottom: network, OTA, CMFB and
   bias. Drawn by layout/png.py from the GDS of ``make layout``.

.. figure:: plots/illa_core_layout.png

   Drawn OTA (left) and CMFB (right).

Dual amplifier
--------------

illa_dual holds two complete channels, A and B, each the drawn illa_amp with
its own bias, OTA, CMFB and network, on one vdd, vss and vcm
(circuit/illa_dual.spice). A bias for each channel costs about 50 uW and
keeps the channels apart, since neither channel's bias line carries the
other's signal or start-up. illa_dual_pga adds two gain controls of the same
synthesised illa_gainctl on one clk and rst_n (circuit/illa_dual_pga.spice).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Note
   * - vdd, vss
     - supply
     - shared by both channels, 1.08 to 1.32 V
   * - vcm
     - input
     - shared common-mode reference, 0.7 V
   * - inp_a, inn_a, inp_b, inn_b
     - input
     - each channel's sensor inputs, as inp and inn of one channel
   * - outp_a, outn_a, outp_b, outn_b
     - output
     - each channel's outputs, 2 pF each
   * - sel0_a, sel6_a, sel12_a, sel0_b, sel6_b, sel12_b
     - input
     - illa_dual's tap selects, from the gain controls
   * - gain_a1, gain_a0, gain_b1, gain_b0
     - input
     - illa_dual_pga's gain pins, as gain[1:0] of one channel
   * - clk, rst_n
     - input
     - illa_dual_pga, shared by both gain controls
   * - pd_a, pd_b
     - input
     - each channel's power-down, as pd of one channel

layout/illa_dual.py places two references of the drawn illa_amp cell in the
same orientation, channel B moved 415.06 um to the right of A, so both see
the same implant tilt and gradient direction. The 37.5 um strip between them
holds a continuous substrate tie to vss under a Metal4 spine and three
cap_cmim plates of 35 um by 153 um (about 24 pF) from vdd to vss. vdd, vss
and vcm cross both channels as straight TopMetal2 straps, and each channel's
pins run straight down on Metal5 to the bottom edge, so no wire of one
channel crosses the other. pd_a and pd_b run down the same way beside the
other pins. The cell is 792.6 um by 502.5 um (398,300 um^2,
2.10 times illa_amp). Its own wiring is 13 to 14.6 fF on each input, select and pd pin,
under 1 fF on each output and 62 fF on vcm (doc/runs/dual_wiring.txt,
``make dual-wiring``), and circuit/illa_dual.spice carries it as loads.

.. figure:: plots/illa_dual_layout.png

   The drawn dual illa_dual, channel A on the left, B on the right and the
   decoupling strip between them.

signoff/illa_dual.toml holds LVS and DRC of the whole dual and runs its rows
on the flat extracted dual at six corners. Its table is in the results
above. Each channel's steps and bandwidth are those of one channel within
0.001 dB and 0.1 MHz. The two channels' gains differ by at most 0.0210 dB
over 30 mismatch samples at typical and 0.0209 dB at fs_hot_low (gain_match),
the corner where the transistors add most to the spread of gain0. The dual draws 3.20 mW at typical with both
gain controls clocked at 50 MHz (dual_power), read at the source through
1 ohm and 1 nH. With both channels in power-down and the clock running it
draws 0.075 uA (dual_pd_current, at most 2 uA, 1 uA a channel), read the
same way. One channel can sleep while the other runs: in dual_pd_tone of
signoff/illa.toml, channel A holds 12 dB with its 1 MHz tone while channel B
enters pd and wakes, and A's gain over windows that hold both events, and
B's after it wakes, stays within 0.0041 dB of 20log4 at typical.

The crosstalk bench drives one channel at 1 MHz at the 12 dB step while the
other holds 12 dB with its inputs at rest, both fed from one supply source
through 1 ohm and 1 nH, and reads the quiet channel's differential output
over the driven one's in both directions. On the extracted dual it reads
about -229 dB, the simulator's floor: the channels reach each other only
through vdd, vss and vcm, which each channel sees as common mode, and the
extracted channels have no mismatch. Magic extracts no substrate resistance,
so substrate coupling is in no figure, and the crosstalk row is a stretch
row. The same bench with 40 fF from outp_a to inp_b reads -79.92 to
-80.00 dB (crosstalk_reference), which shows that the bench sees coupling of
the size that -80 dB stands for.

The whole dual with its logic runs in signoff/illa.toml as the dualtone
bench, with the four blocks extracted apart and illa_dual as a level with
its wiring loads. Channel A holds 12 dB and carries a 1 MHz tone of 0.8 Vppd
at its output while channel B steps 0, 6, 12 and back to 0 dB, the supply
rising from 0 V through 1 ohm and the clock running in bursts around reset
and each of B's changes. A's gain over windows that each hold one of B's tap
changes stays at 12.037 dB, and the worst error of either channel is
0.0097 dB at typical (dual_tone). ``make dual-tone-corners`` records the
bench at every corner (doc/runs/dual_tone_corners.txt): 0.0097 to 0.048 dB,
with about 9,200 time points and 290 to 340 s of CPU a corner.

Integration
-----------

The product cell for one channel is the macro illa_pga: the drawn illa_amp
with the routed gain control beside it, right of the outn wire under the
OTA, in one cell. ``make macros`` writes its views under build/gds/ and
none of them is committed, since each is made from the sources:

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Layout
     - build/gds/illa_pga.gds
     - layout/illa_pga.py, from the drawn blocks and the flow's
       6_final.gds (``make flow``)
   * - Abstract
     - build/gds/illa_pga.lef
     - layout/lef.py, which has Magic write it
   * - Netlist for LVS
     - build/gds/illa_pga.spice
     - make, from circuit/ and the routed gain control
       (build/flow/illa_gainctl_routed.spice, rtl/routed.tcl and
       rtl/netlist.py)
   * - Model
     - model/illa_amp.va
     - the Verilog-A model of the amplifier
   * - Gain control
     - rtl/illa_gainctl.sv
     - the RTL that the flow places and routes

The abstract is 424.01 um by 519.21 um (CLASS BLOCK, ORIGIN 188.78
18.95, since the layout's own origin lies on the amplifier's axis at the
bottom of the network). Every pin is on the bottom edge, at the x given
from that axis:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - x from the axis (um)
     - Direction
   * - outp
     - Metal5
     - -92.00
     - output
   * - vcm
     - TopMetal1
     - -85.00
     - input
   * - inn
     - Metal5
     - -17.00
     - input
   * - pd
     - Metal5
     - 8.50
     - input
   * - inp
     - Metal5
     - 17.00
     - input
   * - outn
     - Metal5
     - 92.00
     - output
   * - clk
     - Metal2
     - 129.45
     - input
   * - rst_n
     - Metal2
     - 144.81
     - input
   * - gain1
     - Metal2
     - 158.25
     - input
   * - gain0
     - Metal2
     - 173.61
     - input
   * - vss
     - TopMetal1
     - 225.73
     - ground
   * - vdd
     - TopMetal1
     - 232.73
     - power

vdd and vss reach the amplifier through its TopMetal2 straps at the bias
and the gain control through its ring, both from the two TopMetal1 pins.
Connect them to the chip's supply grid on TopMetal1 or TopMetal2, and drive
clk from the chip's 50 MHz clock with rst_n low until the supply is up. The
gain control's pins are placed by flow/pins.tcl: the selects and pd on the
edge that faces the amplifier, clk, rst_n and the gain pins on the macro's
bottom edge. The abstract holds each pin's whole wire on its layer and
blocks every layer from GatPoly to TopMetal2 over the cell (OBS). It leaves
out antenna figures for the amplifier's inputs, the analog nature of inp,
inn, outp, outn and vcm (a router sees plain signal pins), and any keep-out
for noisy wires over the inputs.

The macro's sign-off configuration is not in CI yet. In the clean-clone run
of commit d68ceee it matched its netlist with the standard cells in LVS, was
clean in DRC but for Gat.f on the Wave gates, passed the extraction and the
lef check, caught a planted fault (two select wires exchanged) and held two
rows on the flat extracted macro at every corner: the 0 dB step's gain at
100 kHz with rst_n held low, -0.016 to 0.017 dB (at most 0.15 dB either
way), and the supply current in pd with the clock running at 50 MHz,
0.037 uA at typical (at most 1 uA) and 0.0006 to 0.91 uA over the corners
(at most 20 uA). That run took 30.1 minutes, over the CI budget, and drawing
the macros in ``make layout`` broke the build of the dual's planted fault,
so ``make macros`` draws them apart until both are mended.

The dual macro illa_dual_pga (layout/illa_dual_pga.py, 885.52 um by
523.71 um, channel A's gain control mirrored at the far left and B's at
the far right, clk and rst_n shared) is drawn and written with its LEF by
``make macros`` and its layout is tested (pins on the edge, selects joined,
Gat.f only on unit gates), but it has no sign-off configuration yet. A
1 MHz tone on the flat macro is not yet recorded.

Enclosed-gate core
------------------

The enclosed-gate core is the same OTA and CMFB with every Wave unit of the
pairs and tails replaced by an enclosed-gate (annular) NMOS unit of the same
L and W. circuit/illa_ota_elt.spice and circuit/illa_cmfb_elt.spice hold it,
and the block scripts draw it with ``--unit elt`` in the same common-centroid
arrays and mirror-symmetric rows as the Wave core. Each unit is a regular
octagon gate ring on the 5 nm grid with the drain inside, the source outside,
one gate leg straight across the source to its contact and a substrate tie
ring. Magic's width of a closed ring follows no closed formula, so each size
is trimmed by extraction (``python -m layout.elt trim``): the pair unit has an
inner apothem of 3.155 um and extracts at 25.135 um by 1.05 um, and the tail
unit 2.710 um and 21.56 um by 0.9 um. The units are entered with ng=1 and the
extracted w, l, ad, pd, as and ps, and the inner drain goes to the signal
side (pair drains, tail output, the tail diode's gate).

signoff/illa_core_elt.toml holds DRC, LVS and core_cm_pm of the enclosed-gate
core, and signoff/illa_elt.toml holds every row of the amplifier on it, with
the bias and network extracted as in signoff/illa.toml. Their tables are in
the results above, and the table "Wave and enclosed-gate cores" sets the two
cores side by side. The unit figures in it come from ``make
unit-comparison`` (doc/runs/unit_comparison.txt), each unit drawn and
extracted alone, with the capacitances from an AC run of the extracted units
at typical with gate and drain at 0.5 V.

.. figure:: plots/pair_units_layout.png

   Wave pair unit (left) and enclosed-gate pair unit (right) of the same W
   and L, each in its tie ring. Drawn by layout/png.py (``make
   unit-comparison``).

The two cores differ as follows.

* The enclosed-gate unit takes 41% less area in its tie ring (127.8 against
  215.3 um^2 for the pair unit), because one ring holds the whole W where the
  Wave unit needs two half-rings side by side. The blocks keep their size
  (41,388 against 41,233 um^2 for the OTA), because the PMOS row and the
  Miller capacitors set their width.
* The inner drain is 30% larger in area than a Wave unit's drain (32.97
  against 25.28 um^2 for the pair unit) but has less than half its
  perimeter, and the outer source is the smaller one. The drain capacitance
  is 12% higher (41.9 against 37.3 fF at 0.5 V), which loads the folding
  nodes. The loop margin falls by 0.07 degrees and the common-mode margin by
  0.5 degrees at fs_hot_low, the worst corner of both.
* W and L are the same within 0.1%, so the gate capacitance (216.4 against
  219.0 fF), the gain, bandwidth, noise and distortion agree within the run's
  resolution.

Offset is not compared. The kit's mismatch model depends only on W, L and m,
so two cores of equal W and L get the same statistics by construction, and a
comparison would measure nothing (E1 in doc/design_review.rst). The kit has
no radiation model either, so no dose figure is given for either core. The
Gat.f items of the enclosed gate rings stand open in signoff/pending as the
Wave gates' do, and tests/test_layout_blocks.py holds every marker of both
cores to a unit gate.

.. figure:: plots/illa_core_elt_layout.png

   Drawn enclosed-gate OTA (left) and CMFB (right).

Limitations
-----------

The drawn core and the top cell are clean in the kit's DRC except the extra
rule Gat.f, which flags every bent gate on Activ, and so every Wave unit.
Those items stay open in signoff/pending, and tests/test_layout_blocks.py
and tests/test_layout_top.py check that every Gat.f marker lies on a Wave
gate. Every other row above is met.

The output common mode is held within 10 mV of vcm at every corner without
mismatch. Over 30 mismatch samples it reached 13.2 mV in the review of the
changed core (doc/design_review.rst). Supply rejection at the hot,
low-supply crossings with bcs passives, outside the corners of CI, is 51 to
57 dB on the worst of 10 mismatch samples (R4.1 in doc/design_review.rst).

At pd entry the outputs dip to about 0.47 V for some 0.2 us before they
rest at the sensor's common mode (Power-down above).

Below 1 MHz the input noise rises with the transistors' flicker noise, to
19.2 nV/rtHz at 100 kHz (doc/runs/noise_density.txt). The model carries white
noise only.

The long-spectrum records (doc/runs/model_spectrum.txt) come from the model
fitted to the circuit of their revision, as each record states.

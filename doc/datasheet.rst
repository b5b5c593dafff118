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
rising edge. The figures below are for a 50 MHz clock (T = 20 ns), with about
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

These rules are checked by the ``logic`` bench (benches/logic.py). It runs the
RTL in Icarus through ngspice's d_cosim, driving the Verilog-A model's select
inputs through 1 kohm and 20 fF, with pins driven through 1 kohm and 200 ps
edges. A fixed-seed sequence of 2,000 random gain events with glitches, skew
between the bits and resets, plus directed cases, gives 16,384 checked
cycles against a reference model of the rules. The same bench runs a reset
test in Icarus on the RTL and on the synthesised netlist, with every input
unknown until reset and the clock running, and counts outputs still unknown
after reset. The gain control goes through the stock OpenROAD flow for
ihp-sg13g2 (flow/run.sh) with a 50 MHz clock and a 5% derate, and is timed
with the slow and the fast Liberty corner each loaded alone.

Characteristics
---------------

Every figure below comes from the whole ``make signoff`` run that CI also
makes, run on the sources of this revision on 8 cores. In that run, signoff
simulates the bias, the OTA, the CMFB and the network from their extracted
layouts, with the top cell's wiring as estimated loads taken from its
extraction, and the whole-circuit rows (tone, power) also hold the gain
control as the transistors of its kit cells. The rows of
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
each select is an analog input that turns its tap on above vdd/2. The model
holds:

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
- the OTA's input noise density en and the supply current idd.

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
to its far end. The top-level wiring is 4.9 fF on each OTA input and 29 fF on
each output (doc/runs/top_wiring.txt), and circuit/illa_amp.spice carries it
as loads for the rows of signoff/illa.toml.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um^2)
   * - illa_ota
     - 41,233
   * - illa_cmfb
     - 24,175
   * - illa_bias
     - 1,320
   * - illa_network
     - 36,734
   * - illa_amp (the whole amplifier)
     - 188,590 (377.6 um by 499.5 um)

The areas are signoff's figures from the extracted cells of the same run.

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

layout/illa_dual.py places two references of the drawn illa_amp cell in the
same orientation, channel B moved 415.06 um to the right of A, so both see
the same implant tilt and gradient direction. The 37.5 um strip between them
holds a continuous substrate tie to vss under a Metal4 spine and three
cap_cmim plates of 35 um by 153 um (about 24 pF) from vdd to vss. vdd, vss
and vcm cross both channels as straight TopMetal2 straps, and each channel's
pins run straight down on Metal5 to the bottom edge, so no wire of one
channel crosses the other. The cell is 792.6 um by 499.5 um (395,922 um^2,
2.10 times illa_amp). Its own wiring is 14 fF on each input and select pin,
under 1 fF on each output and 62 fF on vcm (doc/runs/dual_wiring.txt,
``make dual-wiring``), and circuit/illa_dual.spice carries it as loads.

.. figure:: plots/illa_dual_layout.png

   The drawn dual illa_dual, channel A on the left, B on the right and the
   decoupling strip between them.

signoff/illa_dual.toml holds LVS and DRC of the whole dual and runs its rows
on the flat extracted dual at six corners. Its table is in the results
above. Each channel's steps and bandwidth are those of one channel within
0.001 dB and 0.1 MHz. The two channels' gains differ by at most 0.0167 dB
over 30 mismatch samples at typical and 0.0161 dB at fs_hot_low (gain_match),
the corner where the transistors add most to the spread of gain0. The dual draws 3.20 mW at typical with both
gain controls clocked at 50 MHz (dual_power), read at the source through
1 ohm and 1 nH.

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

Below 1 MHz the input noise rises with the transistors' flicker noise, to
19.2 nV/rtHz at 100 kHz (doc/runs/noise_density.txt). The model carries white
noise only.

The long-spectrum records (doc/runs/model_spectrum.txt) come from the model
fitted to the circuit of their revision, as each record states.

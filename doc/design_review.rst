Design review
=============

The plan of ILLA was reviewed before design work by reading and arithmetic,
with no simulation. The table keeps each fault that was found, with the case
that fails, its severity, the fix, and the bench row or recorded run that
covers it. Figures in the last column come from the whole ``signoff run
signoff/illa.toml`` whose table is given in README.md, on the schematic (no
layout is drawn yet).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - THD at 12 dB, 0.8 Vppd, 1 MHz. HD3 is made inside the loop at
       3 MHz, where the loop gain is only 4.7, so an open-loop HD3 of
       -30 dBc gives -43.6 dBc at slow_hot.
     - blocks thd12
     - Open-loop HD3 of the OTA under the 12 dB load budgeted at -40 dBc
       or better at slow_cold and slow_hot.
     - thd12 at every corner (worst -63.5 dBc at slow_hot). The open-loop
       HD3 run at slow_hot is not yet recorded (pending ``open_loop_hd3``).
   * - DR2
     - Stage-2 headroom at slow_hot. The constant-gm current rises with
       temperature while PMOS beta falls, so a stage-2 PMOS sized at
       slow_cold is in triode at the 0.9 V output peak.
     - blocks thd12 at slow_hot
     - Stage-2 saturation margin set at slow_hot (L = 0.4 um, gm/ID 16 at
       typical); p2 rechecked for the wider device.
     - thd12 at slow_hot. The crossing run outside CI is not yet recorded
       (pending ``crossings``).
   * - DR3
     - Common-mode margin. A CM crossover near the differential one, with
       p2 and the error-amplifier pole close above it, leaves 49.8 degrees.
     - blocks cm_pm
     - CM crossover at most half the 0 dB differential crossover, error
       amplifier pole 3 times above it. The CMFB pair is degenerated to
       hold its crossover near 16 MHz at fast_cold, against 51 MHz for the
       differential loop.
     - cm_pm at every corner (worst 59.7 degrees at fast_hot).
   * - DR4
     - Power-up at 0 dB with the outputs near 0 V. The taps sit at 0.35 V,
       the input pair is off and stage 2 never turns on, a valid DC state.
     - blocks the whole circuit at start-up
     - Start-up clamp in illa_cmfb that lifts the outputs while their
       average is below about 0.4 V. The startup bench runs illa_amp from
       every node at 0 V, with the sensor and vcm ramping with the supply.
     - startup at every corner and both ramps (0 us); tone, which powers
       up from 0 V at every corner.
   * - DR5
     - A Wave unit drawn as a half-octagon ring at R2/R1 = 1.3 extracts
       5.5% above the arc, which fails LVS and the 5% W/L requirement.
     - blocks LVS and the W/L requirement
     - Octagon apothems placed to give the equation's W and L under the
       extractor's rule (a1 = 0.934 R1, a2 = 1.234 R1).
     - ``sizing/wave.py`` and its tests (the 5.5% case and the apothems that
       reproduce the equation). The drawn unit's extracted W/L is not yet
       tested (pending ``layout`` and ``extraction``).
   * - DR6
     - With the 1 ms ramp, the bias settles before the supply reaches its
       corner value, and a plain settling time comes out negative.
     - blocks startup
     - The figure is the time from the supply reaching its corner value to
       the last entry of the bias current and output common mode into 10%
       of their final values, and 0 if earlier.
     - startup at tramp = 1 ms, every corner (0 us).
   * - DR7
     - Tap capacitance near 0.4 pF at fast_cold, not 0.15 pF, so the
       compensated string needs 15 ns and loads each output with 0.7 pF,
       which erodes the differential margin.
     - erodes loop_pm margin
     - C_in of 0.4 pF and a 15 ns string in the plan, stage 2 sized against
       2.9 pF per output.
     - loop_pm at fast_cold (66.4 degrees, the worst corner).
   * - DR8
     - The plan did not say which netlist the rows use once the core is
       drawn, so loop_pm and cm_pm could stay on the schematic OTA.
     - leaves rows untested on the extracted OTA
     - Once drawn, the OTA and CMFB get layout keys in
       ``signoff/illa.toml`` and every row runs on their extracted netlists.
     - Not yet: nothing is drawn (pending ``layout`` and ``extraction``).

Second review
-------------

A second reading of the plan and the specification raised one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The start-up row timed entry into 10% of the run's own final values.
       An amplifier resting with its outputs near 0.4 V (clamp released, a
       tail with 10 mV of Vds at slow_cold) would reach that state before
       the ramp ends and read 0 us.
     - would pass a dead amplifier
     - The startup bench also solves the operating point at the final
       supply, and its measurement refuses a run whose final bias current
       or output common mode is more than 10% from that point's current or
       from vcm. The plan's tail-versus-load argument no longer applies,
       because every first-stage load now hangs on vcmfb and turns off
       while the output average is low.
     - startup at every corner and both ramps: every run ends within 0.1%
       of its expected bias current and within 4% of vcm (0.713 V at
       slow_cold, 0.726 V at fast_hot). The refusal has its own tests in
       ``tests/test_measure.py``.

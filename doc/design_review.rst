=================================
cuadecap design review of the plan
=================================

1 Findings
==========

The plan was reviewed by reading, before any circuit was simulated. Each
failing case below was worked through by hand on the plan, and the table
gives its fix and the bench, row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, VDDH 3.0 V, VDD 1.1 V: the slice switch works saturated, so a
       switch sized as a 70 ohm resistor carries about 6 mA and the droop
       ratio reaches 0.78 to 0.90. A switch sized for 30 to 40 mA empties
       the slice before the droop minimum (0.71 to 0.75).
     - high
     - Each slice is budgeted by its current at turn-on, 20 mA +/- 25% at
       every corner, set by the switch and a series rppd resistor, with the
       gate driver loaded by the real switch gate.
     - droop bench (droop_ratio_typical, droop_ratio); slice bench
       (slice_current)
   * - 2
     - Trim at 27 C and nominal supplies with EN high: every undershoot
       decision fires a slice into the rail being measured, and leaving trim
       mode fires every slice from the stale REF.
     - high
     - The macro is armed only with EN high and TRIM_MODE low. The clocks
       run in trim mode and the filter is bypassed while disarmed.
     - trim bench (trip_point); startup bench (startup_quiet)
   * - 3
     - ss_hot, 1.14 V, a 5-code correction, search one code off: 8.2 mV of
       trip error against a 6 mV budget, and the trim drift at the corner was
       never measured.
     - high
     - The search ends by comparing the neighbouring code. The trim LSB is
       2 mV and the untrimmed offset stays within 4 LSB. The trim bench
       searches at 27 C and nominal supplies and measures the same sample at
       the corner.
     - trim bench (trip_point); offset bench (untrimmed_trip0 to 3); trim
       search tests
   * - 4
     - EN rising at power-up, EN falling during a droop, or CLK stopping:
       stale latch states fire slices or hold the clamp on.
     - high
     - Arming logic in phase_gen with a clock-loss detector. The decision
       latches are cleared while disarmed and REF is precharged through the
       bypass.
     - startup bench (startup_quiet, startup_ready)
   * - 5
     - ss_hot with the step at the typical corner's worst offset reads 0.662
       where its own worst offset gives 0.712. A divide-by-2 clock made the
       phase spacing follow CLK's duty.
     - medium
     - The droop rows sweep eight step offsets of 62.5 ps at every corner.
       The phases come from a Johnson counter on CLK's rising edges.
     - droop bench at every offset
   * - 6
     - ss_cold, 300 ns filter, 200 ns recharge, a comparator trimmed to
       14 mV: recovery takes about 1030 ns.
     - medium
     - Filter time constant 50 to 120 ns and recharge at most 60 ns. The
       recovery bench runs 600 ns on its own.
     - recovery bench (recovery); slice bench (slice_recharge)
   * - 7
     - Gate driver and level shifter NMOS with 3.3 V from gate to source at
       L = 0.45 um, beyond the kit's rating.
     - medium
     - Every sg13_hv NMOS has L of at least 0.6 um and every sg13_hv PMOS at
       least 0.5 um.
     - project test test_hv_length (tests/cases/hv_short.sp must fail)

.. ============================================================================
.. design_review.rst  Review findings and their coverage
.. ============================================================================

Design review
=============

1. Findings of the first review
-------------------------------

The plan was reviewed before design started, and the ten findings below were fixed in the plan. The table gives the fix as built and the test or run that covers each, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - Transparent input latches pass an address change at CLK fall, so the clamp and column select move while the SA decides.
     - Blocks
     - Rising-edge flip-flops for A, CEN and TEST in rom_ctrl; selects change only while the enables are low.
     - Read bench with inputs changed just after hold (not built yet); whole bench changes inputs 0.5 ns after each edge.
   * - R2
     - The kit's delay cells have zero delay in Verilog, so SE has no width in logic simulation.
     - Blocks
     - rom_delay wrapper: kit delay cells kept in synthesis, explicit delays in simulation.
     - Logic bench (not built yet).
   * - R3
     - Alternating test rows never present the worst shielding pattern.
     - Blocks
     - T0 holds 1-cells only at k = 0 and T1 only at k = 1.
     - pytest test_test_rows; whole bench reads T0 and T1.
   * - R4
     - VREF targets contradict each other.
     - Margin
     - Static TRIM, decoupling sized for 3 mV of kickback, wake-up stated and waited.
     - vref bench prints kick_mv and wakeup_ns; whole bench reads after a ramped supply and a 300 ns wait.
   * - R5
     - Slow-hot reads missing and clamp sized at the wrong corner.
     - Margin
     - Clamp 3.2 um sized at fs, 1.32 V, -40 C (57 mV at 3 um).
     - load_cases_slow_hot in the read bench (not built yet).
   * - R6
     - The column mux passes nothing between 0.40 and 0.66 V at ss, -40 C.
     - Margin
     - Margins taken at DL; DL has its own precharge PMOS in rom_colmux4.
     - Read bench DL levels (not built yet).
   * - R7
     - A trip search on a discharging line is inaccurate.
     - Margin
     - Static input search.
     - Trim bench (not built yet).
   * - R8
     - The trim bench overran the CI budget.
     - Blocks CI
     - Bit slices and level-based judging.
     - Trim bench (not built yet); CPU times in the design notes.
   * - R9
     - CLK fall to SE is too slow through synthesised cells.
     - Blocks
     - rom_sedrv gates CLK with RDENB in a custom NOR and driver, outside the clock tree.
     - access_time row of the read bench (not built yet).
   * - R10
     - Data-line and 0-cell swing targets were optimistic.
     - Margin
     - Cell 0.15/0.2 um: 64 uA at tt, 34 uA at ss 105 C, 37 uA at ss -40 C.
     - Read bench dv0_min_mv (not built yet).

2. Cases of the second review
-----------------------------

Both cases hold for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Case
     - Status
   * - 1
     - Re-trimming at each temperature hides a die whose passing windows at -40 and 105 C do not overlap. A shipped die keeps one code.
     - Not built yet. The trim bench will find the code at one production trim temperature (27 C) at both supplies and hold that code for the margins at -40 and 105 C. Listed as trim_temperature in signoff/pending.
   * - 2
     - The CLK high time is unspecified, while SE fires on CLK fall, so the duty cycle sets both development time and access time.
     - Still open and listed as clock_high_time. The read bench will run the margin at the minimum high time and the access time at the maximum.

3. Deviations from the plan
---------------------------

The plan's column mux passes DL precharge through the selected bit line. In the design, rom_colmux4 holds its own DL precharge PMOS, so DL starts every read at VDD whichever line was selected before.

The plan's VREF budget of 200 ns for wake-up cannot be met together with 80 uA of string current and 3 mV of kickback. The string current and the kickback were kept, and wake-up is 220 ns at tt and 266 ns at ss (vref bench, schematic). The whole bench waits 300 ns.

The plan names a transmission-gate tap mux for rom_vref. The taps sit between 0.625 and 0.8 of VDD, where an NMOS has under 0.45 V of gate drive, so rom_vref uses one level of eight PMOS switches.

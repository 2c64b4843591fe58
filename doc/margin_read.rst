.. ============================================================================
.. margin_read.rst  Margin-read test mode, design before build
.. ============================================================================

Margin-read test mode
=====================

This is the design of the margin-read test mode, written before it is built. Nothing below is in the macro yet, and the production trim stays blind until it is (signoff/pending, trim_blind). The figures come from the trim bench run by hand at ss on one die (seed 16, extracted SA and tile, code 4), at 27 C at 1.08 V and at 1.32 V, and at -40 C at 1.08 V. The design was reviewed by one reviewer who had no part in it, by reading and arithmetic. Its findings R1 to R6 are in the design review, section 8, and the text below carries the changes that they asked for.

1. Why the trim sees no edge
----------------------------

A normal read compares DL at SE with VREF = VDD (25 + code) / 40. On the die above, at 27 C and 1.08 V, the worst 1-read keeps 232.5 mV and the worst 0-read 70.2 mV at code 4, both with the SA's offset. The margins move by one tap (27 mV) a code in opposite directions, so the two sides meet at about code 7, and the test-row reads pass at every code from 0 to 7. The heaviest array 0-read (row 6 at k = 3, 66 0-cells) does not: on SA 13 it would read 1 at code 0, where the test-row 0-reads, at least 23 mV easier, still pass. At 1.32 V the same die keeps 285.9 mV and 510.3 mV at code 4. The windows at both supplies are therefore 0 to 7, and the procedure learns nothing about the die.

The same die at -40 C keeps 235.2 mV and 65.9 mV at code 4, within 5 mV of its figures at 27 C, so a trim at 27 C can stand for the cold end at ss. The numbers also show that the trim range sits about three codes too low for the slow die, whose two margins balance near VREF = 0.85 V at 1.08 V.

2. Principle
------------

In the margin-read mode the test-row 1-reads are compared with VREF raised by M taps and the 0-reads with VREF lowered by M taps. A 1-read then passes at code c only where the die keeps M taps of margin on the 1 side at that code, and a 0-read likewise on the 0 side. The procedure's steps stay as they are (codes stepped over the two test rows at both supply ends, the centre of the overlap), and the window that it finds is the range of codes that keeps M taps on each side. With the same M on both sides the centre of the window is the code that balances the two margins, which is what a trim should find.

M must satisfy two bounds on every good die (the review of the first proposal, N2). The window is non-empty only if m0 + m1 >= (2M + 1) taps at the trim's supply, and both edges lie inside the range only if the balance point lies at least m / tap - M codes inside each end. On the die above, m0 + m1 is 302.7 mV at 1.08 V, 11.2 taps, so 2M + 2 <= 11.2 gives M <= 4, the margin of two taps that the review asked for. M = 4 is 108 mV at 1.08 V and 132 mV at 1.32 V, each more than the 40 mV required plus the 4.3 mV that the 0-read lost from 27 C to -40 C on that die.

3. Tap range
------------

With M = 4 the slow die's window at 1.08 V is its balance point plus and minus about 1.6 codes. That lies inside the range only if the range is centred near the slow die, so the taps move up by three units, to VREF = VDD (28 + code) / 40 (0.756 to 0.945 V at 1.08 V). The steps stay one unit each, so trim_step_min and trim_step_max are unchanged.

The three modes then use one array of 16 PMOS tap switches on units 24 to 39 of the string, selected by a four-bit index:

.. list-table::
   :header-rows: 1

   * - Mode
     - MRG[1:0]
     - String unit
     - VREF at 1.08 V
   * - normal
     - 00
     - 28 + code
     - 0.756 to 0.945 V
   * - 1-side margin (VREF raised)
     - 01
     - 32 + code
     - 0.864 to 1.053 V
   * - 0-side margin (VREF lowered)
     - 10
     - 24 + code
     - 0.648 to 0.837 V
   * - check
     - 11
     - 40 (VDD)
     - 1.08 V

The lowest tap, unit 24, is one unit below the present TAP0, where the present 48 um PMOS switch gives 400 ohm at ss, -40 C. Its gate drive falls from about 0.175 to 0.148 V above threshold, so its resistance rises by about a fifth, against the factor of 2 to 30 that the first proposal's taps lost below unit 25 (N3). The switches stay single PMOS, sized as now, and the check tap to VDD is one more PMOS of the same size. Each tap gets its own rows in the vref bench at every corner: the step between adjacent units, monotonicity over all 16, and the wake-up for the largest jump.

The normal mode at code c uses switch 4 + c, which no sweep reads, because the 1-side sweep uses switches 8 + c1 to 15 and the 0-side sweep switches 0 to c0. An open switch is not screened either way, because the copy puts VREF within about 5 mV of its tap without it (R5). The vref bench's rows are what covers the switches.

4. Capacitor copy
-----------------

rom_vref holds VREF with a capacitive copy of the string, 40 MIM units whose bottom plates sit at VDD, at VSS or on plates that follow TRIM, so that VREF jumps to its new tap at a code change and the string settles only a residue. The first proposal left the copy following TRIM alone, so a mode change of 2M taps had to be carried by the string (N1). Here the copy follows the mode:

.. list-table::
   :header-rows: 1

   * - Units
     - Normal
     - 1-side margin
     - 0-side margin
     - Check
   * - 24
     - VDD
     - VDD
     - VDD
     - VDD
   * - 4 (down plates)
     - VDD
     - VDD
     - VSS
     - VDD
   * - 1, 2 and 4 (TRIM plates)
     - TRIM
     - TRIM
     - TRIM
     - TRIM
   * - 4 (up plates)
     - VSS
     - VDD
     - VSS
     - VDD
   * - 1
     - VSS
     - VSS
     - VSS
     - VSS

In every mode except check the copy's ratio equals the string's tap, so a mode change moves VREF by the capacitor ratio at once. The check read runs at TRIM = 0, where the copy stops at 32 units, so the switch to VDD alone must lift VREF by eight units (R1). The plate drivers of the new plates are sized like the present TRIM plate drivers (2 to 3 ns at ss). Only 38 of the 40 units are drawn today, because the VREF wiring, the SA inputs and the switch junctions make up the rest (230 fF to VDD and 218 fF to VSS). With the drawn SA row VREF already carries about 303 fF to VSS, 1.2 units, while the regrouped copy allows one unit there (R3). The unit must therefore grow to at least 303 fF (14.2 um, 20% more MIM), or the SA row's VREF wiring must lose at least 51 fF to VSS, and the vref bench gets a row for the copy's residue in every mode. CTRIMD and CTRIMS are trimmed again at the same time (signoff/pending, vref_copy_trim).

5. Pins and read control
------------------------

MRG[1:0] is a static pin pair like TRIM, changed only between reads and followed by the wake-up time. rom_ctrl decodes it, without a clock, into the tap-index offset and the two plate groups, so that the decode is in the synthesised netlist that the logic bench checks. A mode never changes inside a read, because a VREF change per read leaves at least 60% of the step at SE with the copy's time constant (N1).

The real-number model gains the same pins: it sets VREF from the unit of the table above and keeps the wake-up time after every change of TRIM or MRG, during which its reads are unknown.

6. Procedure
------------

At each supply end, the lower first:

1. MRG = 01. The two 1-reads (T0 at k = 0 and T1 at k = 1, expected 0xFFFF) are made at code 7 and then at each lower code until both pass. That code is the top of the window. Sweeping down means a VREF still settling from the code before lies high and makes the read harder.
2. MRG = 10. The two 0-reads (T0 at k = 1 and T1 at k = 0, expected 0x0000) are made at code 0 and then at each higher code up to the top until both pass. Sweeping up means a VREF still settling from below makes them harder. The first 0-read after the mode change follows a fall of up to 15 units, which is the jump that the wake-up time is measured for.
3. The wake-up time is waited after every code, mode or supply change.

The two windows are intersected and the code is the centre of the overlap, the upper middle code of an even count, as now. Then:

4. At vdd_min, MRG = 11 and TRIM = 0. T0 at k = 0 must read 0x0000, because VREF is at VDD. A dead check switch, a stuck MRG bit or dead plate drivers leave VREF at or below unit 39, where every bit reads 1 by more than 100 mV, so the die fails where 8 or more bits read 1 (N4, R1). At TRIM = 7 the copy alone reaches 39 units, 1.053 V, and T0 sits only 17 to 28 mV below VDD, so a dead path could read 0x0000 there too.
5. MRG = 00 at the chosen code. All four test-row reads must read right at both supply ends, or the die fails.

A die fails where a window is empty, where the overlap is empty, or where step 4 or 5 fails. The edge sweep never reads inside the window, so a gap in it is not found. The procedure reports which edges each window showed. A die whose balance point lies outside the range, which the fast corners may be, shows only one edge, and its code is then the centre between that edge and the end of the range. Such a die keeps more than M taps on its unseen side by construction.

7. Expected windows
-------------------

The shift M guarantees its taps on the test rows only. The test-row lines carry the code's own 0-cells, so the test-row 0-read can be 28 to 351 mV (up to 13 taps) easier than the code's heaviest 0-read (read bench at ss, -40 C: 0.587 to 0.612 V on a 63-cell test-row line against 0.638 to 0.651 V on the 66-cell array line). The 0-side shift must therefore add, for each code, the difference that rom_gen computes from its line loads, or the trim must rest on the 1-side edge alone where that difference exceeds M (R2). That rule is not designed yet.

On the slow die above, with the taps moved up by three units and M = 4, the 1.08 V window is about codes 3 to 5 and the 1.32 V window about 0 to 5, so the die takes code 4 with about 150 mV on each side at 27 C. These are estimates from one die's margins shifted by whole taps, not simulations of the mode. Counted on the test-row reads, the 1.08 V window of that die starts at code 1 or 2, so it takes code 3 or 4, and at code 3 the array's row 6 keeps 124 mV and the 1 side 178 mV. M = 4 rests on that one die, and the trip moves 2 to 3 mV a unit faster than VREF, which leaves 0 to 0.4 taps of the slack that N2 asks for (R6). Before M is fixed, the criterion must be shown on the 40 seeds of CI at 27 C and on one die of every corner, with the trip measured at two codes. A typical and a fast die have lower 0-read levels, so their 0-side edge falls below code 0 and only the 1-side edge is seen. Whether the fast die shows its 1-side edge at 1.08 V depends on its 1-read levels at 27 C, which have not been run.

8. Cost
-------

Today the procedure makes 8 reads and 4 waits, about 125 of 284 CPU-s of a sample at 11.5 CPU-s a read and 3 CPU-s a wait. With the sweeps above, the ss die needs 27 to 29 reads and 12 to 13 waits, about 370 CPU-s for the procedure and 515 to 540 CPU-s a sample, and a die with a one-code window at both supplies 45 reads, about 750 CPU-s (R4). Eighty runs in CI would add 310 to 340 CPU-minutes to the 523 of the last run, against a budget of 200. The trim at 27 C is the same for both temperature runs of one seed, so running it once per seed and passing its code to both saves about 250 CPU-minutes. The trim bench already misses its cost goal and CI its time budget (signoff/pending, trim_cost and ci_load), so the mode cannot go into the trim bench of CI before the bench is made cheaper.

Since then each die is trimmed once for its two temperature runs, and the benches simulate the extracted fingers merged (design notes, section 4, Cost). In the clean-clone run after both, the procedure took about 75 CPU-s a die of 181 CPU-s at -40 C, where the dies were trimmed, with seven runs sharing the machine. Scaled by the same ratio, the sweeps above would take about 220 CPU-s a die on the ss die, once per seed, about 100 CPU-minutes more over 40 seeds, on top of the 344 CPU-minutes of that run.

9. What is built, and in which order
------------------------------------

1. rom_vref: the 16-tap array, the check tap, the regrouped copy and the plate drivers, with the vref bench's rows for all 16 taps at every corner.
2. rom_ctrl and the model: MRG[1:0], the decode, and the logic bench reading through every mode.
3. rom/procedure.py: the sweeps above, with tests on known windows (both edges, one edge, no code, a gap) and the must-fail read.
4. The trim_full bench through the mode on transistors, and the trim bench of CI trimming every sample through it. The trimmed-margin rows are then judged at the codes that the procedure chooses.
5. Records of a tt, an ss and an ff die in the datasheet, with the window figure redrawn.

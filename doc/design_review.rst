.. ============================================================================
.. design_review.rst  Review findings and their coverage
.. ============================================================================

Design review
=============

1. Findings of the first review
-------------------------------

The plan was reviewed before design started, and the ten findings below were fixed in the plan. The table gives the fix as built and the test or run that covers each.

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
     - Read, whole and power benches change A, CEN and TEST 0.3 ns after each rising edge (the hold time), and every read is judged at rise + 5.0 ns.
   * - R2
     - The kit's delay cells have zero delay in Verilog, so SE has no width in logic simulation.
     - Blocks
     - rom_delay wrapper: kit delay cells kept in synthesis, explicit delays in simulation.
     - Logic bench in Verilator and Icarus: one SE pulse of width above zero per read, SE rises while the word line is on, and the word line goes off after SE falls (rows logic_verilator and logic_icarus).
   * - R3
     - Alternating test rows never present the worst shielding pattern.
     - Blocks
     - T0 holds 1-cells only at k = 0 and T1 only at k = 1.
     - pytest test_test_rows; the read bench reads T0 at k = 0 and T1 at k = 1 as its worst-pattern 1-reads.
   * - R4
     - VREF targets contradict each other.
     - Margin
     - Static TRIM. The decoupling is a capacitor copy of the string (9.6 pF of MIM), so VREF follows code changes and supply ramps and wake-up is 65 ns at worst. The kick of 16 real SAs is 10.6 to 19.3 mV, above the 3 mV target, which would need 40 to 60 pF.
     - vref bench prints kick_mv and wakeup_ns; the whole bench reads after a ramped supply and a 100 ns wait.
   * - R5
     - Slow-hot reads missing and clamp sized at the wrong corner.
     - Margin
     - Clamp 3.2 um sized at fs, 1.32 V, -40 C (57 mV at 3 um).
     - load_cases_slow_hot from the read bench at ss, 105 C.
   * - R6
     - The column mux passes nothing between 0.40 and 0.66 V at ss, -40 C.
     - Margin
     - Margins taken at DL; DL has its own precharge PMOS in rom_colmux4.
     - The read bench takes dv0_min_mv and dv1_max_mv from DL at SE.
   * - R7
     - A trip search on a discharging line is inaccurate.
     - Margin
     - Static input search: the word line turns off at stepped times before SE.
     - Trim bench and its pytest test_search_finds_a_known_trip_level; the trim_full bench returns the same code read by read (row trim_full_code).
   * - R8
     - The trim bench overran the CI budget.
     - Blocks CI
     - Bit slices, operating points for the taps and level-based judging.
     - Trim bench; CPU times in the design notes.
   * - R9
     - CLK fall to SE is too slow through synthesised cells.
     - Blocks
     - rom_sedrv makes SE as NOR(CLK, RDENB) in one custom stage, outside the clock tree.
     - access_time row of the read bench at ss, both temperature ends; the flow bench names the SE path as an exception in flow/orfs/constraint.sdc.
   * - R10
     - Data-line and 0-cell swing targets were optimistic.
     - Margin
     - Cell 0.15/0.2 um: 64 uA at tt, 34 uA at ss 105 C, 37 uA at ss -40 C.
     - dv0_min_mv of the read bench at ss, both temperature ends.

2. Cases of the second review
-----------------------------

Both cases held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Case
     - Status
   * - 1
     - Re-trimming at each temperature hides a die whose passing windows at -40 and 105 C do not overlap. A shipped die keeps one code.
     - Fixed. The trim bench finds each sample's code at one production trim temperature, 27 C, at both supply ends, and holds that code for the margins at -40 and 105 C.
   * - 2
     - The CLK high time is unspecified, while SE fires on CLK fall, so the duty cycle sets both development time and access time.
     - Fixed. CLK high time is specified from 3.6 to 4.4 ns. The read bench takes clock to data at 4.4 ns and the margins at 3.6 ns.

3. Review of the first landing
------------------------------

The landed netlists were read and the landed whole deck was rerun at ss, 1.08 V. The table gives each finding, the fix as built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - Every transient stepped at TSTEP, so the ss whole run hit its 60-minute time-out.
     - Blocks CI
     - Every transient gives its TMAX (1 ns in the whole bench, 0.5 ns in the read and power benches). Command benches run with KLU, gear and reltol 1e-3, which halved the CPU time of the read deck against reltol 1e-4 and moved its edges by under 10 ps. The trim bench keeps reltol 1e-4 and runs outside CI.
     - CPU time per bench in the design notes.
   * - L2
     - SA kickback lands on DL: 165 mV within 150 ps of SE, so a 1-read at code 7 took 4.995 ns.
     - Margin
     - rom_sense input pair 2/0.4 um, two dummies (MD1 on DL, MD2 on VREF) that return the channel charge as a delayed SE rises, and a 30 fF MIM hold capacitor on DL. The dip is 48 mV at ss -40 C in the read bench on the extracted tile. The 30 mV goal set for the repair is missed after five recorded attempts (design notes).
     - dl1_kick_max_mv of the read bench; kick_mv of the sense bench.
   * - L3
     - 0-reads at low trim codes are decided by VREF alone.
     - Margin
     - None needed so far. A 0 after a 1 reads correctly at codes 0 and 7 at ss -40 C.
     - errors_code0, errors_code7, tcq_code0_ns and tcq_code7_ns of the read bench at ss -40 C.
   * - L4
     - The whole bench passed stale bits.
     - Test gap
     - A setting read, then every array word read once after an all-1 and once after an all-0 test-row read (13 cycles), each sampled just before CLK fall and at rise + 5.0 ns, with clock to data printed per read.
     - pytest test_judge_fails_a_late_word_and_a_stuck_bit and test_every_bit_of_each_array_word_changes_in_one_of_its_reads.
   * - L5
     - Ideal stand-ins in the vref and sense decks.
     - Test gap
     - The vref bench loads VREF with 16 real SAs fired by rom_sedrv. benches/sense.sp is a configured bench with the real mux and bit-line loads.
     - vref and sense benches in signoff/rom.toml.
   * - L6
     - Clock to data depends on the duty cycle, and a 4.4 ns high time missed 5 ns.
     - Blocks
     - SE = NOR(CLK, RDENB) in one stage and Q driven from the SA's own nodes: CLK fall to Q is 0.47 ns at ss, down from 0.77 ns. CLK high time 3.6 to 4.4 ns is stated in the README's port table.
     - access_time from the read bench at 4.4 ns high; margins at 3.6 ns.
   * - L7
     - The trimmed-margin runs re-trimmed at each temperature.
     - Margin
     - One production trim temperature (27 C); the code found there is held at -40 and 105 C.
     - Trim bench.
   * - L8
     - Command benches included leaf netlists from the build folder.
     - Test gap
     - Every command bench lists the blocks that it simulates in its cell key, and includes only what signoff supplies.
     - signoff/rom.toml.

4. Review of the second and third landings
------------------------------------------

The landed benches, records and documents were read, and the read bench was rerun at ss, 1.08 V, -40 C with the control edges saved. The table gives each finding that this work meets, the fix as built and the test or run that covers it. Findings that the table does not list are open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - M1
     - The trim bench drove precharge, clamps, column select and each word line from PWL sources at fixed times (word line and Y at rise + 0.90 ns), while the macro at ss, -40 C, 3.6 ns high releases precharge at 0.72 ns and raises its far-end word lines at 1.04 ns (test rows) and 1.17 ns (row 4). Every line had 0.14 to 0.27 ns more development than in the macro.
     - Margin
     - The trim bench holds a reduced macro read at its pins: rom_ctrl cut to the fan-in cone of the rows it reads (rom/cone.py, from the netlist that signoff supplies, with the gate load of the dropped cells put back as lumped kit transistors), rom_sedrv, rom_wldrv and rom_gen's word-line RC on rows 6, T0 and T1, every line of the array with its clamp and mux, and 16 SAs. The trip search holds each SA's DL with the hold row, a fixture row whose cells at k = 3 get a word line of their own in each bit, since no pin of the macro can hold a level. The model bench's transistor victims are the reduced macro of the read bench, and every model edge is taken from the same run.
     - trim and trim_full benches; pytest test_cone.py and the reduced-macro cases of test_trim.py; model_droop and victim_reads at every corner.
   * - M1a
     - At ngspice's default truncation tolerance (trtol 7) the far-end word line of row 6 rose 50 ps late at ss, -40 C, and the heaviest 0-read sat 28 mV high at SE against a run at reltol 1e-4 and trtol 1.
     - Margin
     - The margin transient of the trim bench runs at trtol 2 with trapezoidal integration, which holds DL at SE within 2 mV of the tight run (section 5, T6). The read bench's main run takes trtol 0.5 and the model bench's pattern run trtol 0.25, each paired with a tight run at ss, -40 C, while the whole and power benches keep the default, which holds Q within 2 ps and power within 0.1% at tt (design notes, section 4).
     - Paired runs of seed 1 at ss, -40 C, recorded in the design notes.
   * - M3
     - 30 of the 40 recorded samples at -40 C came from the trim bench before its breakpoint repair, and 105 C had one sample, so no figure of the trimmed-margin rows stood.
     - Blocks
     - signoff/rom.toml holds the trim bench, and every CI run makes the 80 runs (40 seeds at -40 C and 105 C).
     - trimmed_margin_one and trimmed_margin_zero in CI.
   * - M4
     - The trim bench cost 10.6 to 13.6 CPU-minutes a sample, ten times its budget.
     - Blocks CI
     - The production trim is the procedure's edge sweep on simulated reads (8 reads when the window is open), one trip search at the run's temperature seeded by the heaviest 0-read, which narrows every SA to 20 mV between a clean 0 and a clean 1, with the far edge of each band taken, and loose tolerances where only pass or fail is read. The 90 s goal is missed after three recorded attempts (design notes, section 4), and the cost stays in signoff/pending.
     - cpu_s of the trim bench, printed by every run.
   * - M5
     - rom_gen's neighbour coupling outside the tile was 4.8 fF over 16 rows against 7.3 to 7.9 fF extracted, the 15 um run below the array had no coupling, the tile's outer lines were loaded twice and the tile's DLs lacked their route.
     - Margin
     - Per-row loads that follow the cells of each row and a run below the array kept by place in the mux, fitted from the tile extracted at 16 and 32 rows (benches/wire_fit.py). A VSS shield stands in for the line across a tile edge, and the tile's DLs get the 4 fF route.
     - wire_loads (wires bench, every corner); pytest per-line load and sum cases in test_gen.py and test_wires.py.
   * - M7
     - The model bench passed with wrong transistor reads, wrote a default t_se_q into the records' parameters, computed cell_lambda off by the factor i_a / i_b, and took the SA input from the nominal VREF.
     - Test gap
     - Every Q bit of the model bench's two reads is judged (row victim_reads), a wrong read stops the bench before its parameter file is written, no default is written, cell_lambda is (1 - i_b / i_a) / (0.4 VDD) with currents outside 0 < i_b < i_a refused, and the SA input is DL less the simulated VREF.
     - victim_reads; pytest test_model.py with known answers.

5. Review of the fourth landing
-------------------------------

The trim bench, its code and the decks, logs and search records of the 80 trim runs of a clean-clone CI run were read, one die was rerun, and one sample was profiled phase by phase against a tight reference run. The table gives each finding, the fix as built and the test or run that covers it. The findings D1 to D5 of the same review, on the real-number model, are not built yet and stand in signoff/pending (model_coupling).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - T1
     - Every die logged windows PPPPPPPP at both supplies and took code 3, so the trim saw no edge, and the 0 side kept 57 to 160 mV against 245 to 297 mV on the 1 side.
     - Margin
     - The procedure's result counts the window edges that a failed read showed at each supply and says where it saw none, so a code is never reported as centred when it was not. The trim bench prints the count as the figure edges_seen, and the datasheet states that the trim sees no edge today. The margin-read test mode that gives the edges is not built yet (signoff/pending, trim_blind).
     - pytest test_edges_seen_are_counted and test_a_blind_trim_says_so; edges_seen of every trim run.
   * - T2
     - In the heavy 0-read row the cells on the clamped neighbours were 0-cells, whose lines droop about 30 mV against their clamps and couple the 0-read line down, which raised one die's least 0-margin from 48.3 to 57.3 mV.
     - Margin
     - The trim bench has its own code (tests/cases/trimcases.hex), in which the 0-read row holds 1-cells on every line but the read one, so its clamped neighbours stay at their clamps and its next-but-one lines do not discharge.
     - pytest test_cases.py (every bit); trimmed_margin_zero over the 80 runs.
   * - T3
     - An undecided SA counted as a 0. 52 SAs had no clean 0 and were called bracketed, and where a clean 0 existed a die's least 0-margin fell by up to 34 mV.
     - Margin
     - An undecided read bounds nothing. The next aims step half the resolution to each side of it, or split the widest gap inside the bracket, until a clean 0 and a clean 1 lie within 20 mV. Where no untried off time lies inside a bracket, or twelve steps leave it open, a bracket of up to 40 mV stands as it is, and its far edges make the margins smaller. An SA left with a wider bracket, or none, fails the run.
     - pytest undecided cases of test_trim.py, one of them the failing case of a die that stopped the first cut of this repair (design notes, section 1).
   * - T4
     - The load-case code put its 63-cell lines on bits 11 to 15 only, so 11 of 16 SAs never read a heavy 0-line and their searches stopped on light-line floors with bands up to 56 mV.
     - Margin
     - In the trim code every bit carries the same lines (64, 1, 65 and 66 0-cells at k = 0 to 3), so every SA reads the worst 0-read (row 6 at k = 3) and both worst-pattern 1-reads (T0 at k = 0, T1 at k = 1). The early stop is removed, every SA is narrowed to 20 mV, and only those bands give the SA offsets that the bench prints. The design notes give the read-bench levels that show why these reads are the worst.
     - pytest test_cases.py; the offsets and levels printed by every trim run.
   * - T5
     - trim.read_errors was printed and judged by no row.
     - Test gap
     - Project row trim_read_errors, 0 bits, on the runs of the trimmed-margin rows.
     - trim_read_errors.
   * - T6
     - Against the tight run the heavy 0-read's DL at SE sat 5.1 mV high on average (7.9 mV at most) at gear and trtol 2, not within 4 mV as recorded.
     - Margin
     - The margin transient of the trim bench integrates trapezoidally at trtol 1, within 1.4 mV of a tight run of the same dies, and the pairs of every setting tried are recorded in the design notes. The procedure stays on gear, because trapezoidal integration stopped one die in 40 there. The note that stated 4 mV is corrected.
     - Paired runs of seeds 1 and 2 at ss, -40 C (design notes, section 4).
   * - T7
     - CI took 372 CPU-minutes, which is 160 to 190 minutes on two cores against CI's 120, while signoff/pending said that two cores would pass.
     - Blocks CI
     - The statement in signoff/pending is corrected. The cost stays open with its three recorded attempts (design notes, section 4).
     - ci_load and trim_cost in signoff/pending, with the clean-clone figures.

6. Review of the landed benches
-------------------------------

The sense, model, read, whole and power benches were read as landed, and the sense and read benches were run at ss, -40 C. The table gives each finding, the fix as built and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - B1
     - The sense bench made each SA's DL a copy of VREF plus a step through controlled sources behind 50 ohm, so VREF's kick of 10.6 to 19.3 mV was common-mode on 15 of the 16 SAs while sense_reads was judged. In the macro DL floats behind the mux and does not follow VREF.
     - Margin
     - SA2 to SA16 read lines held behind their own rom_colmux4 and a 45 fF line, each set through 50 kohm to a level taken from the operating point of VREF, so the line floats against the kick. SA2 and SA3 read 100 mV above and below VREF, and a ladder of 13 steps on SA4 to SA16 gives the trip level from the held levels as simulated. The ladder now shows the offset that the kick leaves, +22.5 mV at code 7 and -15.0 mV at code 0 at ss, -40 C, where the common-mode copy gave 6.5 mV. The deck runs at reltol 1e-4 and trtol 1, because at the default trtol the kick came out 2.2 mV small.
     - sense_reads at every corner; the offsets printed by every sense run.
   * - B2
     - A model bench with wrong transistor reads printed its droop figures and put a constant t_se_q of 0.3 ns into the parameter file, and cell_lambda did not follow the model's equation.
     - Test gap
     - Both were repaired in the landed bench before this review ran it: victim_reads judges the reads, a wrong read writes no parameters, and cell_lambda is (1 - i_b / i_a) / (0.4 VDD), refusing currents that are not those of a saturated cell. The review found more of the same kind, now repaired: tau_sa was a fixed 40 ps, a clamped line at VDD gave g_clamp from a floor of 1 uV, the off-cell current was never checked, a failed bench could leave a parameter file, and NaN could be written. tau_sa is now measured on two rom_sense fired by rom_sedrv against rom_vref, with DL set through 50 ohm 100 mV and 30 mV above VREF (109 ps at ss, -40 C), and each of the other cases raises.
     - pytest test_model.py (known answers for tau_sa, t_se_q, cell_lambda, g_clamp, the off-cell current and the parameter file); victim_reads.
   * - B3
     - The victims' SA input in the model bench was taken from the nominal VREF formula.
     - Margin
     - Repaired in the landed bench: the input is the lowest DL less the lowest simulated VREF within 150 ps after SE.
     - pytest test_sense_input_takes_vref_with_its_kick.
   * - B4
     - The read bench printed errors_code0, errors_code7, tcq_code0_ns and tcq_code7_ns at ss, -40 C, which no row judged, and the datasheet stated them as met.
     - Test gap
     - Project rows trim_end_reads (0 bits) and trim_end_access (5.0 ns) judge the sums and the worst of both codes.
     - trim_end_reads and trim_end_access at ss.
   * - B5
     - The whole bench reads three array words and the test rows, so select 0 and 61 of the 64 word lines were never read on transistors, while the datasheet said that the macro reads its code.
     - Test gap
     - The datasheet and README say exactly what the whole bench reads. The logic bench also simulates the synthesised rom_ctrl with the kit's cell models over every address, both test rows and CEN high, and checks every WLB, Y, YB and clamp select. A record outside CI (``make read-record``) reads every address and both test rows on the whole transistor macro at tt.
     - logic_gates, with the planted fault nand2_drive2_pin; the record's table (datasheet, section 5).
   * - B6
     - power_mw counted VSUP alone, while the charge of the CLK pin came from the bench's source.
     - Test gap
     - The power bench prints the power that a CMOS driver of CLK draws (VDD times the mean charge sent into the pin) beside power_mw, and the datasheet states that supply_power holds VSUP alone.
     - pytest test_clock_pin_power_counts_the_charge_sent_in_only; clock_pin_mw of the power bench.
   * - B7
     - The kit scales cparasitic by 0.9 at bcs and 1.1 at wcs, while the extracted tile's capacitors are plain, so at ss the drawn tile was about 10% lighter than rom_gen's loads around it.
     - Margin
     - signoff cannot scale an extraction to the corner, so the item is listed as a 'tool:' row (extraction_cap_corner). The command benches write every capacitor of an extracted subcircuit as its value times cap_cpara, the kit's own factor, so the read, model, whole, power, trim and trim_full benches see the extraction at its cap corner. The deck benches stay plain.
     - pytest test_extracted_capacitors_follow_cap_cpara_and_nothing_else_does; the read bench at ss.

7. Review of the margin-read proposal
-------------------------------------

The plan's static margin-read mode was worked through by reading and arithmetic from the levels at ss, -40 C. Its four findings N1 to N4 (the capacitor copy that does not follow a mode change, no fixed shift that both shows the edges and keeps a code on every good die, tap switches that lose their drive below tap 25, and a dead margin path that passes silently) stand against a mode that is not built, so they are open in signoff/pending (trim_blind). The table gives the one lesser finding that this work meets.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - The procedure took the lower of the two middle codes of an even overlap, which leans to the low-VREF side. That is the tight side at ss, -40 C, where the drawn SA left 27.3 mV on the 0 side of one die at code 3.
     - Margin
     - The procedure takes the upper of the two middle codes (rom/trim.py). A die that shows no edge is trimmed to code 4, and the read, whole, power and model benches run there.
     - pytest test_even_count_takes_the_upper_code (test_trim.py, test_procedure.py); trimmed_margin_zero and nominal_code.

8. Review of the margin-read design
-----------------------------------

The second form of the mode (the design document, Margin-read test mode) was reviewed before any of it was built, by a reviewer who had no part in it, by reading and arithmetic on the hand runs of the trim bench that the document names and on the read bench of a clean-clone run. The reviewer found N1 and N3 answered and N2 met only with little slack. The table gives each finding and the change that it made to the design. None is built, so no test covers them yet, and they stand under trim_blind in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The check read at TRIM = 7 leaves the copy alone at 39 units (1.053 V at 1.08 V), while T0 at k = 0 sits 17 to 28 mV below VDD, so a dead check path could read 0x0000 as a working one does. On seed 16 only two SAs would read 1, by 6.4 and 3.8 mV.
     - Blocks N4
     - The check read runs at vdd_min and TRIM = 0, where the copy stops at 32 units and the switch alone lifts VREF by eight, and the die fails where 8 or more bits read 1.
     - The procedure's tests and trim_full, once built.
   * - R2
     - The 0 edge is found on the test-row 0-reads, which can be 28 to 351 mV easier than the code's heaviest 0-read, so M holds on the test rows only. On seed 16 row 6 would read 1 at code 0, where the test rows pass.
     - Margin
     - The design says so, and the 0-side shift must add the per-code difference that rom_gen computes from the line loads, or the trim rests on the 1 edge alone. That rule is not designed yet.
     - Not covered.
   * - R3
     - The regrouped copy allows one unit (252 fF) to VSS, while VREF already carries about 303 fF to VSS with the drawn SA row, so the copy would sit up to 4.7 mV (1.08 V) or 5.8 mV (1.32 V) off its tap in every mode.
     - Margin
     - The unit grows to at least 303 fF or the SA row's VREF wiring loses 51 fF to VSS, and the vref bench gets a residue row in every mode.
     - The vref bench's residue rows, once built.
   * - R4
     - The document's 70% more simulated time is about 170%. The ss die needs 27 to 29 reads and 12 to 13 waits, 515 to 540 CPU-s a sample, and a one-code die 45 reads, about 750 CPU-s, so 80 CI runs add 310 to 340 CPU-minutes.
     - Cost
     - The counts are stated, and the trim at 27 C is to run once per seed for both temperature runs (about 250 CPU-minutes saved). The mode does not go into CI before the trim bench is cheaper.
     - trim_cost and ci_load in signoff/pending.
   * - R5
     - The normal read at the chosen code uses a switch that no sweep reads, and no read can find an open switch, because the copy holds VREF within about 5 mV of its tap. The edge sweep never reads inside the window, so a gap is not found.
     - Test gap
     - The document says that an open switch and a gap are not screened in production and that the vref bench's rows cover the switches.
     - The vref bench's tap rows, once built.
   * - R6
     - M = 4 rests on one die, and the trip rising 2 to 3 mV a unit faster than VREF leaves 0 to 0.4 taps of the slack that N2 asks for. There is no tt, ff, sf or fs die and no 105 C run of seed 16.
     - Margin
     - M is fixed only after the criterion is shown on the 40 seeds of CI at 27 C and on one die of every corner, with the trip measured at two codes.
     - Not covered.

9. Deviations from the plan
---------------------------

The plan's column mux passes DL precharge through the selected bit line. In the design, rom_colmux4 holds its own DL precharge PMOS, so DL starts every read at VDD whichever line was selected before.

The plan names a transmission-gate tap mux for rom_vref. The taps sit between 0.625 and 0.8 of VDD, where an NMOS has under 0.45 V of gate drive, so rom_vref uses one level of eight PMOS switches.

The plan gates SE with a custom gate and driver behind the clock pin. rom_sedrv is a single NOR stage whose 80 um PMOS pair sits on CLK, so CLK fall to SE is about 60 ps at ss, -40 C with the drawn SAs. The CLK pin therefore carries about 160 fF more than a kit flip-flop's clock pin.

The plan's trim procedure returns the lower code of an even overlap. The procedure returns the upper one, because the 0-reads keep less margin than the 1-reads at slow, 1.08 V (section 7, L1).

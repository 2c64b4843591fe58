.. ============================================================================
.. design_notes.rst  Design failures, causes and fixes
.. ============================================================================

Design notes
============

1. Failures met
---------------

Read control port order
   The yosys netlist wrote the rom_ctrl ports in its own order (address first, then the column selects), while rom_macro instantiates them in the plan's order. The subcircuit would have been wired with A on CLK. The Makefile now passes the port order to flow/yosys2spice.py explicitly.

Command bench netlist
   A command bench receives only the netlists of the cells that it lists. The first whole run stopped at an unknown rom_sedrv. Every command bench now lists all the blocks that it simulates in its cell key, so that a drawn block's extraction replaces its schematic.

VREF settling
   For a passive string, the tap resistance times the string current is fixed by VDD and the tap ratio (4.6 kohm at code 0 for 80 uA at ff). With 9 pF of fixed decoupling the time constant was about 50 ns at ss, so wake-up was 266 ns against a 200 ns budget. The decoupling is now a capacitor copy of the string: 40 equal MIM units on VREF, 25 to VDD, 8 to VSS and 1, 2 and 4 on plates driven from the TRIM decode. VREF then jumps to the new tap through the capacitors on a code change and follows a supply ramp at every code, and the string settles only a residue of a few mV. Wake-up is 65 ns at worst (ff, power-up), with 9.6 pF and about 6,360 um2 of MIM.

VREF parasitic to VDD
   The first capacitor copy still took 182 ns at power-up, because VREF's own 230 fF of wiring, SA input and switch junction capacitance goes mostly to VDD, not to VSS. The VDD and VSS groups are trimmed by that amount (CTRIMD, CTRIMS). When the SA's input changed, the balance moved and power-up took 116 ns until it was recalibrated, so the trimming capacitors must follow every change of the SA input or the VREF route.

VREF kickback
   The 16 real SAs draw about 120 fC from VREF at ss and 180 fC at ff, five to eight times the plan's estimate, so VREF moves 10.6 to 19.3 mV against the plan's 3 mV. Holding 3 mV would take 40 to 60 pF, larger than the kit's own 256 x 16 SRAM, so the area was kept and the figure stays open.

Operating points with latches
   Operating points of the vref bench with 16 powered SA latches hung or reported 748 uA of latch crowbar current as string current at tt. The SAs are unpowered in the operating-point sweep and ramp with VDD in the transient. A 0 V current-sense source in the string's supply stalled the tt transient, so a 1 ohm sense resistor is used instead.

Trim bench cost
   The trim bench runs one ngspice process per sample in pipe mode, so that the mismatch draw holds through the trim at 27 C at both supplies, the margins at the run's temperature and three trip searches. A read cycle of the 1,350-device slices costs about 9 s, and the first cut took 48 cycles, about 450 s a sample against 30 s. With reltol 1e-3 the 1 and 0 decisions of one SA overlapped by 12 mV and a CLK fall stopped with a time step too small, so that bench kept reltol 1e-4 and ran outside CI. Section 4 gives the trim bench that replaced it, in CI.

VREF bench vectors
   Vectors made by let vanish when the next op makes a new plot, so the tap voltages are carried in shell variables. Two values in parentheses make one complex number in ngspice, not a vector.

Floating supply on long instance lines
   A hand-written full-core deck showed the core's VDD port as a floating node named {vdd}, with bit lines at 0.51 V. The trim slices met the same fault: on an instance line of 100 nodes or more, ngspice replaces a node named VDD by {vdd}, because the header defines the parameter vdd. Lines of up to 96 nodes were correct. The trim bench names its top-level supply node SUPPLY. The rom_ctrl instance in rom_macro has 91 nodes, so a wider control port must rename the supply first.

Kickback onto DL
   The StrongARM input device (2/0.5 um) took its channel charge from DL when the tail fell, and DL has about 8 fF of its own behind a 0.8 um mux PMOS, so DL dipped 165 mV on every 1-read at ss -40 C. The input pair is now 2/0.4 um, a dummy of 2.5/0.4 um on each input (MD1 on DL, MD2 on VREF), with source and drain on a delayed copy of SE, returns the charge, and a 30 fF MIM holds DL. The dip in the read bench at ss -40 C is 48 mV. The attempts are recorded below, and the goal of 30 mV is still missed.

Dummies on SE
   Driving the dummies straight from SE loaded it so much that its edge took 350 ps and CLK to SE reached 360 ps. The returned charge also came back before SE reached 50%, so DL first rose and was then kicked down. The dummies now hang on SED, two skewed inverters behind SE.

SED too late
   With unskewed inverters, SED rose 150 to 180 ps after SE, so the whole dip appeared before the charge came back. Skewing the chain (3 um NMOS against 0.5 um PMOS, then 6 um PMOS against 0.5 um NMOS) cut the lag to about 50 ps at ss, and that lag is what remains of the kick.

Tail too narrow
   A 2 um tail gave the smallest kick (89 mV), but an input 100 mV below VREF at code 0 then decided in 618 ps, after SE had fallen, and Q was read wrong. The tail is back at 3 um.

Slow sense enable
   Three stages from CLK into about 150 fF of SE load took 190 to 200 ps at ss. CLK enters from the pin, so its gate load is cheap, and SE is now NOR(CLK, RDENB) in one stage with 40 um PMOS devices: about 70 ps. They are now 80 um (see Slower 0-read at trim code 0).

Q three stages behind the latch
   The SR latch and Q inverter put Q three gate delays behind XA on a 1-read, so SE to Q was 0.54 ns. Q is now pulled up by a 3 um PMOS on XA and pulled down by a 1.5 um NMOS on the inverse of XB, with a weak keeper pair between decisions. CLK fall to Q is 0.47 ns at ss in the read bench.

Bit-line coupling of the drawn tile
   The drawn cell is 0.51 um by 0.895 um, much narrower than the 0.96 um column pitch of the estimate, so the neighbours' Metal1 pads sit 0.20 um apart and their Metal2 islands 0.29 um apart. The extracted tile gives 4.5 to 5.0 fF between adjacent lines per 16 rows against 0.96 fF estimated, next to nothing to the next-but-one line, and 0.5 fF to VSS against 2.8 fF. With the clamps held off, a victim 1-cell line drops 540 to 690 mV in 3 ns beside discharging neighbours (tile bench, extracted), and with the clamps on it drops 37 to 55 mV. rom_gen's wire loads outside the tile now use the extracted values per row.

Unequal load on the outer lines
   The VSS Metal3 shields beyond BL0 and BL7 had no cells under them, and most of the coupling between neighbours comes from the Metal1 pads and Metal2 islands under the lines, so BL0 saw 5.00 fF to its shield against 7.3 to 7.9 fF between inner lines (extraction with the shields as their own nets). BL7 was nearly balanced, because its shield lies over the Metal2 VSS rail. The right shield now has the cells' Metal1 drain pads on Via1 into the rail, and the left shield a 0.30 um Metal2 strip at 0.21 um from the BL0 islands, both on VSS and metal only, since pads on the left would sit 15 nm from the WL pins. BL0 now sees 7.21 fF on its shield side and BL7 8.04 fF, within 3% of their other sides. The tile keeps its 190.8 um2, and the worst clamped droop stays at 55.4 mV (fs).

Heaviest 0-read on the extracted tile
   With the extracted tile, the extracted wire loads and the 30 fF DL hold capacitor, the heaviest 0-read leaves DL at 0.59 V at SE at ss -40 C (dv0_min 490 mV, against 1069 mV on the schematic before these changes). Each line now carries about 40 fF of coupling to its clamped neighbours, and the mux NMOS must also discharge the hold capacitor. The plan's goal of 0.40 V at DL is missed, while sense_margin is 468 mV against its limit of 200 mV and clock to data is unchanged at 4.86 ns. A wider cell or a smaller hold capacitor would recover swing at the cost of cell current or kick, and neither has been tried yet.

Activ width step in the periphery
   The first tile layout had 12 Act.c errors where the 0.8 um clamp Activ met the narrower precharge Activ, because the wide Activ stopped 0.19 um past its gate. It now runs 0.04 um past the contact row, 0.23 um from its own gate and 0.15 um from the narrower one.

Cell drain junction
   The cells gave ad and pd for half of a shared contact (0.026 um2, 0.34 um), while the drawn drain is its own 0.30 um pad (0.1005 um2, 1.34 um). The schematics now give the drawn values, and the lumped off 0-cells follow them.

Old word sampled after CLK fall
   The first read bench sampled the previous word at rise + 3.9 ns in every cycle. At fs with a 3.6 ns CLK high time the new word is on Q by rise + 3.85 ns, so 96 correct bits were counted as errors. The old word is now sampled 0.1 ns before CLK fall, which is rise + 3.9 ns at the longest high time, and Q cannot change before SE.

Reads at 1.0 V judged at 5.0 ns
   At 1.0 V, ss, -40 C, clock to data is 5.01 ns, so the stretch row counted 32 bits that were correct but late. The specification asks for correct reads at 1.0 V and gives no access time there, so the read bench judges Q at rise + 7.8 ns below the supply range and says so in its output.

String parameters in Icarus
   The first model run of the model bench put every bit line at 42 mV. Icarus compared a string with each case item wrongly (it reports an operand width mismatch and takes the first item), so every line of the parameter file set vdd, which ended at the last value read (v_kick, 42 mV). rom_model now names its parameters in an if chain, which Icarus and Verilator both compare correctly.

Model time base in Verilator
   The logic bench found 528 failures in Verilator and none in Icarus: SE and the word line went off in the same step. Verilator 5.046 rounds $realtime to whole time units when it is multiplied, so the model's timers moved in whole nanoseconds. The model now divides $realtime by 1e9. The first droop records, made in Verilator before the fix, were discarded and made again.

Unknown sense enable
   RDENB is unknown for 0.66 ns after power-up while the delay line fills, and the model's SA decided on an unknown SE, so Q showed FFFF before any clock and hid a dropped read flop from the reset test. An unknown SE now makes Q unknown and cancels pending decisions. Q stays unknown until the first sense enable, as the transistor SR latch has no power-up state, so the reset test counts Q one period after the first rising edge.

Code files with comments
   $readmemh refuses the # comments of the project's code files, so rom_model reads the code line by line and takes the first hex word of each line, as rom_gen does.

Planted sense swap voided the sense run
   With the inputs of rom_sense swapped, the sense bench's clock-to-Q and decision measures found no edge, and ngspice voided the run on the expressions that used them, so signoff saw no value rather than 8 errors. The measures now start negative and are used only once found, and the bench lists them as may_fail. The errors figure comes from Q levels, so a wrong read still counts.

Clock tree through the delay line
   The flow's clock-tree step crashed (signal 11) because it followed CLK through the delay cells and enable gates, and a generated clock on the first tap crashed it the same way. The delay line's input is taken off CLK while the tree is built and reconnected to the CLK wire after it (flow/orfs/cts_pre.tcl and cts_post.tcl), and the post-tree repair runs in the hook. The protected cells must be unprotected for that move (ODB-0370), and their supply pins must be connected before the protection is set, since the flow's supply step skips protected cells and left 192 pins open while routing and timing were clean. The slack script now fails on any open supply pin.

Input setup against select races
   The first routed block missed input setup by 0.01 ns at slow, while the checks that every select settles before its delayed enable opens had 0.01 ns. Input setup wants a late flop clock and the select race an early one. Without port buffers (0.12 ns) and with a tree of sg13g2_buf_8 alone, setup slack is 0.053 ns (fast) and hold slack 0.069 ns (A[1], slow). The margins are thin, and the transistor benches simulate the netlist without a clock tree, so they do not see them. Two delay taps drive 11 gates against the Liberty fanout limit of 8.

Time step too small in the read bench
   The read bench stopped at ss, 1.2 V, -40 C (inside the operating range, though not a corner of CI) with a time step too small on an internal node of a rom_ctrl cell at 6.1 ns, after the tile's shield loads were added. A rerun of the same deck with an iteration limit of 50 per time point failed in the same way, and one with a largest step of 0.4 ns instead of 0.5 ns passed. The read bench now steps at 0.4 ns at most.

Time step too small in the whole bench at fs
   With every die at code 4, the whole bench stopped at fs in the clean-clone run at 4.45 ns, during the supply ramp, with a time step too small on rom_ctrl's internal node read, as the read bench had at 0.5 ns steps. The same deck, rerun by hand, stopped at the same time point. The whole bench now steps at 0.4 ns at most, as the read bench does.

Word-line edge at the default truncation tolerance
   On the trim bench's reduced macro at ss, -40 C, the far end of row 6's word line reached 50% at rise + 1.158 ns with reltol 1e-3 and ngspice's default trtol of 7, against 1.104 ns with reltol 1e-4 and trtol 1. The step control took about 95 points in an 8 ns read and smeared the edge through rom_ctrl, rom_wldrv and the poly. The heaviest 0-read then sat 28 mV high at SE. With gear, trtol 2 still left DL at SE 5.1 mV high on average and 7.9 mV at most against the tight run (an earlier version of this note said 4 mV, which the paired records do not bear out). The margin transient now integrates trapezoidally (section 4). The read, whole, power and model benches keep the default, so their word lines are late by about as much and their 0-side margins lean low.

First hold read far from its aim
   The first search read aimed at VREF and landed 60 to 90 mV below it, because DL goes on falling to meet its bit line after the word line turns off. The first aim is now 80 mV higher on the seed curve, and the first landing errs by up to 38 mV either way, which follows each hold cell's own current.

Time step too small with loose tolerances
   A margin transient at trtol 40 stopped at CLK with a time step of 4e-22 s at ss, -40 C. The procedure's transient, which only needs pass or fail, then ran at reltol 1e-2 and trtol 7, 30% faster than at reltol 1e-3, until seed 23 of a 40-seed run stopped at CLK 0.2 ns after a resume at 1.32 V (time step 1.25e-20 s), at both temperature ends, since its trim at 27 C is the same. At reltol 1e-3 the same die runs through, and the procedure's transient keeps ngspice's default tolerances.

Truncation tolerance between batches
   A search run with trtol changed from 1 to 7 between the reads and the search gave exactly the figures of a run that kept trtol 1, so ngspice does not take a new trtol in a transient that is resumed. Each transient of the trim bench sets its tolerances before it starts.

Bit-line loads below the array
   The 16-row tile holds about 15 um of each line through the clamp and mux region, which rom_gen had spread into its per-row values, so lines outside the tile coupled by 4.8 fF over 16 rows against 7.3 to 7.9 fF extracted. The tile is now also extracted at 32 rows, its extra rows all 0-cells, all 1-cells or alternating, so the array per row and the run below it are fitted apart (``make wire-fit``). Over one row a pair of 0-cell lines couples by 0.313 fF, and a 1-cell, whose island floats, drops that to 0.15 fF. Below the array each pair couples by 2.6 to 2.9 fF and next-but-one lines by 0.2 fF. A VSS shield stands in for the line across a tile edge, so the outer lines are no longer loaded twice, and the tile's DLs carry the 4 fF route of the others.

Fit extracted without pre_layout=0
   The first wire-load fit gave every line 0.95 fF more ground than the wires bench measured. signoff marks extracted transistors pre_layout=0, so the kit's model adds no estimated layout parasitics, and a raw Magic netlist does not. The fit script now appends pre_layout=0.

One value a row for a line's load
   Neighbour coupling per row was 0.285 to 0.313 fF and next-but-one 0.21 to 0.26 fF, depending on the 1-cells nearby. A 1-cell's floating island halves the coupling to its neighbours and passes some to the line beyond. The per-row loads now follow the cells of each row, fitted from 32-row variants of the tile with known patterns. The fit gave -0.044 fF of ground per 1-cell row, because rom_cell1's own 0.08 fF island capacitor gives more than the drawn island, and that value is held at zero.

One value for the run below the array
   A single value for the clamp and mux run missed the extraction by 11% next-but-one and 6% to ground, because the run repeats with the mux. It is now kept by the line's place in the mux.

Load test comparing nothing
   The landed test that the tile moves a line's load without changing it compared zero with zero, because its parser expected four words on a cparasitic line, which has five. It is replaced by per-line load tests.

Time step too small with trapezoidal integration
   The first clean-clone run with trapezoidal integration in the procedure's transient (reltol 1e-3, trtol 7) stopped seed 16 at ss, -40 C at 111.78 ns, in its second read at 27 C, with a time step of 1.25e-20 s and trouble at node clk, the failure that reltol 1e-2 had shown with gear. 29 other dies had run through. The procedure's transient is back on gear, the setting under which every one of the 80 runs of the earlier clean-clone runs went through, and each transient now sets its integration method before it starts. The margin transient stays trapezoidal at trtol 1.

Undecided read inside a bracket
   The first cut of the search that counts an undecided SA as neither 0 nor 1 stopped one die (seed 2, ss, -40 C) after ten steps. SA 7 read a clean 0 at 0.7592 V, a clean 1 at 0.7800 V and was undecided at 0.7708 V. The band was 20.8 mV, just over the resolution, and the next aim, half the resolution below the undecided level, lay under the clean 0 already read, so every later step landed there again. Inside a bracket the search now aims at the middle of the widest gap between the bounds and the undecided levels, and the case is a pytest.

Worst 0-read moves with the read cell
   On the trim code every SA reads the same 66-cell line, yet the 0-read DL at SE spreads over 0.46 to 0.67 V between the 16 SAs of one die at ss, -40 C, against 0.59 to 0.62 V on the nominal die. The spread is the mismatch of the single read cell, whose current sets the discharge, so the least 0-margin of a die falls on whichever SA meets the weakest cell. This is why every SA must read the worst 0-read line itself.

Model victim read cut short at ss
   The first ss run of the model bench on the macro found no edge of PRE_B back to 0 in the victim read. The run ended 5.6 ns after the victim read's rise, as it had with the bench's own control sources, while at ss, -40 C rom_ctrl turns precharge back on 5.77 ns after the rise. The run now holds the victim read's whole cycle, and its measurement windows end at the last time point that ngspice wrote.

Kick hidden by a copy of VREF
   The sense bench's ladder gave a trip level within 6.5 mV of VREF at every corner. Its DLs were copies of VREF through controlled sources, so the kick moved both inputs together. On lines held behind the mux, which float against the kick as DL does in the macro, the trip level sits at +22.5 mV at code 7 and -15.0 mV at code 0 at ss, -40 C. The bench now holds its lines that way (design review, section 6, B1).

Regeneration constant three times its estimate
   rom_model took tau_sa as a fixed 40 ps estimated from the read bench. Measured on rom_sense fired by rom_sedrv, SE to Q was 0.305 ns at 100 mV and 0.630 ns at 10 mV at ss, -40 C, a tau_sa of 141 ps. Above about 100 mV the delay flattens and no longer follows the log law, so both inputs of the measurement stay at or below it. After the SA's resize the 10 mV decision failed at ff in the clean-clone run (Q did not rise), because Q starts low and the schematic's hysteresis holds the trip above 10 mV there, also with DL set through 50 ohm rather than held on a floating line. The small input is now 30 mV: tau_sa is 109 ps at ss, -40 C and 62 ps at tt (model bench, one run a corner).

Kit cell models at gate level
   Icarus stops on the specify blocks of the kit's standard-cell models, and Verilator ignores them, which leaves the flip-flops' delayed_CLK and delayed_D undriven, so no flop clocks and nothing decodes. The gate-level job simulates a copy of the models in its run folder with the specify blocks removed and each delayed_* wire assigned from its input. The blocks hold zero delays and timing checks only, and a model file of another shape fails the job.

Setting read with no edge
   The first cut of the every-word record began each chunk with the whole bench's setting read, T0 at select 3, which reads 0x0000. Address 0x00 of the CRC-16 code also holds 0x0000, so its read showed no edge and gave no clock to data. The setting read is now T0 at select 0 (0xFFFF).

Latch NMOS set the offset
   With the latch NMOS M3/M4 at 1/0.13 um the SA's trip level spread with a standard deviation of 17.4 mV at tt, and mismatch on M3/M4 alone gave 18.9 mV against 6.4 mV for the input pair alone. They are now 3/0.3 um, which gives 9.95 mV on the schematic and 7.75 mV on the drawn SA (datasheet, section 10).

Trip level moved by the larger latch
   At 3/0.3 um with the dummies MD1/MD2 left at 2.5 um the trip level sat at -17 mV and the 0-read slowed to 627 ps at ss, because the slower decision lands while MD1, whose charge returns as SED rises, still pushes DL up by 40 to 60 mV. MD1/MD2 are narrowed to 1.48 um, which centres the trip again.

Metastable start of the offset search
   With mismatch on the reset devices alone, the offset search gave two sets of answers, because the output latch started metastable at the operating point. The offset deck now defines Q before each search, and the block deck sets it by .ic.

First extraction of the drawn SA
   The first extraction showed a systematic offset of -44 mV. A DL wire ran beside SED and took 1.2 fF from it, and XB carried 0.7 fF more than XA. DL now rises to Metal4 at its contact, and the output stage was routed again. The same extraction decided in 765 ps at ss, over the 665 ps of sense_decision, although XA crossed 50% after about 250 ps. The output stage was slow, with Q and QB running beside XA and XB. The inverters moved beside the well edge, M11/M13 and M16/M18 grew to 1.48 um, and Q and QB cross over, which also turns the hysteresis that M15/M17 put on XA and XB from -15 mV to +5.5 mV. The decision is 640 ps.

Pitch of the MIM patches
   TopMetal1 needs 1.64 um of width and space, so neighbouring SAs in a 2.04 um row cannot put their MIM patches at the same height. layout/sense.py draws a variant b with the MIM, its patch and the DL landing 4.8 um higher, and a row alternates the two.

Drawn SA too slow for the macro
   With the drawn SA's extraction in the macro, the read bench's clock to data at ss, -40 C was 5.02 ns, with 32 bit errors at the 5.0 ns sample, against 4.92 ns with its schematic. The 63 um tall column adds 7.3 to 7.7 fF of wiring to each of XA, XB, DP and DN, which the block bench at 20 mV did not show in full. The macro's benches keep the schematic until the SA's floor plan is shortened (signoff/pending, sense_extracted).

Block decks at the default trtol
   The sense_block and sense_offset decks ran at reltol 1e-4 with the default trtol, and at trtol 1 the DL dip of sense_block came out 1.9 mV larger at ss (24.1 against 22.2 mV). Both decks now run at trtol 1, the tight setting itself.

Operating point of the vref bench at ss
   In the clean-clone run with the resized SA, the vref bench's operating point at ss, -40 C found a singular matrix at the string (node xdut.s1), gmin and source stepping failed, and VREF came out at 0.13 mV at every code, so trim_step_min read 0 mV and the wake-up 300 ns. The deck now sets rshunt to 1 Tohm, which converges with VREF at 0.675 V at code 0 and changes no level by more than the 1 pA it draws. A run of the vref bench at each corner afterwards met every row (27.0 to 33.0 mV steps, wake-up 1.9 to 47.7 ns).

Slower 0-read at trim code 0
   The SA resized for its offset (latch NMOS 3/0.3 um) read the 0 after a 1 at trim code 0 in 5.01 ns at ss, -40 C, against 4.92 ns before the resize and 5.0 ns allowed, and with its first drawing in the macro 5.15 ns. Four attempts are recorded (read bench at ss, run by hand, extracted tile).

   1. The Q and QB pull-down NMOS M16/M18 widened from 1.48 to 2.0 um, schematic SA: the code-0 read stayed at 5.011 ns.
   2. Probes of XA, XB, XBN and Q in that read (drawn SA) showed where the time goes. DL of the 0-read is at 0.11 V, so the input is large, and SE rises 87 ps after CLK falls. XB then takes 392 ps to fall to half the supply, XBN 128 ps more and Q 116 ps more. The fall of XB is carried by M2 alone, whose gate sits at VREF (0.675 V at code 0), so at ss, -40 C it has about 0.2 V of overdrive, while XB carries 12 fF of latch NMOS gate at 3/0.3 um besides its wiring. A bench of 16 SAs with their own rom_sedrv and rom_vref at code 0 (DL at 0.10 and 1.06 V, 20 fF on each Q) gave CLK to Q of the 0-read of 584 ps on the schematic, 721 ps on the extraction and 728 ps on the schematic with 5 fF added to XA, XB, DP and DN, so that last served as the stand-in for the drawing. On it, the input pair at 3/0.3 um cut 115 ps, the latch NMOS at 2/0.2 um with M15/M17 at 2 um cut 48 ps more, the tail at 4.2 um 22 ps, and an input pair of 4/0.3 um 50 ps more. The input pair at 2.96/0.25 um was slower than at 2.96/0.3 um (580 against 564 ps), since its threshold rises at the shorter length.
   3. Kept: input pair 4/0.3 um as eight 0.5 um fingers a side, latch NMOS 2/0.2 um, tail 4.2 um, M15/M17 2 um, inverter NMOS M12/M14 0.3 um, and MD1/MD2 2.2 um as four fingers to put the trip 0 to 10 mV above VREF at code 0. The stand-in gives 530 ps. The schematic SA reads the code-0 read in 4.887 ns and code 7 in 4.832 ns with no bit wrong, and the access reads in 4.843 ns (``signoff sim signoff/rom.toml read --corner ss``, -40 C). The offset sigma over 40 seeds at tt is 8.68 mV, against 9.95 mV before (``signoff sim signoff/sense.toml sense_offset --schematic --samples 40``).

   4. The drawn SA (layout/sense.py redrawn for these sizes, XA and XB on the poly spines, 5.5 fF of wiring on each against 7.7 fF before) read the code-0 read at 4.978 ns to half the supply, but Q was still above 20% of the supply at the 5.0 ns sample, so its 16 bits counted wrong (``signoff sim signoff/rom.toml read --corner ss`` with rom_sense's layout key). In the 16-SA bench with the extraction, SE came 91 ps after CLK, and rom_sedrv's PMOS pair at 60 and 80 um brought the 20% point of Q in by 41 and 62 ps, where an extra finger on M16/M18 gave 17 ps and one on M11/M13 6 ps. rom_sedrv's pair is now 80 um, which puts about 160 fF on the CLK pin. The same read bench then gave clock to data of 4.853 ns on the access reads and 4.917 ns on the code-0 read, with no bit wrong at codes 0 and 7 and 4.840 ns at 105 C. trim_end_access and trim_end_reads are met.

   The larger input pair draws more channel charge from DL. The read bench's DL dip after SE rose from 33 to 77.6 mV at ss, -40 C, and the trip now sits above VREF by 2.8 to 22.5 mV at code 0 and 17.8 to 45.0 mV at code 7 over the five corners (sense bench, schematic). At code 7 the decision lands before SED rises, so MD1/MD2 hardly move it (27.5 to 35 mV at ss for 1.48 to 2.8 um, where code 0 moved from 22.5 to -2.5 mV). The shift lies on the 0 side's favour, where the trimmed margin is smaller. VREF's own kick fell to 9.2 to 16.8 mV (vref bench).

Slower VREF wake-up with the drawn SA
   With rom_sense extracted, the vref bench's wake-up after power-up rose from 1.3 to 77.5 ns at ss, and the worst over the corners from 48 to 91.7 ns at sf, against the 100 ns of vref_wakeup, which is still met (``signoff sim signoff/rom.toml vref`` at each corner). The step after a code change takes 5.5 ns up and 31 ns down at ss. The schematic SA of the same sizes gave 1.3 to 48 ns. The drawn SA's VREF wiring runs on Metal3 and Metal4 under the Metal5 plate of the DL MIM, which is on VSS, so each SA adds 5.3 fF from VREF to VSS, 1.9 fF to DL and about 1.3 fF to its inner nodes (extraction at ss), 85 fF to VSS over the row. rom_vref's capacitor copy was trimmed (CTRIMD, CTRIMS) for the schematic SA, and its schematic notes that 100 fF off leaves about 7 mV after power-up, which the string must then settle. Re-trimming the copy for the drawn row is open (signoff/pending, vref_copy_trim).

Trip search stuck on one off time
   In the clean-clone run with the resized SA, the trim run of seed 30 at ss, 105 C failed: SA 5 read a clean 0 at 0.7506 V, an undecided read at 0.7621 V and a clean 1 at 0.7719 V, a band of 21.3 mV. The search then aimed at 0.7564 V six times, and the line through the held levels led back each time to a word-line-off time of 2.26 ns, which holds DL at 0.7500 V, because the held level is not monotonic in the off time within a few 10 ps grid steps. The hold map now moves one grid step at a time towards the aim past any time already read, and the failing case is a pytest.

Planted SA swap not drawn
   The sense_swap fault of the macro's configuration was built with ``make netlist``, which draws no layout, so once rom_sense took its layout key the fault copy simulated the unswapped drawn SA, and its sense run read all 12 bits right. In the clean-clone run it gave no value at all, because the fault copy's extraction has no LVS match, so the SA's inner nets keep Magic's own names, and the sense bench's ``.ic`` on xsa1.qb stopped ngspice. The fault now builds ``make netlist layout``, and the sense bench probes pins only. Its decision time was dropped, since the block's own bench judges it (signoff/sense.toml, sense_decision), and clock to Q is printed only where both edges are found. Run on a patched copy (``signoff sim signoff/rom.toml sense --corner tt``), the sense bench reads 12 bits wrong, and on the unpatched extraction of the same run none.

Trip search beside undecided reads
   In the clean-clone run with the drawn SA, seed 30 at ss, 105 C failed again. SA 0 read undecided at 0.7517 and 0.7528 V and clean 0s up to 0.7376 V, and the search aimed below the undecided levels in eight of its ten steps, because the side it aimed at followed the count of undecided reads, which clean reads leave unchanged. The held level also jumped 14 mV between the word-line-off times of 2.59 and 2.60 ns, so no time on the 10 ps grid lies between those two reads. The search now aims at the side that lacks its clean read. A bracket that no untried off time can narrow is taken as it stands up to 40 mV (BAND_LIMIT), and the run prints its width. The margins use the far edges of the band, so a wider band only lowers them. Both cases are pytests. Trimmed to code 4 (below), the same die closed every band in five steps (trim bench run by hand on that run's header and netlist).

   The next clean-clone run (every die at code 4) stopped seed 35 at ss, 105 C the same way. SA 9 read undecided at 0.7835 and 0.7841 V, held at off times 50 ps apart, and the line through those two levels, 0.6 mV apart, sent the next two aims to the ends of the off-time range, where they held DL at 0.663 and 0.978 V. Bisecting that bracket around the undecided levels took the other six steps and left 53 mV. The hold map now extrapolates on a line only through levels at least 3 mV apart and otherwise keeps to the seed curve, the search may take twelve steps, and a bracket that the step limit leaves open is taken as it stands up to 40 mV. The case is a pytest.

Trimmed 0-margin with the drawn SA
   In the clean-clone run with the drawn SA (rom_sense extracted, rom_sedrv at 80 um, every die trimmed to code 3), the least trimmed 0-margin over 79 runs fell to 27.3 mV (seed 16, SA 13, -40 C) and 38.5 mV (seed 7, -40 C), against 40 mV. The medians were 60.8 mV at -40 C and 68.6 mV at 105 C, where the schematic SA at its first resize gave 64.4 mV least and 105.0 mV median at -40 C. On seed 16 the 0-read of SA 13 sits at 0.717 V at SE against VREF at 0.755 V. The 1-margins stayed above 254 mV. Since that earlier run the input pair grew to 4/0.3 um a side and MD1 to 2.2 um, so DL carries more gate, and the drawing adds its wiring. That is a likely cause, but it was not traced.

   1. The procedure takes the upper of the two middle codes of an even overlap instead of the lower (rom/trim.py), because the 0 side keeps less margin than the 1 side in every run at slow, 1.08 V. No die shows a window edge today, so every die is trimmed to code 4, 27 mV higher. Seed 16 at -40 C then keeps 65.9 mV on the 0 side and 235.2 mV on the 1 side, and seed 30 at 105 C 85.3 and 243.6 mV (trim bench run by hand on the clean-clone run's headers and netlists). The read, whole, power and model benches follow to code 4 (nominal_code). In the next clean-clone run all 80 runs kept at least 65.5 mV on the 0 side (seed 15, -40 C) and 224.6 mV on the 1 side (seed 5, -40 C), medians 89.2 and 240.3 mV at -40 C and 98.0 and 240.8 mV at 105 C, with no margin read wrong.

Stored trim and merged junctions, found by reading
   Two faults were found by reading the bench code after the clean-clone run, before any run showed them. The stored trim of a die (benches/trim.py, DieTrim) was keyed on the procedure's own sources only, so in a work tree that keeps build/ a change to the read timing (benches/reads.py) or to rom_gen would have reused a trim made with the old timing. CI starts from a clean build, so its runs were not affected. The key now takes every Python source of rom/ and benches/ and fails where one of its patterns finds no file. Second, merged_fingers put the drain and source of a finger in name order, and a finger drawn with as = 0, whose junctions the kit computes from its geometry, would then have had its ad written as a given as. No extracted finger with as = 0 has two different channel nets today (the SA's zero-junction dummies have drain and source on one net), so no run changed. Such fingers are now written with no junctions given. pytest covers both (test_the_die_key_follows_every_source_and_fails_without_one, test_fingers_whose_junctions_the_kit_computes_keep_them_computed_in_either_orientation).

Latch NMOS beyond LU.b
   The lower 2 um of the latch NMOS M4 lay up to 22.0 um from the nearest substrate tie (the ties at the bottom edge and above the tail), against the 20 um of the kit's rule LU.b. The kit's deck, which signoff runs, passes a whole Activ shape once any part of it lies within reach, so signoff's DRC did not flag it. A substrate tie with its own VSS strap now sits 0.24 um above the NWell of the latch PMOS (NW.f), which makes the cell 0.36 um taller, and the drawing script checks every part of N+ Activ against the ties (layout/latchup.py). That check grows the ties with KLayout's sizing mode 1, which cuts their corners, because the default mode keeps square corners and would pass a part up to 28 um away on the diagonal (test_distance_is_judged_on_the_diagonal_too). XA and XB gain 0.05 fF of wiring and DP and DN 0.14 fF, and SE to Q of the sense_block bench at ss, -40 C went from 496.8 to 494.0 ps (``signoff sim signoff/sense.toml sense_block --corner ss``, extracted, before and after).
   The extraction now lists the SA's devices in another order, and the mismatch draws follow that order, so the 40 fixed seeds of sense_offset fall on other devices. The row went from 9.26 to 11.57 mV against 10 mV (clean-clone run), while two further draws of 40 (``signoff sim signoff/sense.toml sense_offset --seed 2``, and ``--seed 3``) gave 9.87 and 9.91 mV before the tie and 8.88 and 9.68 mV after it. The SA therefore sits at its 10 mV row, and the row stands missed in signoff/pending. No resize has been tried.

2. Attempts on the kickback
---------------------------

The table lists the recorded attempts on the DL kick at ss, 1.08 V, -40 C (``signoff sim`` of the sense bench unless noted, schematic netlists).

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Input pair 2/0.4 um and charge-returning dummies on SE
     - SE edge 350 ps, DL pushed up then down; rejected
   * - 2
     - Dummies on SED behind two skewed inverters, tail 2 um
     - 89 mV, but a code 0 read 100 mV below VREF decided after SE fell; rejected
   * - 3
     - As 2 with the tail at 3 um
     - 118 mV in the sense bench; 66 mV at -40 C and 80 mV at 105 C in the read bench (kept)
   * - 4
     - As 3 with the mux PMOS widened from 0.8 to 2.4 um, so that DL sees more of its bit line
     - 83 mV in the sense bench; not kept, because the hold capacitor does more and leaves the drawn tile as it is
   * - 5
     - As 3 with a MIM hold capacitor on DL inside rom_sense: 10, 20 and 30 fF
     - 86, 68 and 56 mV in the sense bench; with 30 fF, 49 mV at -40 C in the read bench, where dv0_min fell from 1069 to 823 mV and clock to data stayed at 4.86 ns (kept)

3. Crossings
------------

The crossings that the specification's ranges allow were run once outside CI, each with the shortest bench of every block that it touches: ``signoff sim signoff/dev_cross.toml read vref sense --corner ss_cold_hv,ff_hot_lv,ss_passive_bcs,ff_passive_wcs -j 4``, where dev_cross.toml is rom.toml with the four corners below added (schematic blocks, extracted tile). The read bench also ran each crossing at -40 C, 105 C and 1.0 V, because its rows name those points.

.. list-table::
   :header-rows: 1
   :widths: 22 30 26 22

   * - Crossing
     - read (errors, tcq, margin, DL kick)
     - vref (steps, wake-up, kick)
     - sense (errors, CLK fall to Q)
   * - ss, 1.32 V, -40 C, wcs passives
     - 0 bits; 4.68 ns; 1169 mV; 50 mV
     - 33.0 mV; 29 ns; 14.2 mV
     - 0; 0.27 ns
   * - ff, 1.08 V, 105 C, bcs passives
     - 0 bits; 4.70 ns; 979 mV; 38 mV
     - 27.0 mV; 54 ns; 14.9 mV
     - 0; 0.29 ns
   * - ss, 1.08 V, -40 C, bcs passives
     - 0 bits; 4.87 ns at 105 C; 568 mV at 105 C; 53 mV
     - 27.0 mV; 11 ns; 12.6 mV
     - 0; 0.48 ns (after the bench fix below)
   * - ff, 1.32 V, 105 C, wcs passives
     - 0 bits; 4.63 ns; 1232 mV; 50 mV at -40 C
     - 33.0 mV; 83 ns; 16.2 mV
     - 0; 0.21 ns

No block stopped working and no row was missed at a crossing, so no crossing was added as a row. One bench failed: at ss with bcs passives, the sense bench's 0-read at code 0 read a 1, because its word line rose only 1.65 ns before SE while the extracted line loads and the DL hold capacitor slow the discharge. The same happened at plain ss. The bench's word line now rises 2.55 ns before SE, the shortest development that a 3.6 ns CLK high time leaves, and DL reaches 0.33 to 0.49 V at SE with no error at either point. Wake-up is 83 ns at worst, inside the stated 100 ns.

4. Trimmed margins
------------------

The trimmed-margin rows run in CI, 40 fixed seeds at ss, 1.08 V, at -40 C and at 105 C, on the trim bench (benches/trim.py, schematic blocks and the yosys netlist of rom_ctrl). Each run is one die. It is trimmed at 27 C by the procedure's edge sweep (rom/procedure.py) on simulated reads at the macro's pins, at 1.08 V and 1.32 V, and the code found there is held at the run's temperature. There the die reads T0 at k = 0 and T1 at k = 1 (1-reads) and row 6 at k = 3 (the 0-read), and the trip level of every SA is found on the hold row. The margins are the least distances of the 1-read DL levels above, and of the 0-read levels below, the far edge of each SA's trip band. The bench also prints how many window edges the procedure saw (edges_seen), each SA's lowest 1-read and 0-read DL, and each SA's offset from VREF.

The netlist is the reduced macro of rom/slices.py: rom_ctrl cut to the cone of WLB6, WLB64, WLB65 and the column, clamp, precharge and sense-enable outputs (53 of its 157 cells, 620 transistors, with the gate load of the other 104 cells lumped on the kept nets), rom_wldrv and the word-line RC on the three read rows, all 64 lines with their clamps, muxes and lumped 0-cells, rom_vref, rom_sedrv and 16 SAs, 1,722 transistors in all with the schematic SA, 2,478 with the drawn SA extracted, and 1,790 transistor instances with the extracted fingers merged (Cost, attempt 5).

The hold row is a measuring fixture. Its cells at k = 3 get a word line of their own in each bit, driven by a rom_wldrv from the bench, because no pin of the macro holds a DL level. A search read addresses row 7 at k = 3, so rom_ctrl makes every edge of the read but no array word line, and each bit's hold word line rises with the array's and falls at its own time before SE. The held level is measured at SE, so the search never relies on where it aimed.

Worst reads
   The trim bench reads its own code, tests/cases/trimcases.hex (tests/cases/make_cases.py), in which every bit carries the same four lines: k = 0 with 64 0-cells, k = 1 with one (T0's), k = 2 with 65 and k = 3 with 66. The read bench's levels at SE on the load-case code (``signoff sim signoff/rom.toml read --corner ss --at temp=-40,105``, schematic blocks with the extracted tile, nominal die) show which lines are worst. The 0-reads of the 63 case sit at 0.59 to 0.62 V against 0.45 V (32 case) and 0.29 V (one 0-cell) at -40 C, and the reads at k = 3 sit 1 to 8 mV above those at k = 2 at both temperatures, because a k = 3 line carries the most ground below the array. The 1-reads of the 63 case are the lowest (1.064 to 1.077 V against 1.074 V for one 0-cell at 105 C), and lowest of all where a victim line's clamped neighbour carries 1-cells, which pass the next-but-one coupling of a discharging line on to it (1.064 to 1.065 V at the group boundaries of the load-case code). The trim code therefore reads its 0-read on the heaviest line at k = 3, with 1-cells on every other line of its row (T2 of the review), and its 1-read at T0 on a 64-cell line beside the one-cell line at k = 1. On the dies of the tight runs below, T0 at k = 0 gives 1.050 to 1.059 V and T1 at k = 1 (a one-cell victim) 1.076 to 1.082 V, so T0 sets every SA's lowest 1-read. The 0-read of one die spreads over 0.46 to 0.67 V between SAs (section 1, Worst 0-read moves with the read cell).

Trip search
   Every SA is narrowed to 20 mV between a clean 0 and a clean 1. An undecided read bounds nothing, and the next aims step half the resolution to each side of it, or inside a bracket split the widest gap. Where no untried off time lies inside a bracket, or twelve steps leave it open, a bracket of up to 40 mV is taken as it stands and the run prints its width. An SA left with a wider bracket, or none, fails the run. SAs already done hold their DL at the low edge of their band, so VREF sees the kick of 16 deciding SAs in every step. The hold map interpolates between held levels. Beyond them it follows the line through the two nearest where they lie at least 3 mV apart, and otherwise the seed curve shifted by the error of the nearest held level. A straight line through two held levels had overshot by 15 to 28 mV in the third step and cost a step.

Tolerances
   The margin transient integrates trapezoidally and the procedure's transient with gear (section 1, Time step too small with trapezoidal integration). The pairs below are seeds 1 and 2 at ss, -40 C against a tight run of the same dies (gear, reltol 1e-4, trtol 1 in both transients), ``signoff sim signoff/rom.toml trim --corner ss --samples 2 --at temp=-40`` with the bench's tolerances set in a copy. The procedure's words, SE times (within 1 ps) and the chosen code are the same in every setting, trapezoidal or gear. The margin transient's figures are the margin reads' DL at SE (32 values a die, each SA's lowest 1-read and its 0-read).

   .. list-table::
      :header-rows: 1

      * - Margin transient
        - 1-read DL, mean and worst against tight
        - 0-read DL, mean and worst against tight
        - Kept
      * - gear, trtol 2 (before this change, the review's pair)
        - not recorded
        - +5.1 mV, 7.9 mV (seed 1)
        - no
      * - trap, trtol 7
        - -1.8 mV, 2.0 mV
        - +9.8 mV, 16.0 mV
        - no
      * - trap, trtol 2
        - -0.9 mV, 1.0 mV
        - +1.3 mV, 2.9 mV
        - no
      * - trap, trtol 2, reltol 5e-4
        - -0.2 mV, 0.3 mV
        - +0.8 mV, 1.4 mV
        - no (no cheaper)
      * - trap, trtol 1
        - -0.2 mV, 0.3 mV
        - +0.7 mV, 1.4 mV
        - yes

Cost
   The goal is 90 CPU-seconds a sample, the median of the 80 runs. Three attempts were recorded before the review (first cut 160 s, the heaviest 0-read as seed 118 s with a 28 mV error, trtol 2 and an early stop 132 to 146 s, and 170 s median in CI). The review's repairs make every SA narrow its band, read a heavier 0-line and count undecided reads as neither, which costs steps, and the tolerance rule costs points. Three attempts were recorded after it, on seeds 1 and 2 at ss, -40 C, and a fourth with the drawn SA (``signoff sim`` as above, four to seven ngspice runs sharing the machine):

   1. Trapezoidal integration in both transients (trtol 2 in the margin transient), the trim code, no early stop: 172.5 s on seed 1, of which the procedure took 74.0 s, the three margin reads 30.8 s and five search steps 67.4 s. The 0-read missed the tight run by up to 2.9 mV, so trtol 2 was not kept.
   2. The die powered with TRIM at the edge sweep's first code, so its first wake-up wait starts with VREF on its tap: the procedure fell from 74.0 to 61 to 63 s. With trtol 7 in the margin transient, the margin reads fell to 23 s, but the 0-read sat 9.8 mV high and the search took 6 to 8 steps (178 and 192 s), so trtol 7 was not kept.
   3. trtol 1 in the margin transient, which meets the tolerance rule: 195.5 s on seed 1 and 204.5 s on seed 2 (procedure 61 to 63 s, margin reads 41 s, search 91 to 103 s in five to six steps). A hold map that extrapolates along the seed curve beyond its held levels was tried on the same dies at both temperature ends and moved the third step's mean landing error only from 7.7 to 7.0 mV, with six to seven steps, so it was not kept.

   4. With the drawn SA a sample took a median of 266.8 CPU-s over 79 runs of the clean-clone run (226.6 to 318.2 s), about 100 s of it the procedure at 27 C. Both temperature runs of a seed simulate one die, which production trims once, so the first run of a die now stores its trim under build/trim_dies, keyed by the header without its temperature lines, the netlist, the supplies, the trim code and every Python source of rom/ and benches/ (at first only the procedure's own sources, which would have kept a stale trim after a change to the read timing in a work tree; CI starts from a clean build), and the other run takes it under a file lock. Seed 16 at ss, run by hand at both temperatures at once: the 105 C run trimmed the die in 111.0 CPU-s, and the -40 C run took its code 4 and gave the same margins as a run that trimmed by itself (235.181 and 65.869 mV) in 151.4 CPU-s instead of 231.0 s.

   5. The extracted fingers merged. Magic writes every finger as its own instance, so the drawn SA was 76 transistor instances and 16 SAs held 1,216 of the trim bench's 2,478 transistors. The command benches now simulate the fingers of an extraction that share model, gate, bulk, channel nets and size as one instance with m = N and the mean of their junction areas (benches/spice.py, merged_fingers): 33 an SA, and 162 of the drawn tile's 194. Pairs on the same inputs, run by hand one at a time:

      .. list-table::
         :header-rows: 1

         * - Run
           - Fingers apart
           - Fingers merged
         * - trim bench, seed 1 at ss, -40 C (header of a ``signoff sim`` run)
           - 215.9 CPU-s (procedure 91.8, margin reads 40.5, search 83.3 in 5 steps), 246.1 and 84.4 mV
           - 163.8 CPU-s (procedure 59.8, margin reads 30.1, search 73.7 in 6 steps), 237.4 and 86.8 mV
         * - trim bench, the same die without mismatch (mos_ss, res_wcs, cap_wcs)
           - 169.6 CPU-s, 249.54 and 133.93 mV
           - 125.5 CPU-s, 249.92 and 133.78 mV; every 1-read DL within 0.1 mV, every 0-read DL 0.4 mV lower
         * - read bench, ``signoff sim signoff/rom.toml read --corner ss --at temp=-40``
           - 514 s of ngspice analysis; clock to data 4.8408 ns, 4.9167 ns at code 0, 4.8238 ns at code 7; margin 420.78 mV; kick 57.93 mV
           - 427 s; 4.8407, 4.9167 and 4.8214 ns; 420.80 mV; 59.61 mV

      With mismatch the figures differ because the kit draws one set of offsets an instance, so a die of seed 1 is another die once merged. All 80 runs of the trimmed-margin rows with the fingers merged (``signoff sim signoff/rom.toml trim --corner ss --samples 40 --at temp=-40,105 -j 7``, seven runs sharing the machine) gave figures, every die at code 4 with 0 margin reads wrong: least margins 227.7 mV (1-cell, seed 17, -40 C) and 67.5 mV (0-cell, seed 25, -40 C), medians 240.1 and 90.9 mV at -40 C and 239.6 and 101.5 mV at 105 C, 4 to 7 search steps, and one band of 24.4 mV (seed 2, 105 C). A sample took a median of 142.6 CPU-s (89.4 to 209.5 s; 183.0 s where the run trims its die, 101.3 s where it takes the code), 192 CPU-minutes for the 80, against 219.4 s and about 293 CPU-minutes before. The kit scales delvto and factuo by 1/sqrt(m), as N fingers average, and draws dw and dl once an instance, so a merged device mismatches slightly more than its fingers, never less.

   The 90 s goal is missed. With the fingers merged a sample is about 6 s of netlist expansion and two operating points, about 75 s of procedure reads at 27 C on half the runs, 35 s of margin reads and 50 to 85 s of search steps at the run's temperature (seven runs sharing the machine). The procedure cannot share the margin transient, since it runs at 27 C. The cost stays in signoff/pending (trim_cost, ci_load).

CI figures
   The clean-clone run of .ci/run (``HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`` on commit 53f4076, otherwise idle machine) judged all 80 runs on the trim code: every die trimmed to code 3 with no window edge seen, 0 wrong margin reads, the least margins 224.5 mV (1-cell, seed 22 at 105 C) and 46.0 mV (0-cell, seed 25 at -40 C) against 40 mV, medians 255.7 and 79.8 mV at -40 C and 256.6 and 84.6 mV at 105 C, and 5 to 8 search steps. Seven dies of 80 keep less than 60 mV on the 0 side. A sample took a median of 195.4 CPU-s (164 to 234 s, 261 core-minutes in all, eight runs sharing the machine): 77.5 s of procedure, 33.4 s of margin reads and 83.3 s of search. Section 7 of the datasheet gives the table.

   The clean-clone run with the extracted fingers merged (``HOME=$(mktemp -d) CI=true /usr/bin/time bash .ci/run``, otherwise idle machine) took 58.5 minutes and 344 CPU-minutes (user 20,442 s, system 188 s) against 92.4 minutes and 554 CPU-minutes for the run before it with the fingers apart. Its spec check took 2,902 s and its fault runs 522 s. The trim bench's 80 runs gave the same margins as the runs by hand of attempt 5 (227.7 and 67.5 mV least) and took 195 CPU-minutes, a median of 142.4 CPU-s a sample. The rest of CI took about 149 CPU-minutes, so CI stays above its 200 CPU-minutes even with the trim bench at its goal of 90 s a sample.

   The clean-clone run with the latch tie of rom_sense (``HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`` on commit 830c0ef, otherwise idle machine) took 67.1 minutes and 412 CPU-minutes (user 24,489 s, system 205 s). Its spec check took 3,291 s. The trim bench took a median of 175.2 CPU-s a sample against 142.4 s in the run before, with the same transistor count and the same figures but for the mismatch draws (section 1, Latch NMOS beyond LU.b). A first run of the same drawing, stopped at the sense_offset row before that row was listed, took 402 CPU-minutes with a median of 166.7 s a sample, and its figures were the same. The run on commit 6c4469a, in a clone beside ../shared so that the lock check ran, gave the same figures again in 66.0 minutes and 395 CPU-minutes (user 23,489 s, system 192 s), with a trim median of 159.1 s a sample.

Tolerances of the other benches
   The read, whole, power and model benches were each paired at one corner with a tight run of the same deck (gear, reltol 1e-4, trtol 1), ``signoff sim signoff/rom.toml BENCH --corner C`` with the options line set in the deck. The present setting (gear, reltol 1e-3, ngspice's default trtol of 7) holds Q at the pins: the whole bench's clock to data within 2 ps of the tight run at tt (480 against 1,901 CPU-s, 0 errors in both), and supply power within 0.09% (414 against 1,476 CPU-s). It misses where a bench reads levels at SE or control edges. At ss, -40 C the read bench's DL kick came out 9.4 mV small, dv0_min 3.6 mV small and the margin 4.4 mV small, because the step control takes about 20 ps steps through a dip 40 ps wide. The model bench's control edges came out 20 to 76 ps late and v_kick 9.2 mV small. Trapezoidal integration at reltol 1e-3 missed on all four (clock to data +6 ps, power +0.9%, kick -15 mV). The read bench's main run therefore takes trtol 0.5 (541 CPU-s with its two edge-code runs, which judge Q alone and keep the present setting; every figure within 1.4 mV and 1.1 ps, the kick 1.42 mV small), and the model bench's pattern run trtol 0.25 (edges within 4 ps, v_kick 0.56 mV small, droop within 0.02 mV). Every other run keeps the present setting. The other corners of the read and model benches were not paired.

5. Simulation cost
------------------

The table gives the CPU time of one run at one corner against the plan's budget per run. Each was read from the `time` of a `signoff sim` of that bench alone (schematic blocks, extracted tile where the bench holds it), with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
     - Budget per run
   * - whole
     - ``signoff sim signoff/rom.toml whole --corner tt``, 13 cycles after a 100 ns wait
     - 7.2 min
     - 6 min
   * - read
     - ``signoff sim signoff/rom.toml read --corner ss --at temp=105``, 10 cycles
     - 2.6 min, and 0.8 min more for each of the two edge-code runs at ss -40 C
     - 1.8 min
   * - power
     - ``signoff sim signoff/rom.toml power --corner tt``, 11 cycles
     - 5.9 min
     - 6 min
   * - vref
     - ``signoff sim signoff/dev_vref.toml vref --corner ss``, eight operating points and 940 ns with 16 SAs
     - 11 s
     - 12 s
   * - sense
     - ``benches/sense.sp`` at ss -40 C (not run in CI, since no row uses it)
     - 20 s
     - none in the plan
   * - tile
     - ``signoff run signoff/tile.toml``, tile bench per corner
     - 3 s
     - none in the plan
   * - model
     - model bench in the clean-clone CI run, block operating points, one AC point of the reduced macro, two reads of the reduced macro at its pins and one Icarus model run
     - 1.1 min
     - 1.6 min
   * - logic
     - ``signoff sim signoff/rom.toml logic --corner tt``, Verilator build and run, Icarus bench and reset test
     - 0.8 to 1.4 min
     - 2 min, with flow and layout
   * - flow
     - ``python3 -m benches.flow``, OpenROAD on two threads
     - 1.2 min
     - 2 min, with logic and layout
   * - trim_full
     - trim_full bench in the clean-clone CI run, edge sweep (8 reads) then full sweep (64 reads) on the reduced macro
     - 7.6 min (4.1 min alone on an idle machine)
     - 5 min
   * - trim
     - trim bench in the clean-clone CI run, one sample at ss, 16 to 19 cycles
     - 3.3 min median (2.7 to 3.9 min)
     - 30 s
   * - wires
     - ``signoff sim`` of the wires bench, AC of the extracted tile and of its devices alone
     - 4 s
     - none in the plan

The whole bench is 1.2 times its budget, the read bench 1.5 times and trim_full 1.9 times (566 CPU-s in the clean-clone run). Most of CI's load is the trim bench's 80 runs. The last clean-clone run of .ci/run (``HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`` on an otherwise idle machine) took 61.7 minutes on 8 cores and 402 CPU-minutes (user 23,948 s and system 173 s), builds, pytest, the sign-off of both configurations and the five planted faults included, of which the trim bench took 261. The run before the trim bench's repairs took 57.7 minutes and 372 CPU-minutes. That is over the 40 minutes and 200 core-minutes that CI aims at, and on a 2-core machine 402 CPU-minutes is over three hours against CI's 120 minutes, so CI does not fit two cores. It stays open in signoff/pending. The read bench runs twice at ss, -40 C, because load_cases names the plain corner and access_time names its temperature. The first clean-clone run with the trim bench in CI, at a 16 mV search resolution, took 47.5 minutes and 316.8 CPU-minutes (the trim bench 224 of them), over the 45 minutes that the cost allows when the 90 s goal is missed. The search resolution was then opened to 20 mV, and the run above, with it, was no faster, so the 45 minutes are missed too.

6. Model records
----------------

The records below were made with the model bench as it stood before its victims were read at the macro's pins (section 1, Model victim read cut short at ss), and they were not made again with the present bench. One droop matrix at fs from the present bench's parameters and edges (one Verilator run, with rom_gen's wire loads before their refit) gives a worst droop of 31.7 mV with the clamps on and 515.6 mV with them off, against the 32.6 and 502.9 mV of the earlier bench.

``make model-records`` runs the model bench at each corner (``signoff sim signoff/rom.toml model --corner C``, schematic blocks with the extracted tile) and uses its parameter file for two records in Verilator, outside CI. The first reads every address of the CRC-16 code and both test rows at every column select, at 3.6 and 4.4 ns CLK high, with the logic bench (tb/rom_ctrl_tb.sv). The second reads a 1-cell line for every victim count from 0 to 65 and aggressor count from 0 to 66, with the clamps on and held off, and writes build/records/CORNER/droop_matrix.csv, from which benches/plots.py draws the datasheet's droop figure. The table gives the last run, made at the nominal code 3 with the tile's shield loads in place.

.. list-table::
   :header-rows: 1

   * - Corner
     - CRC-16 reads, failed checks
     - Worst droop, clamps on
     - Worst droop, clamps off
   * - tt
     - 0 of 5,840
     - 26.6 mV
     - 461.4 mV
   * - ss
     - 0 of 5,840
     - 21.1 mV
     - 418.4 mV
   * - ff
     - 0 of 5,840
     - 33.6 mV
     - 502.5 mV
   * - sf
     - 0 of 5,840
     - 20.3 mV
     - 417.9 mV
   * - fs
     - 0 of 5,840
     - 32.6 mV
     - 502.9 mV

The worst clamped droop lies at an empty victim line beside two lines of 66 0-cells, except at ff, where it lies at 65 victim 0-cells. An earlier run made in Verilator before the model's time base was mended put SE on whole nanoseconds and was discarded.

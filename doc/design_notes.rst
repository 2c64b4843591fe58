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
   The trim bench runs one ngspice process per sample in pipe mode, so that the mismatch draw holds through the trim at 27 C at both supplies, the margins at the run's temperature and three trip searches. A read cycle of the 1,350-device slices costs about 9 s, and the first cut took 48 cycles, about 450 s a sample against 30 s. With reltol 1e-3 the 1 and 0 decisions of one SA overlapped by 12 mV and a CLK fall stopped with a time step too small, so the bench keeps reltol 1e-4. The trimmed-margin rows are run outside CI (section 4).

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
   Three stages from CLK into about 150 fF of SE load took 190 to 200 ps at ss. CLK enters from the pin, so its gate load is cheap, and SE is now NOR(CLK, RDENB) in one stage with 40 um PMOS devices: about 70 ps.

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

4. Trim records
---------------

The trimmed-margin rows run outside CI (``make trim-record``, or the same bench through ``signoff sim`` with ``--samples``), on schematic netlists at ss, 1.08 V. Each sample is trimmed at 27 C at 1.08 V and 1.32 V, and the code found there is held at the run's temperature.

The last record ran all 40 samples at -40 C (``signoff sim build/rom_trim.toml trim --corner ss --at temp=-40 --samples 40 -j 3``, the bench as it stood before the breakpoint repair below). The table gives its result. Every complete sample passed every code at both supplies at 27 C, so the chooser returned 3, the lower middle code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Complete samples
     - Least
     - Median
     - Largest
   * - margin_one_mv
     - 30 of 40
     - 254.5 (seed 12)
     - 278.1
     - 300.7
   * - margin_zero_mv
     - 30 of 40
     - 137.7 (seed 37)
     - 194.6
     - 271.2

Ten samples gave no figure in that run. Eight stopped with a time step too small at node clk (seeds 8, 14, 16, 28, 33, 34, 36 and 39), one stopped without a figure (seed 38), and in one the trip search of SA 3 did not reach 3 mV in 20 steps (seed 2). At 105 C, one sample (seed 1) was run earlier, with margins of 289.0 mV (one) and 208.7 mV (zero). They were run again after the repair below.

Breakpoints lost between batches
   The trim bench appends each batch of reads to one transient with alter and resume. Once the run has passed a PWL source's last corner, ngspice no longer reads that source's list, so the corners that a later alter adds are not breakpoints, and edges were stepped over with long steps. This was found while building the trim_full bench, which ends every source on a corner just past each batch, and it is the likely cause of the time step failures at node clk. The trim bench now does the same. After the repair, the stopped seeds were run again one by one (``python3 -m benches.trim`` with the header and netlist of the seed's run in the record). Their results are below, and the figures of the other 30 samples come from the bench before the repair.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - margin_one_mv
     - margin_zero_mv
     - ngspice CPU time
   * - 2
     - 3
     - 268.9
     - 188.3
     - 816 s
   * - 8
     - 3
     - 266.8
     - 199.7
     - 801 s
   * - 14
     - 3
     - 275.8
     - 219.3
     - 753 s
   * - 16
     - 3
     - 268.0
     - 189.2
     - 780 s
   * - 28
     - 3
     - 272.5
     - 163.2
     - 777 s
   * - 33
     - 3
     - 291.1
     - 150.7
     - 778 s
   * - 34
     - 3
     - 281.7
     - 195.2
     - 783 s
   * - 36
     - 3
     - 275.8
     - 216.5
     - 616 s
   * - 38
     - 3
     - 264.9
     - 194.4
     - 672 s
   * - 39
     - 3
     - 282.2
     - 244.8
     - 657 s

All ten ran to the end, the search of seed 2 included, so all 40 samples at -40 C now have figures: the least margins stay 254.5 mV (one, seed 12) and 137.7 mV (zero, seed 37). The 105 C end has one sample, and the rows stay open because none of these runs is in CI.

Three faults stopped earlier runs of the trim bench:

Trip search did not converge
   With ngspice's default charge tolerance, one word-line-off time gave held DL levels scattered by 5 mV either way, so the bisection of seed 1 never reached 3 mV. With chgtol 1e-15 the same reads repeat within 0.5 mV. The search also places each word-line-off time by a line through the held levels already measured, because DL keeps falling 55 to 80 mV after the word line turns off.

Time step too small on the TRIM pins
   Seeds 2, 3 and 4 stopped with a time step too small at node trim0. The static TRIM pins were driven through 50 ohm into nothing but gate charge. They are now driven directly from their DC sources, which a paired run showed to pass where the 50 ohm drive failed.

Time step too small on CLK
   Seed 3 then stopped at node clk, which had no wire load. CLK and RDENB now carry the 10 fF control-wire load of the other control nets, and a test checks that every bench-driven net has one.

The tighter charge tolerance costs about 2.5 times more per read, so a run now takes 10.6 to 12.4 CPU-minutes in 32 to 35 reads, against 7.5 minutes in about 46 reads before. Attempts to cut the cost: shorter search reads (6.2 ns instead of 8 ns), a first guess at VREF with a 96 mV first step, and a start from the previous search's correction. The 80 runs of the rows would take about 900 core-minutes, against 120 for the whole of CI.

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
     - ``signoff sim signoff/rom.toml model --corner ss``, block operating points, one AC point, two reads of the load-case array and one Icarus model run
     - 0.3 min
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
     - ``signoff sim signoff/rom.toml trim_full --corner tt``, level-based trim then 64 reads over 2,005 ns
     - 7.3 to 7.6 min
     - 5 min
   * - trim
     - ``signoff sim`` of the trim bench, one sample at ss -40 C, 32 to 35 reads (outside CI)
     - 10.6 to 13.6 min
     - 30 s

The whole bench is 1.2 times its budget, the read bench 1.5 times and trim_full 1.5 times. The read bench's time above was taken before its largest step was cut from 0.5 to 0.4 ns, and was not measured again alone. A clean-clone run of .ci/run (``HOME=$(mktemp -d) CI=true bash .ci/run`` on an otherwise idle machine) took 17.8 minutes on 8 cores and 92.5 CPU-minutes in all, builds, pytest, the sign-off of both configurations and the five planted faults included, inside the 120 core-minutes that CI allows. The read bench runs twice at ss, -40 C, because load_cases names the plain corner and access_time names its temperature.

6. Model records
----------------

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

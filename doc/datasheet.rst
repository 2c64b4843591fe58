.. ============================================================================
.. datasheet.rst  rom256x16 datasheet
.. ============================================================================

rom256x16 datasheet
===================

rom256x16 is a 4 Kb via-programmable NOR ROM hard macro for IHP SG13G2 at 1.2 V. It holds 256 words of 16 bits, reads one word per cycle at 125 MHz and gives valid data within 5 ns of the rising clock edge for every code pattern. The code is set by one via layer (Via2), so a new table costs one mask.

1. Function
-----------

A read starts on the rising edge of CLK. The address, CEN and TEST are captured by flip-flops, the precharge is released, the clamps of the unselected parity are turned on and one word line rises. A 0-cell discharges its bit line, a 1-cell leaves it at VDD. Sense enable fires on the falling edge of CLK, and 16 StrongARM sense amplifiers compare the selected lines, through a 4:1 column mux, with VREF. Q holds the result until the next sense enable.

The macro uses dynamic bit-line shielding. Column c = 4b + k carries bit b at column select k, so every selected line has the parity of A[0], and both of its neighbours have the other parity. During sensing the precharge/clamp pair of every line of the other parity holds that line at VDD. A discharging 0-cell line therefore reaches a selected 1-cell line only through a clamped shield.

The figure below shows the blocks.

.. code-block:: text

    A[7:0] CEN TEST        CLK                      TRIM[2:0]
         |                  |                           |
    +----v------------------v---+                 +-----v-----+
    | rom_ctrl (SystemVerilog,  |---RDENB--+      | rom_vref  |
    | kit cells, rom_delay taps)|          |      +-----+-----+
    +--+--------+--------+------+    +-----v----+       | VREF
       | WLB    | PRE_B  | Y/YB      | rom_sedrv|--SE-+  |
    +--v-----+  | CLMP_B |           +----------+     |  |
    |rom_wldrv| |        |                            |  |
    +--+-----+  |        |                            |  |
       | WL  +--v--------v--+   +------------+  DL  +-v--v------+
       +---->| 66 x 64 cells|-->| rom_colmux4|----->| rom_sense |--> Q[15:0]
             | rom_pchclamp |BL | (x16)      |      | (x16)     |
             +--------------+   +------------+      +-----------+

The array holds 64 rows of code and two test rows. Test row T0 holds 1-cells on the k = 0 columns and T1 on the k = 1 columns, with 0-cells elsewhere, so reading T0 at k = 0 or T1 at k = 1 reads 16 1-cells in the worst pattern under shielding, and their other column selects read 0-cells.

2. Ports
--------

The macro has one supply and a synchronous read port.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Port
     - Dir
     - Description
   * - CLK
     - in
     - Rising edge starts a read, falling edge fires sense enable
   * - CEN
     - in
     - Chip enable, active low, captured at the rising edge; Q holds while CEN is high
   * - A[7:0]
     - in
     - Word address: A[7:2] row, A[1:0] column select
   * - TEST
     - in
     - Reads test row A[2] (T0 or T1) in place of the array rows
   * - TRIM[2:0]
     - in
     - Static VREF trim code; VREF = VDD (25 + code) / 40
   * - Q[15:0]
     - out
     - Read data, specified into 20 fF; unknown until the first read after power-up
   * - VDD, VSS
     - power
     - 1.08 to 1.32 V

3. Timing
---------

The timing parameters below hold over the operating conditions of section 4. Clock to data is specified at the longest CLK high time and the sensing margin at the shortest, because SE follows the falling edge.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Max
     - Unit
     - Worst figure
   * - CLK period
     - 8.0
     -
     - ns
     -
   * - CLK high time
     - 3.6
     - 4.4
     - ns
     -
   * - A, CEN, TEST setup to CLK rise
     - 0.5
     -
     - ns
     - flow slack 0.053 ns
   * - A, CEN, TEST hold after CLK rise
     - 0.3
     -
     - ns
     - flow slack 0.069 ns
   * - CLK rise to Q valid (clock to data)
     -
     - 5.0
     - ns
     - 4.87 ns (ss, 105 C)
   * - Wake-up after power-up or a TRIM change
     -
     - 100
     - ns
     - 65 ns (ff)

A, CEN and TEST may change at any time after the hold time without disturbing the read in progress. The setup and hold slacks are those of the routed rom_ctrl at the kit's slow and fast Liberty corners with a 5% derate (flow bench). They are thin, and the transistor benches simulate the control without its clock tree. After power-up, a supply change or a TRIM change, reads are valid once the wake-up time has passed.

The figure below gives clock to data against supply at the slow corner (read bench, schematic blocks with the extracted tile, ``signoff sim signoff/rom.toml read --corner ss --at vdd=1.0,1.08,1.2,1.32 --at temp=-40,105``). At 1.0 V, below the operating range, clock to data is not specified.

.. image:: access_vs_vdd.png

4. Operating conditions
-----------------------

The macro is specified over the conditions below. Every row of section 5 that CI runs is met at each of the five corners below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Q load
     -
     - 20
     -
     - fF

The corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C, with its 105 C end where a row names it, passives at wcs), ff (1.32 V, 105 C, passives at bcs), sf (1.08 V, 105 C) and fs (1.32 V, -40 C).

5. Results
----------

The table below gives the worst figure of every row of the specification and of the project's own rows at each corner, from ``make check`` in a clean clone (``signoff run signoff/rom.toml``). Where a row names both temperature ends or a second supply, its column holds the worse. The read and model benches simulate the drawn tile extracted and every other block from its schematic (xschem leaves, the yosys netlist of rom_ctrl, the array from rom_gen). The whole, power, vref, sense and trim_full benches simulate schematics. The logic bench simulates the RTL with the real-number model, and the flow bench routes the synthesised netlist of rom_ctrl at the kit's slow and fast Liberty corners. The table is made by ``python3 -m benches.results_table spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Bench
   * - function_typical
     - <= 0 bits
     - 0
     -
     -
     -
     -
     - whole
   * - function
     - <= 0 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole
   * - access_time
     - <= 5 ns
     -
     - 4.874
     -
     -
     -
     - read
   * - load_cases
     - <= 0 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - read
   * - load_cases_slow_hot
     - <= 0 bits
     -
     - 0
     -
     -
     -
     - read
   * - sense_margin
     - >= 200 mV
     -
     - 457
     -
     -
     -
     - read
   * - low_supply_read (stretch)
     - <= 0 bits
     -
     - 0
     -
     -
     -
     - read
   * - trim_step_min
     - >= 25 mV
     - 30
     - 27
     - 33
     - 27
     - 33
     - vref
   * - trim_step_max
     - <= 35 mV
     - 30
     - 27
     - 33
     - 27
     - 33
     - vref
   * - supply_power
     - <= 4 mW
     - 2.601
     -
     -
     -
     -
     - power
   * - model_droop
     - <= 15 mV
     - 4.104
     - 4.174
     - 4.015
     - 3.759
     - 4.969
     - model
   * - logic_verilator
     - <= 0 checks
     - 0
     -
     -
     -
     -
     - logic
   * - logic_icarus
     - <= 0 checks
     - 0
     -
     -
     -
     -
     - logic
   * - logic_reset
     - <= 0 bits
     - 0
     -
     -
     -
     -
     - logic
   * - flow_route
     - <= 0 violations
     - 0
     -
     -
     -
     -
     - flow
   * - flow_setup
     - >= 0 ns
     - 0.0533
     -
     -
     -
     -
     - flow
   * - flow_hold
     - >= 0 ns
     - 0.0685
     -
     -
     -
     -
     - flow
   * - vref_wakeup
     - <= 100 ns
     - 44.1
     - 3.909
     - 64.7
     - 50.6
     - 46.5
     - vref
   * - clamp_hold
     - <= 60 mV
     - 40
     - 29.4
     - 43
     - 26.8
     - 52.2
     - model
   * - trim_full_code
     - <= 0 codes
     - 0
     -
     -
     -
     -
     - trim_full
   * - nominal_code
     - <= 0 codes
     - 0
     -
     -
     -
     -
     - trim_full
   * - sense_reads
     - <= 0 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - sense

Count rows (errors, failures, violations, unknowns, codes) are expected minus passed checks, so 0 means every check passed. The whole bench reads the CRC-16 code after a supply ramp and the wake-up time, 400 checks a corner. The read bench makes 304 checks a corner on the load cases, and low_supply_read (stretch) is met at 1.0 V with 0 errors (clock to data 5.01 ns there, which is outside the specified range).

The table below gives the read bench's levels at SE at each corner: the smallest 0-read swing and the largest 1-read swing at DL, their difference (the sensing margin) and the deepest dip of DL during the 150 ps after SE on a 1-read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock to data (ns)
     - dV0 min (mV)
     - dV1 max (mV)
     - Margin (mV)
     - DL dip after SE (mV)
   * - tt
     - 4.70
     - 1112
     - 32.2
     - 1080
     - 43.0
   * - ss, -40 C
     - 4.87
     - 486
     - 22.6
     - 463
     - 49.3
   * - ss, 105 C
     - 4.87
     - 482
     - 25.1
     - 457
     - 37.4
   * - ff
     - 4.63
     - 1296
     - 51.0
     - 1245
     - 40.4
   * - sf
     - 4.78
     - 678
     - 23.9
     - 654
     - 32.8
   * - fs
     - 4.64
     - 1318
     - 35.8
     - 1282
     - 61.5

At ss, -40 C, a 0 after a 1 also reads correctly at codes 0 and 7, with clock to data 4.92 and 4.85 ns.

The trimmed-margin rows (trimmed_margin_one and trimmed_margin_zero, 40 fixed-seed samples of sense-amplifier and bit-cell mismatch at ss, 1.08 V, both temperature ends) are not run in CI, because one sample of the trim bench costs 11 to 14 CPU-minutes. They stay open in signoff/pending. The record made outside CI is given in section 7.

6. Bit-line shielding
---------------------

The figure below gives the droop of a 1-cell line with 63 0-cells at SE, against the 0-cell count of its two neighbours, with the clamps on and held off (model, parameters from the model bench at each corner, ``make model-records``). The next-but-one lines hold 66 0-cells and discharge in every point.

.. image:: droop_vs_aggressors.png

The table below gives the worst droop over the whole matrix of victim counts (0 to 65, the 1-cell aside) and aggressor counts (0 to 66) at each corner, and the agreement of the model with the transistors on load case 63 (row model_droop, model bench, schematic blocks with the extracted tile). The same records read every word of the CRC-16 code and both test rows with the model at both CLK high times, with no failed check at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamps on (mV)
     - Clamps off (mV)
     - Model against transistors (mV)
   * - tt
     - 26.6
     - 461.4
     - 4.10
   * - ss
     - 21.1
     - 418.4
     - 4.17
   * - ff
     - 33.6
     - 502.5
     - 4.01
   * - sf
     - 20.3
     - 417.9
     - 3.76
   * - fs
     - 32.6
     - 502.9
     - 4.97

With the clamps off, the neighbours discharge with their 0-cells and the victim falls by 418 to 503 mV, more than a third of the supply. With the clamps on it falls by 34 mV at most, because the clamped neighbours move only by their own droop against an ON 0-cell (clamp_hold, 52 mV at fs).

The figure below gives DL of every sense amplifier at SE for the margin reads of the read bench at ss, 1.08 V, with VREF at code 4 as a bar (read bench, schematic blocks with the extracted tile). Circles are 1-reads and crosses 0-reads.

.. image:: dl_at_se.png

7. Trim
-------

VREF is a fraction of VDD set by TRIM, in steps of VDD / 40 (27 mV at 1.08 V and 33 mV at 1.32 V). The code of a die is found once, at the production test temperature, by the procedure below (rom/procedure.py).

1. At vdd_min (1.08 V) and then at vdd_max (1.32 V), each of codes 0 to 7 is set, and the wake-up time is waited after every code or supply change.
2. At each code, T0 is read at k = 0 and T1 at k = 1 (16 1-cells each, expected 0xFFFF), and each test row is read at a 0-cell column select (expected 0x0000). A code passes when every read returns its expected word.
3. The passing codes at each supply form a window. A window with a gap, or no passing code, fails the die.
4. The two windows are intersected. An empty overlap fails the die. The code is the centre of the overlap, the lower of the two middle codes for an even count.

The trim_full bench runs this procedure read by read on the sixteen bit slices at tt (``signoff sim signoff/rom.toml trim_full --corner tt``, schematic): 64 reads over 2,005 ns, with the supply stepped between the two ends on a 20 ns ramp and each wait simulated. Every code passes at both supplies, so the procedure returns code 3, which is the code of the level-based trim of the same die (row trim_full_code) and the code at which the read, whole, power and model benches run (row nominal_code). The figure below shows the two windows.

.. image:: trim_window.png

The remaining margin at the trimmed code, including each sense amplifier's offset and kick, is measured by the trim bench on the sixteen bit slices with fixed-seed mismatch of the sense amplifiers and bit cells: each sample is trimmed at 27 C at both supply ends, and its code is held at ss, 1.08 V, -40 C, where the trip level of every SA is found with the word line turned off before SE. In the record of 40 samples at -40 C (outside CI, schematic, design notes section 4), every sample was trimmed to code 3, and the least margins were 254.5 mV for a 1-cell and 137.7 mV for a 0-cell, against 40 mV. Ten of the samples stopped in a first run and were run again after a repair of the bench's breakpoints. The 105 C end has one sample (289.0 and 208.7 mV), so the rows stay open.

8. Supply power
---------------

Supply power is 2.60 mW at 125 MHz with the all-0 code at tt, 1.2 V, 27 C (power bench, schematic, ``signoff run signoff/rom.toml``), or 20.8 uW/MHz, against the limit of 4.0 mW. The all-0 code is the worst case, because every read then discharges every selected line and the clamps hold every line of the other parity against an ON 0-cell. The VREF string draws its current at every code, and the macro has no standby mode, so CEN high stops the bit-line and clamp current but not the string's.

9. Area
-------

The drawn unit is rom_tile16x8: 16 rows by 8 columns with their eight precharge/clamp pairs and two column muxes, 6.12 um by 31.18 um (190.8 um2), with a 0.51 um by 0.895 um cell. The full macro is not drawn yet. The VREF decoupling of rom_vref takes about 6,360 um2 of MIM.

The table below gives the read margin of the same tile, from a 1-cell line to a 0-cell line of the same parity 3 ns after the word line rises, with the clamps working and with them held off (tile bench, extracted, ``signoff run signoff/tile.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, clamps on (mV)
     - Margin, clamps off (mV)
     - Victim droop, clamps on (mV)
     - Victim droop, clamps off (mV)
   * - tt
     - 1185
     - 638
     - 46.4
     - 614
   * - ss
     - 1069
     - 581
     - 38.8
     - 548
   * - ff
     - 1300
     - 689
     - 54.3
     - 685
   * - sf
     - 1071
     - 585
     - 37.2
     - 542
   * - fs
     - 1299
     - 691
     - 55.4
     - 687

The layout of the tile is shown below.

.. image:: rom_tile16x8.png

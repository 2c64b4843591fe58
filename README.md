# rom256x16

rom256x16 is a 4 Kb via-programmable NOR ROM hard macro for IHP SG13G2 at 1.2 V, holding 256 words of 16 bits for lookup tables and boot code. It reads one word per 125 MHz cycle, with clock to data specified within 5 ns for every code pattern. During sensing, the bit lines of the other parity than the selected column are clamped at VDD (dynamic bit-line shielding), so a discharging neighbour cannot couple a selected 1-cell line below VREF. VREF comes from an rppd string with a three-bit trim.

## 1. Block diagram

```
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
```

## 2. Ports

The macro has one supply and a synchronous read port.

| Port      | Dir | Description |
|-----------|-----|-------------|
| CLK       | in  | Rising edge starts a read, falling edge fires sense enable. High time 3.6 to 4.4 ns at 125 MHz |
| CEN       | in  | Chip enable, active low, captured at the rising edge. Q holds while CEN is high |
| A[7:0]    | in  | Word address: A[7:2] row, A[1:0] column select |
| TEST      | in  | Selects test row A[2] (T0 or T1) in place of the array rows |
| TRIM[2:0] | in  | Static VREF trim code, VREF = VDD (25 + code) / 40 |
| Q[15:0]   | out | Read data into 20 fF, held from one sense enable to the next |
| VDD, VSS  | pwr | 1.08 to 1.32 V |

A, CEN and TEST are captured by rising-edge flip-flops with 0.5 ns setup and 0.3 ns hold, so they may change at any time after the hold time. Because sense enable follows the falling edge, clock to data is specified at the longest CLK high time (4.4 ns) and the sensing margin at the shortest (3.6 ns). After power-up or a TRIM change, reads are valid after the wake-up time of 100 ns.

## 3. Results

The table lists each row with its worst figure from `make check` in a clean clone (`signoff run signoff/rom.toml`, every corner of the limits file). Every macro bench simulates the drawn rom_sense extracted, and the read, model and wires benches the drawn tile rom_tile16x8. The other blocks come from their schematics (xschem leaves, the yosys netlist of rom_ctrl, the rom_gen array), which signoff's own column calls schematic. The trim and trim_full benches read a reduced macro at its pins (rom_ctrl cut to the cone of the rows read). The whole bench reads a test-row setting read and three array words (rows 63, 21 and 42 at selects 3, 1 and 2), each after an all-1 and an all-0 test-row read, so it reads 3 of the 64 array word lines on transistors. Every address is decoded at gate level by the logic bench, and `make read-record` reads every word on transistors outside CI. The datasheet, doc/datasheet.rst, gives every corner. The table is from the clean-clone run of .ci/run with every die trimmed to code 4, each die's trim shared by its two temperature runs, and the parallel fingers of each extraction simulated as one device (datasheet, section 5), in which rom.toml ended SIGNOFF OPEN with wire_loads the one row missed, its five planted faults each caught, sense.toml ended SIGNOFF OPEN with sense_offset the one row missed (both in signoff/pending), and tile.toml ended SIGNOFF PASS. The last such run (commit 6c4469a, in a clone beside ../shared, so that the lock check ran and passed) took 66.0 minutes and 395 CPU-minutes on 8 cores (user 23,489 s + system 192 s), with the same figures as the run before it, against the 40 minutes and 200 CPU-minutes that CI is to keep (ci_load in signoff/pending).

| Row | Limit | Worst figure | Where | Netlist |
|-----|-------|--------------|-------|---------|
| function_typical | 0 bits | 0 bits of 400 checks | tt | schematic |
| function | 0 bits | 0 bits | every corner | schematic, extracted SA |
| access_time | 5.0 ns or less | 4.84 ns | ss, -40 C (4.83 ns at 105 C) | schematic, extracted tile and SA |
| load_cases | 0 bits | 0 bits of 304 checks | every corner | schematic, extracted tile |
| load_cases_slow_hot | 0 bits | 0 bits | ss, 105 C | schematic, extracted tile |
| sense_margin | 200 mV or more | 421 mV | ss, -40 C (422 mV at 105 C) | schematic, extracted tile and SA |
| low_supply_read (stretch) | 0 bits | 0 bits | ss, 1.0 V, -40 C | schematic, extracted tile |
| trim_step_min | 25 mV or more | 27.0 mV | sf | schematic |
| trim_step_max | 35 mV or less | 33.0 mV | fs | schematic |
| supply_power | 4.0 mW or less | 2.75 mW | tt | schematic, extracted SA |
| model_droop | 15 mV or less | 8.35 mV | ss | model against schematic, extracted tile and SA |
| logic_verilator, logic_icarus | 0 checks | 0 failures (5,840 and 1,616 checks) | RTL with the model | RTL |
| logic_reset | 0 bits | 0 unknown bits of 94 | Icarus | RTL |
| flow_route | 0 violations | 0 | slow and fast | routed rom_ctrl |
| flow_setup, flow_hold | 0 ns or more | 0.053 ns, 0.069 ns | fast, slow | routed rom_ctrl |
| clamp_hold (project row) | 60 mV or less | 52.2 mV | fs | schematic |
| trim_full_code, nominal_code (project rows) | 0 codes | 0 (code 4, edge and full sweeps) | tt | schematic, extracted SA |
| vref_wakeup (project row) | 100 ns or less | 91.8 ns | sf | schematic, extracted SA |
| sense_reads (project row) | 0 bits | 0 bits | every corner | schematic |
| trimmed_margin_one | 40 mV or more | 212.9 mV (seed 19, 105 C) | ss, 40 seeds at -40 C and 105 C | schematic, extracted SA |
| trimmed_margin_zero | 40 mV or more | 52.9 mV (seed 16, -40 C) | ss, 40 seeds at -40 C and 105 C | schematic, extracted SA |
| trim_read_errors (project row) | 0 bits | 0 bits | ss, 40 seeds at -40 C and 105 C | schematic, extracted SA |
| victim_reads (project row) | 0 bits | 0 bits of 48 checks | every corner | schematic, extracted tile |
| wire_loads (project row) | 5% or less | 4.06% at tt, 5.32% at ff (open, signoff/pending) | every corner | extracted tile |

The drawn tile has its own configuration, signoff/tile.toml, which ends in SIGNOFF PASS: DRC clean, LVS matched (162 devices), and a victim 1-cell line droops 37 to 55 mV in 3 ns beside discharging neighbours with the clamps on, against 542 to 687 mV with the clamps held off (tile bench, extracted, every corner). The read margin of the tile alone, from the victim 1-cell line to a 0-cell line of the same parity after 3 ns, is 1069 mV or more with the clamps and 581 mV at worst (ss) without them. The tile is 6.12 um by 31.18 um (190.8 um2) with a 0.51 um by 0.895 um cell.

The drawn sense amplifier has its own configuration, signoff/sense.toml, which ends in SIGNOFF OPEN in the same run: DRC clean, LVS matched, SE to Q at most 494 ps at ss with 20 mV of input (665 ps allowed), and an input-referred offset with a standard deviation of 11.57 mV over 40 seeds at tt, against 10 mV allowed and 9.54 mV for its schematic in the same runs. That row is missed and listed in signoff/pending; two further draws of 40 seeds give 8.88 and 9.68 mV (datasheet, section 10). It is 2.04 um by 68.44 um (164.3 um2), one column of four bit-line pitches, with substrate ties close enough that every part of N+ Activ lies within the 20 um of LU.b. Every macro bench simulates its extraction, and with it clock to data at ss, -40 C is 4.842 ns on the access reads and 4.917 ns on the slowest trim code.

## 4. Use

The project needs the `signoff` command, which judges the macro against its locked limits. Its last line is the verdict, and only SIGNOFF PASS means signed off. Rows not yet met are listed in signoff/pending with their reasons.

Main job (installs the Python packages, builds the netlists, synthesises the read control, draws the tile and runs `signoff run` on every configuration in signoff/):

    make signoff

Tests (the same, with pytest on rom_gen and the bench measurement code first):

    make check

The code of the macro is a file of 256 hex words, one a line, with # comments; `python3 -m rom.gen CODE OUTDIR` writes the array netlist and the Via2 placement. The SystemVerilog model of the macro is model/rom256x16.sv (rom_ctrl with the real-number model model/rom_model.sv), and the production trim procedure is rom/procedure.py.

Records outside CI:

    make model-records     # model bench at every corner, then CRC-16 reads and the droop matrix with the model
    make wire-fit          # rom_gen's bit-line loads fitted from the tile extracted at 16 and 32 rows
    make read-record       # every array address and both test rows read on the whole transistor macro at tt

The logic bench needs Verilator and Icarus Verilog, and the flow bench OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow); .ci/run checks that they are installed.

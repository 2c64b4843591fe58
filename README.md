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

The table lists each row of the specification with its figure and the run that made it. Every netlist is the schematic (xschem leaves, the yosys netlist of rom_ctrl, the rom_gen array and tile); nothing is drawn or extracted yet, although access_time and sense_margin are specified on the extracted tile.

| Row | Limit | Figure | Run |
|-----|-------|--------|-----|
| function_typical | 0 bits | 0 bits of 400 checks | `signoff sim signoff/rom.toml whole --corner tt`, schematic |
| function | 0 bits | 0 bits at ss | `signoff sim signoff/rom.toml whole --corner ss`, schematic |
| access_time | 5.0 ns or less | 4.87 ns at ss -40 C and at ss 105 C | `signoff sim signoff/rom.toml read --corner ss --at temp=-40` (and `temp=105`), schematic |
| load_cases | 0 bits | 0 bits at ss -40 C and 105 C | as above |
| load_cases_slow_hot | 0 bits | 0 bits at ss 105 C | as above |
| sense_margin | 200 mV or more | 1013 mV at ss 105 C, 1047 mV at ss -40 C | as above |
| low_supply_read (stretch) | 0 bits | 0 bits at ss 1.0 V, 105 C | as above |
| trim_step_min | 25 mV or more | 27.0 mV at ss | `signoff sim signoff/dev_vref.toml vref --corner ss`, schematic |
| trim_step_max | 35 mV or less | 33.0 mV at ff and fs | as above at ff and fs |
| supply_power | 4.0 mW or less | 2.33 mW at tt | `signoff sim signoff/rom.toml power --corner tt`, schematic |
| every other row | | listed with its reason | signoff/pending |

## 4. Use

The project needs the `signoff` command, which judges the macro against its locked limits. Its last line is the verdict, and only SIGNOFF PASS means signed off. Rows not yet met are listed in signoff/pending with their reasons.

Main job (installs the Python packages, builds the netlists, synthesises the read control, draws the tile and runs `signoff run` on every configuration in signoff/):

    make signoff

Tests (the same, with pytest on rom_gen and the bench measurement code first):

    make check

The code of the macro is a `$readmemh`-style file of 256 hex words; `python3 -m rom.gen CODE OUTDIR` writes the array netlist and the Via2 placement. `make trim-record` runs the trim bench outside CI (SAMPLES fixed seeds at ss, both temperature ends).

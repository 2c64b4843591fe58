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

## 2. Results

The table lists each row of the specification with its present figure and the run that made it. Every netlist is the schematic (xschem leaves, the yosys netlist of rom_ctrl, the rom_gen array); nothing is drawn or extracted yet.

| Row | Limit | Figure | Run |
|-----|-------|--------|-----|
| function_typical | 0 bits | 0 bits | `signoff sim signoff/rom.toml whole --corner tt`, schematic |
| function | 0 bits | 0 bits at tt, ff, sf, fs; ss did not finish within 60 min | `signoff run signoff/rom.toml`, schematic |
| trim_step_min | 25 mV or more | 27.00 mV (sf, worst of 5 corners) | `signoff run signoff/rom.toml`, schematic |
| trim_step_max | 35 mV or less | 33.00 mV (ff, worst of 5 corners) | as above |
| every other row | | not yet measured | listed in signoff/pending |

## 3. Use

The project needs the `signoff` command, which judges the macro against its locked limits. Its last line is the verdict, and only SIGNOFF PASS means signed off. Rows not yet met are listed in signoff/pending with their reasons.

Main job (builds the netlists, synthesises the read control and runs the sign-off):

    make signoff

Tests (builds, then runs pytest on rom_gen and the bench measurement code):

    make test

The code of the macro is a `$readmemh`-style file of 256 hex words; `python3 -m rom.gen CODE OUTDIR` writes the array netlist and the Via2 placement.

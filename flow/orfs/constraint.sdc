# =============================================================================
# constraint.sdc  Timing constraints of rom_ctrl
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period      8.0
set high_spread 0.4

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]

# CLK high time may be 3.6 to 4.4 ns, so either half period can be 0.4 ns short.
set_clock_uncertainty -setup $high_spread -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup $high_spread -fall_from [get_clocks clk] -rise_to [get_clocks clk]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

set inputs [get_ports {A[*] CEN TEST}]

set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_driving_cell -lib_cell sg13g2_buf_8 [get_ports CLK]

# rom_sedrv's NOR gate (44 um of gate) hangs on the same CLK wire, outside
# this block.
set_load -pin_load 0.068 [get_ports CLK]

# setup 0.5 ns and hold 0.3 ns at the pins
set_input_delay -clock clk -max [expr {$period - 0.5}] $inputs
set_input_delay -clock clk -min 0.3                    $inputs

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

# array loads: 1.54 fF per um of gate, and 10 fF of wire on lines that cross
# the macro or 3 fF on local ones
set_load 0.008 [get_ports {WLB[*]}]
set_load 0.135 [get_ports PRE_B]
set_load 0.168 [get_ports {CLMP_B_E CLMP_B_O}]
set_load 0.025 [get_ports {Y[*]}]
set_load 0.030 [get_ports {YB[*]}]
set_load 0.005 [get_ports RDENB]

# Every output edge must settle within the half period that launches it, less
# the delay of the stage that it drives (rom_wldrv and the word line).
foreach {ports budget} {
  {WLB[*]}                             0.15
  {PRE_B CLMP_B_E CLMP_B_O Y[*] YB[*]} 0.0
} {
  set_output_delay -clock clk -max $budget             [get_ports $ports]
  set_output_delay -clock clk -max $budget -clock_fall [get_ports $ports] -add_delay
  set_output_delay -clock clk -min 0                   [get_ports $ports] -add_delay
  set_output_delay -clock clk -min 0       -clock_fall [get_ports $ports] -add_delay
}

# -----------------------------------------------------------------------------
# Selects ahead of their enables
# -----------------------------------------------------------------------------
# Each flop output must settle before the delayed clock opens the gate that it
# selects, on the same edge, so that no word line or column select glitches.
# The hold side needs no check, because the enables close more than 2 ns ahead
# of the next rise. A renamed netlist would drop these checks without notice,
# so each pattern must match its count of gates.

foreach {gates count selects enable} {
  g_row*.u_wlb.u_cell        64  {A B}  C
  g_test_row*.u_wlb.*u_cell   2  A      B
  g_col*.u_cell               8  A      B
  u_rdenb.*u_cell             1  A      B
} {
  set cells [get_cells $gates]
  if {[llength $cells] != $count} {
    error "$gates matches [llength $cells] gates, not $count"
  }
  foreach gate $cells {
    set name [get_full_name $gate]
    foreach select $selects {
      set_data_check -rise_from [get_pins $name/$enable] -to [get_pins $name/$select] -setup 0
    }
  }
}

# Precharge and clamp selects may change under an open enable, because the
# bit lines are still precharged, but must settle before the word lines open.
foreach gate {u_pre_en u_clamp_e u_clamp_o} {
  set_data_check -rise_from [get_pins u_delay.u_row/X] -to [get_pins $gate.u_cell/B1] -setup 0
}

# -----------------------------------------------------------------------------
# Sense enable
# -----------------------------------------------------------------------------
# RDENB gates the CLK fall in rom_sedrv, a transistor block outside this
# netlist, so it is timed against that edge alone and must fall 0.2 ns ahead
# of it for rom_sedrv's two inverters.

set_output_delay -clock clk -clock_fall -max 0.2 [get_ports RDENB]
set_output_delay -clock clk -clock_fall -min 0   [get_ports RDENB]

# Exception: the sense-enable path runs from the CLK pin through rom_sedrv to
# SE and is not part of this block. Its pulse lasts from the CLK fall until
# RDENB rises, and the width that the sense amplifiers need is judged by the
# transistor benches, so the hold side of RDENB is not timed here.
set_false_path -hold -to [get_ports RDENB]

# =============================================================================
# preserve.tcl  Keep the delay line and enable gates
# =============================================================================
# The transistor benches judge the tap delays and the enable gates as yosys
# wrote them, so no repair step may resize, swap or remove these cells.
# global_connect skips dont-touch cells (ODB-0383) and would leave their
# supply pins open, so they are tied to VDD and VSS first.

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells {u_delay.* *.u_cell}]

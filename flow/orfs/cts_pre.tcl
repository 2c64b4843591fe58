# =============================================================================
# cts_pre.tcl  Take the delay line off CLK during tree building
# =============================================================================
# TritonCTS walks from CLK through every gate behind it and crashed on the
# first tap net (signal 11 in separateMacroRegSinks). The delay line's input is
# taken off CLK while the tree is built, so the tree feeds the flops alone, and
# cts_post.tcl puts it back on the port net, where the transistor benches have
# it. ODB refuses to disconnect a dont-touch cell, so the flag is lifted for
# the move.

set ::block         [ord::get_db_block]
set ::clk_port_net  [[$::block findBTerm CLK] getNet]
set ::delay_input   [$::block findITerm u_delay.u_pre/A]

[$::delay_input getInst] setDoNotTouch 0
$::delay_input disconnect

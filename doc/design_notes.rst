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
   For a passive string, the tap resistance times the string current is fixed by VDD and the tap ratio. With 80 uA of current and 3 mV of kickback (about 9 pF), the time constant is about 50 ns at ss, so wake-up was 266 ns against a 200 ns budget. With all of the decoupling to VSS, power-up settling took 6.5 time constants, so the capacitor is split between VDD and VSS in the ratio of code 4.

VREF bench vectors
   Vectors made by let vanish when the next op makes a new plot, so the tap voltages are carried in shell variables. Two values in parentheses make one complex number in ngspice, not a vector.

Floating supply on long instance lines
   A hand-written full-core deck showed the core's VDD port as a floating node named {vdd}, with bit lines at 0.51 V. The trim slices met the same fault: on an instance line of 100 nodes or more, ngspice replaces a node named VDD by {vdd}, because the header defines the parameter vdd. Lines of up to 96 nodes were correct. The trim bench names its top-level supply node SUPPLY. The rom_ctrl instance in rom_macro has 91 nodes, so a wider control port must rename the supply first.

Kickback onto DL
   The StrongARM input device (2/0.5 um) took its channel charge from DL when the tail fell, and DL has about 8 fF of its own behind a 0.8 um mux PMOS, so DL dipped 165 mV on every 1-read at ss -40 C. The input pair is now 2/0.4 um, and a dummy of 2.5/0.4 um on each input (MD1 on DL, MD2 on VREF), with source and drain on a delayed copy of SE, returns the charge. The dip in the read bench is 66 mV at ss -40 C and 80 mV at ss 105 C. Three attempts are recorded below, and the goal of 30 mV is still missed.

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

Reads at 1.0 V judged at 5.0 ns
   At 1.0 V, ss, -40 C, clock to data is 5.01 ns, so the stretch row counted 32 bits that were correct but late. The specification asks for correct reads at 1.0 V and gives no access time there, so the read bench judges Q at rise + 7.8 ns below the supply range and says so in its output.

2. Attempts on the kickback
---------------------------

The table lists the recorded attempts on the DL kick at ss, 1.08 V, -40 C (sense bench unless noted, schematic).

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

3. Simulation cost
------------------

The table gives the CPU time of one run at one corner (schematic) against the plan's budget per run. Each was read from the `time` of a `signoff sim` of that bench alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
     - Budget per run
   * - whole
     - ``signoff sim signoff/rom.toml whole --corner ss``, 13 cycles after a 300 ns wait
     - 8.0 min
     - 6 min
   * - read
     - ``signoff sim signoff/rom.toml read --corner ss --at temp=105``, 10 cycles
     - 2.5 min
     - 1.8 min
   * - power
     - ``signoff sim signoff/rom.toml power --corner tt``, 11 cycles
     - 6.6 min
     - 6 min

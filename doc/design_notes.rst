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
   A command bench receives only the netlist of its own cell from signoff. The first whole run stopped at an unknown rom_sedrv. The bench runner now includes every other leaf and the control netlist from build/.

VREF settling
   For a passive string, the tap resistance times the string current is fixed by VDD and the tap ratio. With 80 uA of current and 3 mV of kickback (about 9 pF), the time constant is about 50 ns at ss, so wake-up is 266 ns against a 200 ns budget. The current and the kickback were kept. With all of the decoupling to VSS, power-up settling took 6.5 time constants, so the capacitor is split between VDD and VSS in the ratio of code 4.

VREF bench vectors
   Vectors made by let vanish when the next op makes a new plot, so the tap voltages are carried in shell variables. Two values in parentheses make one complex number in ngspice, not a vector.

Floating supply in a hand deck
   A hand-written full-core deck showed the core's VDD port as a floating node named {vdd}, with bit lines at 0.51 V. A small deck with a 300-port subcircuit did not show it, and the cause was not found. The whole bench, which writes its supply as a number, connects correctly and reads the CRC-16 code without error.

2. Simulation cost
------------------

The table gives the CPU time of one run at one corner against the plan's budget per run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
     - Budget per run
   * - whole
     - ``signoff sim signoff/rom.toml whole --corner tt``, schematic, 298 ns simulated (200 ns wait)
     - 28.5 min
     - 6 min (30 core-minutes for 5 runs)
   * - vref
     - ``signoff sim signoff/rom.toml vref --corner tt``, schematic
     - about 2 s
     - 24 s

The whole bench is 4.75 times over its budget at tt. With the 300 ns wait, the run at ss (``signoff run signoff/rom.toml``, schematic) did not finish within its 60-minute time-out, while tt, ff, sf and fs finished inside it. Nothing has been cut yet. The idle wait and the 66 x 64 flat array are the first candidates.

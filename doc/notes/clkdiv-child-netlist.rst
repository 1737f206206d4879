clkdiv child netlist
====================

clkdiv and deser place the flip-flop through its symbol. The first netlist of clkdiv had the three flip-flops missing, because xschem looks for a symbol in its library path and then in the working directory, and neither holds the schematic's own folder. The symbol is therefore referenced as ``xschem/dff.sym``, which resolves when xschem runs from the repository root, as ``make netlists`` does.

The next netlist held the instances but also a second ``.subckt dff`` below ``.subckt clkdiv``, because xschem descends into every subcircuit symbol. ``spice_primitive=true`` on the symbol makes xschem emit only the instance line (``xsync rst clk rst_sync vdd vss dff``), and the one definition comes from the flip-flop's own netlist. After the change each of clkdiv and deser netlists to exactly one ``.subckt``.

Note that the netlist rule of the Makefile depends on the schematic alone, so a change to the flip-flop's symbol (pin order, for example) needs the parent netlists removed before ``make netlists``.

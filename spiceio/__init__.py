"""The project's readers of what ngspice reads and writes: rawfile (raw files, binary or
ascii) and netlist (SPICE decks: cards, parameters, subcircuits, flattening)."""

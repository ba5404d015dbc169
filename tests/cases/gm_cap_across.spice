* 50 fF across the tank, added to a schematic netlist of the gm cell
ccase OUTP OUTN 50f

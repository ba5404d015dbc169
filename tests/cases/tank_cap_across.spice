* 10 fF across the tank, added to a schematic netlist of the tank cell
ccase OUTP OUTN 10f

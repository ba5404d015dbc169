* 20 fF from OUTP to ground, added to a schematic netlist of the tank cell
ccase OUTP VSS 20f

* 10 fF from TAIL to VSS, added to a schematic netlist of the bias cell
ccase TAIL VSS 10f

* 40 fF from each tank node to ground, added to a schematic netlist of the
* gm cell as the divider's load is
ccasep OUTP VSS 40f
ccasen OUTN VSS 40f

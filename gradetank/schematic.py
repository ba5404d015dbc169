# ==============================================================================
# schematic.py  xschem cell schematics from design.toml
# ==============================================================================

import math
from pathlib import Path

from gradetank import design as design_file
from gradetank.tables import PULLDOWN_RATIO, PULLUP_L_UM, PULLUP_RATIO, SWITCH_L_UM

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


# pin offsets of the kit's symbols
PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cap_var_lvt": {"c0": (0, -30), "c1": (0, 30), "b": (-40, 20)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
    "res_xhigh_po_0p35": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
}

# switch-cell fingers, as the tables' switch cell draws them
SWITCH_FINGER_UM = 4.0


def labels(name, model, x, y, nets):
    return [f"C {{lab_pin.sym}} {x + PINS[model][pin][0]} {y + PINS[model][pin][1]} 0 0 "
            f"{{name=l{name}{pin} lab={net}}}" for pin, net in nets.items()]


def mosfet(model, name, x, y, length, width, fingers, nets):
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}",
             f"L={length:g}",
             f"W={width:g}",
             f"nf={fingers}",
             "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
             "sa=0 sb=0 sd=0",
             "mult=1",
             f"model={model}",
             "spiceprefix=X",
             "}"]
    return lines + labels(name, model, x, y, nets)


def nfet(name, x, y, length, width, fingers, nets):
    return mosfet("nfet_01v8", name, x, y, length, width, fingers, nets)


def varactor(name, x, y, width, length, nets):
    return ([f"C {{sky130_fd_pr/cap_var_lvt.sym}} {x} {y} 0 0 {{name={name} model=cap_var_lvt "
             f"W={width:g} L={length:g} VM=1 spiceprefix=X}}"] + labels(name, "cap_var_lvt", x, y, nets))


def mim(name, x, y, width, length, nets):
    return ([f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
             f"W={width:g} L={length:g} MF=1 spiceprefix=X}}"] + labels(name, "cap_mim_m3_1", x, y, nets))


def resistor(name, x, y, length, nets):
    return ([f"C {{sky130_fd_pr/res_xhigh_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={length:g} "
             f"model=res_xhigh_po_0p35 spiceprefix=X mult=1}}"] + labels(name, "res_xhigh_po_0p35", x, y, nets))


def pin(kind, number, net, x, y):
    return [f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}"]


def pins(ports, x=-200, y=-200):
    lines = []
    for number, (kind, net) in enumerate(ports):
        lines += pin(kind, number, net, x, y + 40 * number)
    return lines


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

PORTS = {
    "vco2g44_gm": [("iopin", "OUTP"), ("iopin", "OUTN"), ("iopin", "TAIL"), ("ipin", "VB"),
                   ("iopin", "VDD"), ("iopin", "VSS")],
    "vco2g44_tank": [("iopin", "OUTP"), ("iopin", "OUTN"), ("ipin", "VTUNE"), ("ipin", "B0"), ("ipin", "B1"),
                     ("ipin", "B2"), ("iopin", "VDD"), ("iopin", "VSS")],
    "vco2g44_bias": [("iopin", "IBIAS"), ("iopin", "TAIL"), ("iopin", "VSS")],
    "vco2g44_core": [("iopin", "OUTP"), ("iopin", "OUTN"), ("ipin", "VTUNE"), ("ipin", "B0"), ("ipin", "B1"),
                     ("ipin", "B2"), ("ipin", "VB"), ("iopin", "IBIAS"), ("iopin", "VDD"), ("iopin", "VSS")],
}


def gm_cell(design):
    cross = design["cross_pair"]
    aux = design["aux_pair"]
    cross_w = cross["finger_um"] * cross["fingers"]
    aux_w = aux["finger_um"] * aux["fingers"]
    lines = []

    # cross pair
    lines += nfet("M1", 0, 0, cross["l_um"], cross_w, cross["fingers"],
                  {"D": "OUTP", "G": "OUTN", "S": "TAIL", "B": "TAIL"})
    lines += nfet("M2", 200, 0, cross["l_um"], cross_w, cross["fingers"],
                  {"D": "OUTN", "G": "OUTP", "S": "TAIL", "B": "TAIL"})

    # auxiliary pair, drain and source shorted
    lines += nfet("M3", 400, 0, aux["l_um"], aux_w, aux["fingers"],
                  {"D": "OUTN", "G": "OUTP", "S": "OUTN", "B": "VB"})
    lines += nfet("M4", 600, 0, aux["l_um"], aux_w, aux["fingers"],
                  {"D": "OUTP", "G": "OUTN", "S": "OUTP", "B": "VB"})

    # ports; VDD ties the deep n-well rings only
    return lines + pins(PORTS["vco2g44_gm"])


def tank_cell(design):
    varactors, bank = design["varactor"], design["bank"]
    lines = []

    # varactors, gate on the tank and well on VTUNE
    for side, net in enumerate(("OUTP", "OUTN")):
        for index in range(int(varactors["count"])):
            lines += varactor(f"CV{net[-1]}{index}", 100 * index, 200 * side, varactors["w_um"], varactors["l_um"],
                              {"c0": net, "c1": "VTUNE", "b": "VSS"})

    # bank: per bit, MIM units on each side, a switch between the plates,
    # nfet pull-downs and long pfet pull-ups on both plates
    for bit in range(int(bank["bits"])):
        gate, a, b = f"B{bit}", f"PA{bit}", f"PB{bit}"
        y = 600 + 400 * bit
        for unit in range(2 ** bit):
            lines += mim(f"CA{bit}_{unit}", 100 * unit, y, bank["mim_w_um"], bank["mim_l_um"],
                         {"c0": "OUTP", "c1": a})
            lines += mim(f"CB{bit}_{unit}", 100 * unit, y + 100, bank["mim_w_um"], bank["mim_l_um"],
                         {"c0": "OUTN", "c1": b})
        width = bank["switch_um"] * 2 ** bit
        fingers = max(1, math.ceil(width / SWITCH_FINGER_UM - 1e-9))
        down = width * PULLDOWN_RATIO
        up = width * PULLUP_RATIO
        lines += nfet(f"MS{bit}", 1000, y, SWITCH_L_UM, width, fingers, {"D": a, "G": gate, "S": b, "B": "VSS"})
        lines += nfet(f"MDA{bit}", 1200, y, SWITCH_L_UM, down, max(1, math.ceil(down / SWITCH_FINGER_UM - 1e-9)),
                      {"D": a, "G": gate, "S": "VSS", "B": "VSS"})
        lines += nfet(f"MDB{bit}", 1400, y, SWITCH_L_UM, down, max(1, math.ceil(down / SWITCH_FINGER_UM - 1e-9)),
                      {"D": b, "G": gate, "S": "VSS", "B": "VSS"})
        lines += mosfet("pfet_01v8", f"MUA{bit}", 1600, y, PULLUP_L_UM, up,
                        max(1, math.ceil(up / SWITCH_FINGER_UM - 1e-9)), {"D": a, "G": gate, "S": "VDD", "B": "VDD"})
        lines += mosfet("pfet_01v8", f"MUB{bit}", 1800, y, PULLUP_L_UM, up,
                        max(1, math.ceil(up / SWITCH_FINGER_UM - 1e-9)), {"D": b, "G": gate, "S": "VDD", "B": "VDD"})
    return lines + pins(PORTS["vco2g44_tank"])


def bias_cell(design):
    bias = design["bias"]
    unit = int(bias["mn0_fingers"])
    finger = float(design["cross_pair"]["finger_um"])
    lines = []

    # MN0 diode on IBIAS, the filter resistor to the gate of MN1, XD1 there
    lines += nfet("MN0", 0, 0, bias["tail_l_um"], unit * finger, unit,
                  {"D": "IBIAS", "G": "IBIAS", "S": "VSS", "B": "VSS"})
    lines += resistor("RF", 200, 0, filter_length_um(bias["filter_mohm"]), {"P": "IBIAS", "M": "NG", "B": "VSS"})
    for index in range(decap_units(bias["decap_pf"])):
        lines += mim(f"CD{index}", 400 + 100 * index, 0, DECAP_UNIT_UM, DECAP_UNIT_UM, {"c0": "NG", "c1": "VSS"})
    fingers = unit * int(bias["mirror_ratio"])
    lines += nfet("MN1", 0, 200, bias["tail_l_um"], fingers * finger, fingers,
                  {"D": "TAIL", "G": "NG", "S": "VSS", "B": "VSS"})
    return lines + pins(PORTS["vco2g44_bias"])


# The xhigh_po resistor of 0.35 um has 7.374 kohm per um of length at tt
# (one ngspice run of L = 100 um gives 737.4 kohm), and the decap is made of
# 25 um MIM units of 1.265 pF each.
XHIGH_OHM_PER_UM = 7374.0
DECAP_UNIT_UM    = 25.0
DECAP_UNIT_PF    = 1.265


def filter_length_um(mohm):
    return round(mohm * 1e6 / XHIGH_OHM_PER_UM, 1)


def decap_units(pf):
    return max(1, round(pf / DECAP_UNIT_PF))


def core_cell(design):
    lines = []
    for index, cell in enumerate(("vco2g44_gm", "vco2g44_tank", "vco2g44_bias")):
        x = 400 * index
        lines.append(f"C {{{cell}.sym}} {x} 0 0 0 {{name=X{cell.split('_')[1].upper()}}}")
        for number, (_, net) in enumerate(PORTS[cell]):
            px, py = symbol_pin(number)
            lines.append(f"C {{lab_pin.sym}} {x + px} {py} 0 0 {{name=l{cell}{number} lab={net}}}")
    return lines + pins(PORTS["vco2g44_core"], x=-400)


# ------------------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------------------

def symbol_pin(number):
    return -80, -100 + 20 * number


def symbol(cell):
    ports = PORTS[cell]
    bottom = symbol_pin(len(ports) - 1)[1] + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             "G {}",
             "K {type=subcircuit",
             "format=\"@name @pinlist @symname\"",
             "template=\"name=X1\"",
             "}",
             "V {}", "S {}", "E {}",
             "L 4 -60 -120 60 -120 {}", f"L 4 60 -120 60 {bottom} {{}}",
             f"L 4 60 {bottom} -60 {bottom} {{}}", f"L 4 -60 {bottom} -60 -120 {{}}",
             "T {@symname} -50 -116 0 0 0.2 0.2 {}",
             f"T {{@name}} -50 {bottom + 4} 0 0 0.2 0.2 {{}}"]
    for number, (kind, net) in enumerate(ports):
        x, y = symbol_pin(number)
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}",
                  f"L 4 {x} {y} -60 {y} {{}}",
                  f"T {{{net}}} -55 {y - 6} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


CELLS = {"vco2g44_gm": gm_cell, "vco2g44_tank": tank_cell, "vco2g44_bias": bias_cell, "vco2g44_core": core_cell}


def write(design_path, folder, cells=tuple(CELLS)):
    design = design_file.load(design_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    note = ("T {Generated by gradetank schematic from " + str(design_path)
            + ". Do not edit.} -200 -320 0 0 0.3 0.3 {}\n")
    paths = []
    for cell in cells:
        try:
            lines = CELLS[cell](design)
        except KeyError as error:
            raise design_file.DesignError(f"{design_path}: {cell} needs {error} in the design") from None
        path = folder / f"{cell}.sch"
        path.write_text(HEADER + note + "\n".join(lines) + "\n")
        paths.append(path)
        symbol_path = folder / f"{cell}.sym"
        symbol_path.write_text(symbol(cell))
        paths.append(symbol_path)
    return paths

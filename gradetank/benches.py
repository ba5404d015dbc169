# ==============================================================================
# benches.py  xschem testbenches of the core
# ==============================================================================

from pathlib import Path

from gradetank import design as design_file
from gradetank.datasheet import BENCHES as DATASHEET_BENCHES, PDK
from gradetank.schematic import HEADER, PORTS, pins, symbol, symbol_pin
from gradetank.tables import LIBRARY, SPICEINIT

AC_POINTS  = 1001
AC_START   = 1.0e9
AC_STOP    = 6.0e9
VB_STEP_V  = 0.05
VB_STOP_V  = 0.4


def escape(text):
    """xschem takes braces in an attribute only escaped."""
    return text.replace("{", "\\{").replace("}", "\\}")


def core_instance(x=0, y=0, cell="vco2g44_core", name="XCORE"):
    lines = [f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}"]
    for number, (_, net) in enumerate(PORTS["vco2g44_core"]):
        px, py = symbol_pin(number)
        lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 0 {{name=lcore{number} lab={net}}}")
    return lines


def code_block(name, text, x=-600, y=-600):
    return [f"C {{code_shown.sym}} {x} {y} 0 0 {{name={name} only_toplevel=false value=\"",
            escape(text), "\"}"]


def source(kind, name, value, plus, minus, x, y):
    """A source symbol between two nets; a minus net of 0 is ground."""
    lines = [f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} value={escape(value)}"
             + (" savecurrent=false}" if kind == "vsource" else "}"),
             f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{name}p lab={plus}}}"]
    if minus == "0":
        lines.append(f"C {{gnd.sym}} {x} {y + 30} 0 0 {{name=l{name}m lab=0}}")
    else:
        lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{name}m lab={minus}}}")
    return lines


def supplies(design):
    """Supplies, bias and the covering code at tt, as source symbols."""
    bias = design["bias"]
    code = int(design["model"]["tt"]["code"])
    items = [("vsource", "VVDD", "{vdd}", "VDD", "0"), ("vsource", "VVSS", "0", "VSS", "0"),
             ("isource", "IBIAS", f"{bias['ibias_ua']:g}u", "VDD", "IBIAS"),
             ("vsource", "VTUNE", "0", "VTUNE", "0"), ("vsource", "VVB", f"{bias['vb_v']:g}", "VB", "0")]
    for bit in range(int(design["bank"]["bits"])):
        items.append(("vsource", f"VB{bit}", "{vdd}" if code >> bit & 1 else "0", f"B{bit}", "0"))
    lines = []
    for index, item in enumerate(items):
        lines += source(*item, x=400 + 120 * index, y=300)
    return lines


def tank_load(design):
    """The spiral and the divider's load on the tank nodes."""
    load = float(design["load"]["ff_per_side"])
    return ["* spiral on the core, centre tap at VDD, and the divider's load",
            "xl OUTP OUTN VDD VSS vco2g44_spiral",
            f"cloadp OUTP 0 {load:g}f", f"cloadn OUTN 0 {load:g}f"]


# ------------------------------------------------------------------------------
# Operating point and start-up
# ------------------------------------------------------------------------------

def op_text(design, core="xcore", data=()):
    gn = design["model"]["tt"]["gn_ms"]
    lines = tank_load(design) + [
        "* the core, the gm cell and the spiral again, their tank nodes held at",
        "* the operating point by sources that also drive them differentially",
        "xcore2 CP CN VTUNE B0 B1 B2 VB IBIAS2 VDD VSS vco2g44_core",
        f"cloadcp CP 0 {design['load']['ff_per_side']:g}f", f"cloadcn CN 0 {design['load']['ff_per_side']:g}f",
        f"ibias2 VDD IBIAS2 dc {design['bias']['ibias_ua']:g}u",
        "vcp CP 0 dc {vdd} ac 0.5", "vcn CN 0 dc {vdd} ac 0.5 180",
        "xgm2 GP GN GT VB VDD VSS vco2g44_gm",
        "vgp GP 0 dc {vdd} ac 0.5", "vgn GN 0 dc {vdd} ac 0.5 180", "vgt GT 0 dc 0.3",
        "xl2 SP SN VDD VSS vco2g44_spiral",
        "vsp SP 0 dc {vdd} ac 0.5", "vsn SN 0 dc {vdd} ac 0.5 180",
        "",
        ".control",
        "op",
        "let vp = v(OUTP)", "let vn = v(OUTN)", f"let vt = v({core}.tail)", "let vi = v(IBIAS)",
        f"let vdsat = @m.{core}.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]",
        "let margin = (vt - vdsat) * 1000",
        "* each analysis makes a new plot, so results are kept as variables",
        "set tail_margin = $&margin", "set vibias = $&vi",
        "alter vcp dc = $&vp", "alter vcn dc = $&vn",
        "alter vsp dc = $&vp", "alter vsn dc = $&vn",
        "alter vgp dc = $&vp", "alter vgn dc = $&vn", "alter vgt dc = $&vt",
    ]
    for edge, tune in ((0, "0"), (1, "1.0")):
        lines += [
            f"* band edge {edge}: Vtune {tune} V",
            f"alter vtune dc = {tune}",
            f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            "let ycore = (i(vcn) - i(vcp)) / 2",
            "let ygm = (i(vgn) - i(vgp)) / 2",
            "let yspiral = (i(vsn) - i(vsp)) / 2",
            "let btotal = imag(ycore + yspiral)",
            "let gneg = -real(ygm)",
            "let gtank = real(ycore) + gneg + real(yspiral)",
            "meas ac fres when btotal=0 cross=1",
            "meas ac gnegres find gneg at=fres",
            "meas ac gtankres find gtank at=fres",
            "let ratio = gnegres / gtankres",
            "let gneg_ms = gnegres * 1000", "let gtank_ms = gtankres * 1000", "let f0_ghz = fres / 1e9",
            f"set ratio{edge} = $&ratio", f"set gneg{edge} = $&gneg_ms", f"set gtank{edge} = $&gtank_ms",
            f"set f{edge} = $&f0_ghz",
            f"echo f0_edge{edge}_ghz = $&f0_ghz", f"echo gneg_ratio_edge{edge} = $&ratio",
        ]
    lines += [
        "* the worse edge",
        "if $ratio0 < $ratio1",
        "  echo gneg_ratio = $ratio0", "  echo gneg_ms = $gneg0", "  echo gtank_ms = $gtank0",
        "  echo f0_ghz = $f0",
        "else",
        "  echo gneg_ratio = $ratio1", "  echo gneg_ms = $gneg1", "  echo gtank_ms = $gtank1",
        "  echo f0_ghz = $f1",
        "end",
        "echo tail_margin_mv = $tail_margin",
        "echo vibias_v = $vibias",
        f"echo gn_model_ms = {gn:g}",
        *data,
        ".endc",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Body leakage of the auxiliary pair
# ------------------------------------------------------------------------------

def leak_text(design, data=()):
    lines = tank_load(design) + [
        "",
        ".control",
        f"dc vvb 0 {VB_STOP_V:g} {VB_STEP_V:g}",
        "let body = abs(i(vvb))",
        "let vb_ua = vecmax(body) * 1e6",
        "let vb_stop_ua = body[length(body) - 1] * 1e6",
        "echo vb_ua = $&vb_ua",
        "echo vb_stop_ua = $&vb_stop_ua",
        *data,
        ".endc",
    ]
    return "\n".join(lines)


BENCHES = {"tb_op": op_text, "tb_leak": leak_text}


# ------------------------------------------------------------------------------
# CACE views
# ------------------------------------------------------------------------------

# CACE netlists a cell of the datasheet's name, and only the core is drawn.
# Its stand-in is one core under that name; the benches place the spiral
# model on it as tb_op does. The templates sit apart from the stand-in's
# symbol, or xschem would netlist the stand-in into them.
CACE_FOLDER    = "cace"
CACE_TEMPLATES = "templates"
CACE_INSTANCE  = "XVCO"
CACE_DATA      = "CACE{filename}_CACE{N}.data"

# where the op bench keeps each column of the datasheet, per band edge
OP_COLUMNS = {
    "gneg_ratio":     "ratio{edge}",
    "gneg_ms":        "gneg{edge}",
    "gtank_ms":       "gtank{edge}",
    "f0_ghz":         "f{edge}",
    "tail_margin_mv": "tail_margin",
    "vibias_v":       "vibias",
}


# The benches' {vdd} is filled in by bench_run in plain runs; under CACE it
# is a parameter of the deck.
def cace_prologue(name):
    lines = ["* models, temperature and supply of the condition set",
             f".lib CACE{{PDK_ROOT}}/{LIBRARY} CACE{{corner}}",
             ".temp CACE{temperature}",
             ".param vdd = CACE{vdd}",
             "* the block as CACE netlists it, and the spiral",
             ".include CACE{DUT_path}",
             f".include CACE{{root}}/build/{name}/spiral.spice",
             ""]
    return "\n".join(lines) + "\n"


def op_row(edge):
    values = []
    for column in DATASHEET_BENCHES["op"].results:
        if column not in OP_COLUMNS:
            raise design_file.DesignError(f"the op bench keeps no column {column} of the datasheet")
        values.append("$" + OP_COLUMNS[column].format(edge=edge))
    return f"  echo {' '.join(values)} > {CACE_DATA}"


def cace_op_text(design):
    data = ["* one row for CACE, the worse edge, in the datasheet's column order",
            "if $ratio0 < $ratio1", op_row(0), "else", op_row(1), "end"]
    core = f"{CACE_INSTANCE.lower()}.xcore"
    return cace_prologue(design["name"]) + op_text(design, core=core, data=data)


def cace_leak_text(design):
    if DATASHEET_BENCHES["leak"].results != ("vb_ua",):
        raise design_file.DesignError("the leak bench keeps only the column vb_ua of the datasheet")
    # CACE scales the limit by the prefix of its unit, uA, so the row holds amperes
    data = ["* one row for CACE, in amperes", "let vb_a = vecmax(body)", f"echo $&vb_a > {CACE_DATA}"]
    return cace_prologue(design["name"]) + leak_text(design, data=data)


CACE_BENCHES = {"tb_op": cace_op_text, "tb_leak": cace_leak_text}


def xschemrc_text(source):
    rule = "# " + "=" * 78
    return "\n".join([
        rule, "# xschemrc  xschem setup of the CACE views", rule,
        f"# Generated by gradetank schematic from {source}; do not edit.",
        "",
        "# the kit's setup, then the cells one folder up",
        f"source $env(PDK_ROOT)/{PDK}/libs.tech/xschem/xschemrc",
        "append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [file normalize [info script]]]]",
        ""])


def spiceinit_text(source):
    return f"* Generated by gradetank schematic from {source}; do not edit.\n" + SPICEINIT


def write_cace(design, design_path, folder, note):
    name = design["name"]
    files = {
        f"{name}.sch": HEADER + note + "\n".join(core_instance() + pins(PORTS["vco2g44_core"], x=-400)) + "\n",
        # the stand-in has the core's ports, and the symbol names no cell
        f"{name}.sym": symbol("vco2g44_core"),
        "xschemrc":    xschemrc_text(design_path),
        f"{CACE_TEMPLATES}/spiceinit": spiceinit_text(design_path),
    }
    for bench, text in CACE_BENCHES.items():
        body = (core_instance(cell=name, name=CACE_INSTANCE) + supplies(design)
                + code_block("bench", text(design)))
        files[f"{CACE_TEMPLATES}/{bench}.sch"] = HEADER + note + "\n".join(body) + "\n"
    (folder / CACE_TEMPLATES).mkdir(parents=True, exist_ok=True)
    paths = []
    for file_name, text in files.items():
        path = folder / file_name
        path.write_text(text)
        paths.append(path)
    return paths


def write(design_path, folder):
    design = design_file.load(design_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    note = ("T {Generated by gradetank schematic from " + str(design_path)
            + ". Do not edit.} -600 -700 0 0 0.3 0.3 {}\n")
    paths = []
    for name, text in BENCHES.items():
        try:
            body = core_instance() + supplies(design) + code_block("bench", text(design))
        except KeyError as error:
            raise design_file.DesignError(f"{design_path}: {name} needs {error} in the design") from None
        path = folder / f"{name}.sch"
        path.write_text(HEADER + note + "\n".join(body) + "\n")
        paths.append(path)
    try:
        paths += write_cace(design, design_path, folder / CACE_FOLDER, note)
    except KeyError as error:
        raise design_file.DesignError(f"{design_path}: the CACE views need {error} in the design") from None
    return paths

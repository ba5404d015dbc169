# ==============================================================================
# benches.py  xschem testbenches of the core
# ==============================================================================

import math
from pathlib import Path

from cace.common.spiceunits import spice_unit_convert

from gradetank import design as design_file, spiral
from gradetank.datasheet import BENCHES as DATASHEET_BENCHES, PDK, PLOTS, read_rows
from gradetank.isf import SEARCH_LIMIT_HZ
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


def tank_load(design, sense=False):
    """The spiral and the divider's load on the tank nodes; with sense, the
    centre tap is fed through vsense, which then carries the tail current."""
    load = float(design["load"]["ff_per_side"])
    tap = "VDDL" if sense else "VDD"
    return ["* spiral on the core, centre tap at VDD, and the divider's load",
            *(["vsense VDD VDDL dc 0"] if sense else []),
            f"xl OUTP OUTN {tap} VSS vco2g44_spiral",
            f"cloadp OUTP 0 {load:g}f", f"cloadn OUTN 0 {load:g}f"]


# ------------------------------------------------------------------------------
# Operating point and start-up
# ------------------------------------------------------------------------------

# The start-up row is read where the chip runs: at the covering code that the
# pn bench's search finds (search, below), at the Vtune where that code
# oscillates at each band edge, and at that oscillation frequency. The search
# may walk every code here, because on the schematic core, which lacks the
# drawn capacitance, the band lies several codes above the bench code. The
# differential admittance of everything on the tank nodes is read through the
# kick source, which drives 1 A across them in the AC runs, and G_neg from a
# second gm cell held at the core's operating point. The tank loss is the
# rest: the admittance's real part with G_neg added back.
#
# Before the search, at the Vtune ends of the code that the bank sources
# hold, the sizing model's code at tt, the deck also reads the small-signal
# resonance, the core's capacitance and the ratio there, which the sizing
# model predicts at the same code. That code holds the model's allowances for
# what is not drawn yet, so on the drawn core it runs above the band.

def op_text(design, core="xcore", data=()):
    gn = design["model"]["tt"]["gn_ms"]
    bias = design["bias"]
    fingers = int(bias["mn0_fingers"]) * int(bias["mirror_ratio"])
    width = fingers * float(design["cross_pair"]["finger_um"])
    low_ghz, high_ghz = band(design)
    edges = (low_ghz * 1e9, high_ghz * 1e9)
    codes = 2 ** int(design["bank"]["bits"])
    lines = tank_load(design, sense=True) + [
        "* a charge into OUTP and out of OUTN at t = 0 for the search, and 1 A",
        "* across the tank nodes in the AC runs",
        f"ikick OUTN OUTP dc 0 ac 1 pulse(0 {kick_ma(design):.4g}m 0 5p 5p {KICK_PS - 5}p)",
        "* a copy of MN1 held at its gate and drain voltages gives its Vdsat, since",
        "* an extracted core's devices carry no names that a probe can reach",
        f"xrep REPD REPG 0 0 sky130_fd_pr__nfet_01v8 L={bias['tail_l_um']:g} W={width:g} nf={fingers}",
        "vrepd REPD 0 dc 0.25", "vrepg REPG 0 dc 0.65",
        "* the gm cell and the spiral again, their nodes held at the operating",
        "* point by sources that also drive them differentially",
        "xgm2 GP GN GT VB VDD VSS vco2g44_gm",
        "vgp GP 0 dc {vdd} ac 0.5", "vgn GN 0 dc {vdd} ac 0.5 180", "vgt GT 0 dc 0.3",
        "xl2 SP SN VDD VSS vco2g44_spiral",
        "vsp SP 0 dc {vdd} ac 0.5", "vsn SN 0 dc {vdd} ac 0.5 180",
        "",
        ".control",
        "set num_threads = 1",
        *(f"let {name} = 0" for name in search_names(len(edges))),
        f"let code = {int(design['model']['tt']['bench_code'])}",
        f"let kick = {kick_ma(design) * 1e-3:.6g}",
        "op",
        "let const.vdd_v = v(VDD)",
        "let vp = v(OUTP)", "let vn = v(OUTN)", f"let vt = v({core}.tail)", "let vi = v(IBIAS)",
        f"let supply = (i(vsense) + {design['bias']['ibias_ua']:g}e-6) * 1000",
        "let sources = " + " + ".join(f"{2 ** bit} * (v(B{bit}) gt v(VDD) / 2)" for bit in range(int(design["bank"]["bits"]))),
        "* each analysis makes a new plot, so results are kept as variables",
        "set vibias = $&vi", "set supply_ma = $&supply", "set end_code = $&sources",
        "alter vsp dc = $&vp", "alter vsn dc = $&vn",
        "alter vgp dc = $&vp", "alter vgn dc = $&vn", "alter vgt dc = $&vt",
        "* at DC the filter carries no current, so MN1's gate sits at V(IBIAS)",
        "alter vrepd dc = $&vt", "alter vrepg dc = $&vi",
        "op",
        "let margin = (v(REPD) - @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]) * 1000",
        "set tail_margin = $&margin",
        "echo tail_margin_mv = $tail_margin",
        "echo vibias_v = $vibias",
        "echo core_dc_ma = $supply_ma",
        f"echo gn_model_ms = {gn:g}",
        "echo end_code = $end_code",
    ]
    for end, tune in ((0, "0"), (1, "1.0")):
        lines += [
            f"* Vtune {tune} V at the bank sources' code: the small-signal resonance",
            f"alter vtune dc = {tune}",
            f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            *admittances(),
            "let btotal = imag(ytotal)",
            "let ccore = imag(ytotal - yspiral) / (2 * pi * frequency) * 1e15",
            "meas ac fres when btotal=0 cross=1",
            "meas ac gnegres find gneg at=fres",
            "meas ac gtankres find gtank at=fres",
            "meas ac ccoreres find ccore at=fres",
            "let ratio = gnegres / gtankres",
            "let gneg_ms = gnegres * 1000", "let gtank_ms = gtankres * 1000", "let f0_ghz = fres / 1e9",
            f"echo f0_end{end}_ghz = $&f0_ghz", f"echo gneg_ratio_end{end} = $&ratio",
            f"echo gneg_end{end}_ms = $&gneg_ms", f"echo gtank_end{end}_ms = $&gtank_ms",
            f"echo c_core_end{end}_ff = $&ccoreres",
            "destroy $curplot",
        ]
    lines += [
        "option klu",
        *search(design, edges, "op", codes - 1),
        "* the AC runs without KLU, as before the search, with all that the",
        "* pilots' save list left out; the bank stays at the search's code",
        "option sparse",
        "delete all",
        "save all",
        "if const.reached > 0",
    ]
    for edge, target in enumerate(edges):
        lines += [f"  * band edge {edge}: {target / 1e9:g} GHz",
                  f"  alter vtune dc = $&const.tune{edge}",
                  f"  ac lin 1 $&const.found{edge} $&const.found{edge}",
                  *("  " + line for line in admittances()),
                  "  let ratio = gneg / gtank",
                  "  let gneg_ms = gneg * 1000", "  let gtank_ms = gtank * 1000",
                  f"  let f_ghz = const.found{edge} / 1e9",
                  f"  let off = abs(const.found{edge} - {target:.6g})",
                  f"  set ratio{edge} = $&ratio", f"  set gneg{edge} = $&gneg_ms", f"  set gtank{edge} = $&gtank_ms",
                  f"  set f{edge} = $&f_ghz", f"  set off{edge} = $&off",
                  f"  echo gneg_ratio_edge{edge} = $&ratio", f"  echo gneg_edge{edge}_ms = $&gneg_ms",
                  f"  echo gtank_edge{edge}_ms = $&gtank_ms", f"  echo f_edge{edge}_ghz = $&f_ghz",
                  f"  echo tune_edge{edge}_v = $&const.tune{edge}", f"  echo off_edge{edge}_hz = $&off",
                  "  destroy $curplot"]
    lines += [
        f"  * each edge's last pilot must run within {SEARCH_LIMIT_HZ / 1e6:g} MHz of it",
        f"  if ($off0 <= {SEARCH_LIMIT_HZ:g}) & ($off1 <= {SEARCH_LIMIT_HZ:g})",
        "    echo code = $&const.code",
        "    * the worse edge",
        "    if $ratio0 < $ratio1",
        "      echo gneg_ratio = $ratio0", "      echo gneg_ms = $gneg0", "      echo gtank_ms = $gtank0",
        "      echo f0_ghz = $f0",
        "    else",
        "      echo gneg_ratio = $ratio1", "      echo gneg_ms = $gneg1", "      echo gtank_ms = $gtank1",
        "      echo f0_ghz = $f1",
        "    end",
        *("    " + line for line in data),
        "  else",
        "    echo op: the search left a band edge past its limit",
        "  end",
        "else",
        "  echo op: no code covers the band over Vtune 0 to 1 V",
        "end",
        ".endc",
    ]
    return "\n".join(lines)


def admittances():
    """The differential admittance of the whole tank through the kick source,
    of the spiral and of the gm cell; G_neg and the tank loss."""
    return ["let ytotal = 1 / (v(OUTP) - v(OUTN))",
            "let ygm = (i(vgn) - i(vgp)) / 2",
            "let yspiral = (i(vsn) - i(vsp)) / 2",
            "let gneg = -real(ygm)",
            "let gtank = real(ytotal) + gneg"]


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


# ------------------------------------------------------------------------------
# Transient benches: tune, amp and push
# ------------------------------------------------------------------------------

# Each run starts from the DC operating point, because the 20 us of MN1's gate
# filter leave a run from zero without tail current. A charge kicked across
# the tank at t = 0 starts it near the model's swing. The trapezoidal rule
# reads the frequency low by (w h)^2 / 12, 0.05% at 5 ps and 2.5 GHz. The
# decks keep only the vectors that their measures read.
#
# The tune and amp runs take each kick from the last run at the same Vtune
# end, scaled so that the peak of the first cycle meets the steady peak. That
# peak moves as the 0.4th to 0.5th power of the kick at tt, so KICK_GAIN of 2
# corrects a little less than the miss and the kick converges without
# swinging at the corners. A run whose miss is past its limit is made again.
# The design's kick is sized at tt and misses the swing at other corners by
# up to 15%, so a run settles for FIRST_CYCLES until a run at its end has met
# FIRST_MISS, and for SETTLE_CYCLES after that. The kick puts the rising
# crossings at 0.8 of a period and every period after, and each settle ends
# between two of them for a core up to 15% faster than the model. At
# ff_cold, the slowest corner to settle, the frequencies stay within 0.03%
# of those of 15 ns runs.
STEP_PS       = 5
SETTLE_NS     = 1.5
CYCLES        = 6
STEADY_NS     = 4.5
KICKED_CYCLES = 3
SETTLE_CYCLES = 2.3
FIRST_CYCLES  = 3.3
STOP_CYCLES   = 0.75
KICK_GAIN     = 2
KICK_MISS     = 0.01
FIRST_MISS    = 0.03
KICK_TRIES    = 3
STARTUP_NS    = 9.0
KICK_PS       = 15
STARTUP_KICK  = 0.01
PUSH_VDD      = (0.95, 1.05)
SUSTAINED     = 0.7
PUSH_TUNE_V   = 0.5
SAVED         = "save OUTP OUTN VDD vvdd#branch"
LIMITS        = Path(__file__).resolve().parents[1] / "signoff"


def band(design):
    """Band edges in GHz from the rows coverage_low and coverage_high, whose
    bounds read_rows holds to."""
    rows = {row["name"]: row for row in read_rows(LIMITS / f"{design['name']}.limits.toml")}
    return float(rows["coverage_low"]["max"]), float(rows["coverage_high"]["min"])


def kick_ma(design, fraction=1.0):
    """Kick current whose charge sets the model's swing at tt across the
    tank's differential capacitance at Vtune 0."""
    model = design["model"]["tt"]
    frequency = float(model["f0_small_ghz"][0]) * 1e9
    inductance = spiral.current_sheet_h(spiral.from_design(design))
    c_diff = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    charge = fraction * float(model["swing_vpp"]) / 2 * c_diff
    return charge / (KICK_PS * 1e-12) * 1e3


def kicked_tank(design):
    return tank_load(design) + [
        "* a charge into OUTP and out of OUTN at t = 0",
        f"ikick OUTN OUTP dc 0 pulse(0 {kick_ma(design):.4g}m 0 5p 5p {KICK_PS - 5}p)"]


def transient(stop_ns):
    return f"tran {STEP_PS}p {stop_ns:g}n 0 {STEP_PS}p"


def steady_measures(start_ns, result="const.f"):
    """Frequency over CYCLES rising zero crossings after start_ns. A tank that
    crosses zero too seldom, or whose peak over the last two cycles is below
    SUSTAINED of that over the first two, as a ringing tank's is, gives 0;
    ta and tb bound the cycles."""
    return [
        "let vd = v(OUTP) - v(OUTN)",
        "let ta = -1", "let tb = -1", "let tc = -1", "let te = -1", "let early = 0", "let late = 0",
        f"meas tran ta when vd=0 rise=1 td={start_ns:g}n",
        f"meas tran tc when vd=0 rise=3 td={start_ns:g}n",
        f"meas tran te when vd=0 rise={CYCLES - 1} td={start_ns:g}n",
        f"meas tran tb when vd=0 rise={CYCLES + 1} td={start_ns:g}n",
        "if tb > 0",
        "  meas tran early max vd from=$&ta to=$&tc",
        "  meas tran late max vd from=$&te to=$&tb",
        "end",
        f"let {result} = 0",
        f"if (tb > 0) & (late > {SUSTAINED:g} * early)",
        f"  let {result} = {CYCLES} / (tb - ta) / 1e9",
        "end",
    ]


def kicked_measures(result="const.f"):
    """Frequency over KICKED_CYCLES rising zero crossings after const.settle.
    A tank whose peak in the window's last cycle has decayed from that in
    its first by more than SUSTAINED over four cycles, as a ringing tank's
    does, gives 0, as does one that crosses zero too seldom."""
    sustained = SUSTAINED ** ((KICKED_CYCLES - 1) / 4)
    return [
        "let vd = v(OUTP) - v(OUTN)",
        "let ta = -1", "let tb = -1", "let tc = -1", "let te = -1", "let early = 0", "let late = 0",
        "meas tran ta when vd=0 rise=1 td=$&const.settle",
        "meas tran tc when vd=0 rise=2 td=$&const.settle",
        f"meas tran te when vd=0 rise={KICKED_CYCLES} td=$&const.settle",
        f"meas tran tb when vd=0 rise={KICKED_CYCLES + 1} td=$&const.settle",
        "if tb > 0",
        "  meas tran early max vd from=$&ta to=$&tc",
        "  meas tran late max vd from=$&te to=$&tb",
        "end",
        f"let {result} = 0",
        f"if (tb > 0) & (late > {sustained:.4g} * early)",
        f"  let {result} = {KICKED_CYCLES} / (tb - ta) / 1e9",
        "end",
    ]


def code_bits(design, code="const.code"):
    """Bank bits of a code held in a vector, at the supply."""
    lines = []
    for bit in range(int(design["bank"]["bits"])):
        lines += [f"let const.bit = floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)})",
                  "let const.bit_v = const.bit * const.vdd_v",
                  f"alter vb{bit} dc = $&const.bit_v"]
    return lines


def end_frequencies(design):
    """The model's frequencies at tt of every code at Vtune 0 and 1.0 V."""
    model = design["model"]["tt"]
    ends = [[float(value) for value in model["f_low_ghz"]], [float(value) for value in model["f_high_ghz"]]]
    codes = 2 ** int(design["bank"]["bits"])
    if any(len(frequencies) != codes or min(frequencies) <= 0 for frequencies in ends):
        raise design_file.DesignError(f"model.tt needs f_low_ghz and f_high_ghz of {codes} positive frequencies")
    return ends


def kick_state(design):
    """The kicked runs' state in the constants plot: the model's period of
    each code at each Vtune end, which times the runs, each end's kick per
    period, and whether a run at the end has set it."""
    ends = end_frequencies(design)
    code = int(design["model"]["tt"]["bench_code"])
    kick = kick_ma(design) * 1e-3 * ends[0][code] * 1e9
    return [
        *(f"compose period{end} values " + " ".join(f"{1 / (f * 1e9):.5g}" for f in frequencies)
          for end, frequencies in enumerate(ends)),
        f"let kick = vector(2) * 0 + {kick:.5g}",
        f"let kick[1] = kick[0] * {ends[0][code] / ends[1][code]:.4f}",
        "let tuned = vector(2) * 0", "let pulse = 0", "let half = 0", "let settle = 0", "let stop = 0",
        "let gain = 1", "let miss = 0", "let limit = 0", "let tries = 0", "let again = 0",
    ]


def kicked_run(end, tune, result="const.f"):
    """A run at one Vtune end of the code in const.code. Its kick is the
    end's kick per period times the model's period at the code, since the
    kick that reaches the steady peak grows about as the square root of
    the code's capacitance. It measures KICKED_CYCLES after SETTLE_CYCLES
    of the model's period, or after FIRST_CYCLES until a run at the end
    has met its limit, and stops STOP_CYCLES after the window would end at
    the model's period, which is longer than the core's. A run whose first
    cycle's peak misses the steady one by more than KICK_MISS, or FIRST_MISS
    after the longer settle, is made again from the corrected kick, up to
    KICK_TRIES runs in all."""
    period = f"const.period{end}[const.code]"
    return [
        f"alter vtune dc = {tune:g}",
        "let const.tries = 0",
        "let const.again = 1",
        "while const.again > 0",
        f"  let const.pulse = const.kick[{end}] * {period}",
        f"  alter @ikick[pulse] = [ 0 $&const.pulse 0 5p 5p {KICK_PS - 5}p ]",
        f"  let const.settle = {SETTLE_CYCLES:g} * {period}",
        f"  if const.tuned[{end}] = 0",
        f"    let const.settle = {FIRST_CYCLES:g} * {period}",
        "  end",
        f"  let const.stop = const.settle + {KICKED_CYCLES + STOP_CYCLES:g} * {period}",
        f"  tran {STEP_PS}p $&const.stop 0 {STEP_PS}p",
        *("  " + line for line in kicked_measures(result)),
        "  * a core slower than the model is run again for the long form's time",
        "  if (ta > 0) & (tb < 0)",
        f"    {transient(STEADY_NS)}",
        *("    " + line for line in kicked_measures(result)),
        "  end",
        "  let const.again = 0",
        "  let const.tries = const.tries + 1",
        "  * the kick that puts the peak of the first cycle at the steady one",
        f"  if {result} > 0",
        "    * after half a period, since an offset at the operating point can put a",
        "    * rising crossing inside the kick",
        f"    let const.half = {period} / 2",
        "    meas tran first_rise when vd=0 rise=1 td=$&const.half",
        "    meas tran second_rise when vd=0 rise=2 td=$&const.half",
        "    meas tran first max vd from=$&first_rise to=$&second_rise",
        "    let const.miss = late / first - 1",
        f"    let const.gain = (late / first) ^ {KICK_GAIN:g}",
        "    if const.gain > 2",
        "      let const.gain = 2",
        "    end",
        "    if const.gain < 0.5",
        "      let const.gain = 0.5",
        "    end",
        f"    let const.kick[{end}] = const.kick[{end}] * const.gain",
        *([] if end else [
            "    if const.tuned[1] = 0",
            "      let const.kick[1] = const.kick[0] * const.period1[const.code] / const.period0[const.code]",
            "    end"]),
        f"    let const.limit = {KICK_MISS:g}",
        f"    if const.tuned[{end}] = 0",
        f"      let const.limit = {FIRST_MISS:g}",
        "    end",
        "    if abs(const.miss) <= const.limit",
        f"      let const.tuned[{end}] = 1",
        "    else",
        f"      if const.tries < {KICK_TRIES}",
        "        let const.again = 1",
        "      end",
        "    end",
        "  end",
        "end",
    ]


def end_run(store, end, tune):
    """One Vtune end of the code in const.code."""
    return [*kicked_run(end, tune), f"let {store}[const.code] = const.f"]


def tune_text(design, data=()):
    """Covering code by search: the first code is tt's, then the search jumps
    by the steps of tt's codes, and at a covering code it tries the
    neighbour on the side of the smaller margin while the margin grows. A
    neighbour runs first the end that bounds its margin, and a first code
    whose low end lies in the band puts its high end off until the code
    below it in frequency has shown whether it can be the best."""
    low_ghz, high_ghz = band(design)
    model = design["model"]["tt"]
    tune_low, tune_high = 0.0, 1.0
    f_low = end_frequencies(design)[0]
    codes = len(f_low)
    step = math.log(f_low[0] / f_low[-1]) / (codes - 1)
    lines = kicked_tank(design) + [
        "",
        ".control",
        "option klu",
        "set num_threads = 1",
        SAVED,
        "* the search's state lives in the constants plot, made before any analysis",
        f"let code = {int(model['bench_code'])}",
        f"let flow = vector({codes}) * 0", f"let fhigh = vector({codes}) * 0", f"let seen = vector({codes}) * 0",
        "let best = -1", "let best_margin = -1", "let runs = 0", "let searching = 1",
        "let f = 0", "let bit = 0", "let bit_v = 0", "let vdd_v = 0", "let next = 0", "let skipped = 0",
        "let spared = 0", "let deferring = 0", "let deferred = -1", "let bound = 0",
        "let above = -1", f"let below = {codes}",
        *kick_state(design),
        "op",
        "let const.vdd_v = v(VDD)",
        f"while const.searching > 0",
        *("  " + line for line in code_bits(design)),
        "  let const.skipped = 0",
        "  let const.spared = 0",
        "  let const.deferring = 0",
        "  if (const.deferred >= 0) & (const.code = const.deferred)",
        "    * back at the first code, for the high end that it put off",
        *("    " + line for line in end_run("const.fhigh", 1, tune_high)),
        "    let const.deferred = -1",
        "  else",
        "    * the code below the best or the first code in frequency runs its high",
        "    * end first, any other its low end, and the other end runs only where",
        "    * the first end's margin, which bounds the code's, exceeds that of the",
        "    * best code, or the low end's margin of the first code",
        "    let const.bound = const.best_margin",
        "    if const.deferred >= 0",
        f"      let const.bound = {low_ghz:g} - const.flow[const.deferred]",
        "    end",
        "    let below_best = (const.best ge 0) & (const.code eq const.best + 1)",
        "    let below_first = (const.deferred ge 0) & (const.code eq const.deferred + 1)",
        "    if below_best | below_first",
        *("      " + line for line in end_run("const.fhigh", 1, tune_high)),
        f"      if const.fhigh[const.code] - {high_ghz:g} <= const.bound",
        "        let const.spared = 1",
        "      else",
        *("        " + line for line in end_run("const.flow", 0, tune_low)),
        "        let const.deferred = -1",
        "      end",
        "    else",
        *("      " + line for line in end_run("const.flow", 0, tune_low)),
        f"      if (const.runs = 0) & (const.code < {codes - 1})",
        "        * a first code whose low end is above the band is left at once,",
        "        * and one whose low end is in it puts its high end off",
        f"        if const.flow[const.code] > {low_ghz:g}",
        "          let const.skipped = 1",
        "        else",
        "          if const.flow[const.code] > 0",
        "            let const.deferring = 1",
        "          end",
        "        end",
        "      end",
        f"      if (const.best >= 0) & ({low_ghz:g} - const.flow[const.code] <= const.bound)",
        "        let const.spared = 1",
        "      end",
        "      if (const.skipped = 0) & (const.spared = 0) & (const.deferring = 0)",
        *("        " + line for line in end_run("const.fhigh", 1, tune_high)),
        "      end",
        "    end",
        "    let const.seen[const.code] = 1",
        "    let const.runs = const.runs + 1",
        "  end",
        "  let lowm = " + f"{low_ghz:g} - const.flow[const.code]",
        "  let highm = " + f"const.fhigh[const.code] - {high_ghz:g}",
        "  if const.skipped > 0",
        "    let highm = 1",
        "  end",
        "  let const.searching = 0",
        "  let const.next = -1",
        "  if const.deferring > 0",
        "    let const.deferred = const.code",
        "    let const.next = const.code + 1",
        "  end",
        "  if (const.spared > 0) & (const.deferred >= 0)",
        "    let const.next = const.deferred",
        "  end",
        "  let lives = (const.flow[const.code] gt 0) & ((const.fhigh[const.code] gt 0) | (const.skipped gt 0))",
        "  if (const.spared = 0) & (const.deferring = 0) & lives",
        "    if (lowm >= 0) & (highm >= 0)",
        "      let worst = lowm",
        "      if highm < lowm",
        "        let worst = highm",
        "      end",
        "      if (const.best < 0) | (worst > const.best_margin)",
        "        let const.best = const.code",
        "        let const.best_margin = worst",
        "        let const.next = const.code + 1",
        "        if highm < lowm",
        "          let const.next = const.code - 1",
        "        end",
        "      end",
        "    else",
        "      if const.best < 0",
        "        * jump by the codes' frequency step toward the band, kept between",
        "        * the codes known to lie above and below it",
        "        if lowm < 0",
        "          if const.code > const.above",
        "            let const.above = const.code",
        "          end",
        f"          let const.next = const.code + ceil(ln(const.flow[const.code] / {low_ghz:g}) / {step:.6g})",
        "        end",
        "        if (highm < 0) & (lowm >= 0)",
        "          if const.code < const.below",
        "            let const.below = const.code",
        "          end",
        f"          let const.next = const.code - ceil(ln({high_ghz:g} / const.fhigh[const.code]) / {step:.6g})",
        "        end",
        "        if const.next < const.above + 1",
        "          let const.next = const.above + 1",
        "        end",
        "        if const.next > const.below - 1",
        "          let const.next = const.below - 1",
        "        end",
        "        if const.above + 1 > const.below - 1",
        "          let const.next = -1",
        "        end",
        "        if (lowm < 0) & (highm < 0)",
        "          let const.next = -1",
        "        end",
        "      end",
        "    end",
        "  end",
        f"  if (const.next >= 0) & (const.next < {codes})",
        "    if (const.seen[const.next] = 0) | (const.next = const.deferred)",
        "      let const.code = const.next",
        "      let const.searching = 1",
        "    end",
        "  end",
        f"  if const.runs >= {codes}",
        "    let const.searching = 0",
        "  end",
        "end",
        "",
        "* a neighbour of the last code when no two neighbouring codes were run,",
        "let pairs = 0",
        "let k = 0",
        f"while k < {codes - 1}",
        "  if (const.flow[k] > 0) & (const.fhigh[k + 1] > 0)",
        "    let pairs = pairs + 1",
        "  end",
        "  let k = k + 1",
        "end",
        "* the one end of it that the overlap needs",
        "if pairs = 0",
        f"  if const.code = {codes - 1}",
        "    let const.code = const.code - 1",
        *("    " + line for line in code_bits(design)),
        *("    " + line for line in end_run("const.flow", 0, tune_low)),
        "  else",
        "    let const.code = const.code + 1",
        *("    " + line for line in code_bits(design)),
        *("    " + line for line in end_run("const.fhigh", 1, tune_high)),
        "  end",
        "  let const.seen[const.code] = 1",
        "end",
        "setplot const",
        "",
        "* least overlap of neighbouring codes that both oscillate",
        "let overlap = 1e9",
        "let k = 0",
        f"while k < {codes - 1}",
        "  if (seen[k] > 0) & (seen[k + 1] > 0) & (flow[k] > 0) & (fhigh[k + 1] > 0)",
        "    if fhigh[k + 1] - flow[k] < overlap",
        "      let overlap = fhigh[k + 1] - flow[k]",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "",
        "* without a covering code, the code that reaches the band's top gives the low",
        "* edge and the code that reaches its bottom the high edge, so both rows fail",
        "let live = 0",
        "let top = -1", "let bottom = -1", "let lowest = 1e9", "let highest = 0",
        "let k = 0",
        f"while k < {codes}",
        "  if (seen[k] > 0) & (flow[k] > 0) & (fhigh[k] > 0)",
        "    let live = live + 1",
        f"    if fhigh[k] >= {high_ghz:g}",
        "      let top = k",
        "    end",
        f"    if (flow[k] <= {low_ghz:g}) & (bottom < 0)",
        "      let bottom = k",
        "    end",
        "    if flow[k] < lowest",
        "      let lowest = flow[k]",
        "    end",
        "    if fhigh[k] > highest",
        "      let highest = fhigh[k]",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "if live = 0",
        "  echo tune: no code oscillates",
        "else",
        "  if best >= 0",
        "    let f_low = flow[best]", "    let f_high = fhigh[best]",
        "  else",
        "    let f_low = lowest", "    let f_high = highest",
        "    if top >= 0",
        "      let f_low = flow[top]",
        "    end",
        "    if bottom >= 0",
        "      let f_high = fhigh[bottom]",
        "    end",
        "  end",
        "  let kvco = 0",
        "  if best >= 0",
        f"    let kvco = (fhigh[best] - flow[best]) * 1000 / {tune_high - tune_low:g}",
        "  end",
        "  let overlap_mhz = overlap * 1000",
        "  if overlap > 1e8",
        "    echo tune: no two neighbouring codes oscillate",
        "  else",
        "    echo overlap_mhz = $&overlap_mhz",
        "  end",
        "  echo f_low_ghz = $&f_low", "  echo f_high_ghz = $&f_high",
        "  echo code = $&best", "  echo kvco_mhz_per_v = $&kvco", "  echo codes_run = $&runs",
        "end",
        *data,
        ".endc",
    ]
    return "\n".join(lines)


def tail_window():
    """The last CYCLES * 0.4 ns of the run, as the long form takes them from
    a tank that does not oscillate."""
    return ["let to = time[length(time) - 1]", f"let from = to - {CYCLES * 0.4:g}e-9"]


def window_measures(edge):
    """Swing, mean supply current and frequency of one band edge over the
    kicked run's window. A tank that does not oscillate is run from its kick
    for STEADY_NS, and they are taken over the tail of that run."""
    return [
        "if const.f > 0",
        "  let from = ta", "  let to = tb",
        "else",
        f"  {transient(STEADY_NS)}",
        "  let vd = v(OUTP) - v(OUTN)",
        *("  " + line for line in tail_window()),
        "end",
        "meas tran hi max vd from=$&from to=$&to",
        "meas tran lo min vd from=$&from to=$&to",
        "meas tran supply avg i(vvdd) from=$&from to=$&to",
        f"let const.swing{edge} = hi - lo",
        f"let const.current{edge} = -supply * 1000",
        f"let const.f{edge} = const.f",
        f"let const.lives{edge} = const.f gt 0",
    ]


def startup_run(design):
    """From a kick of STARTUP_KICK at Vtune 0, the time at which the
    differential voltage first reaches 0.9 of edge 0's steady peak, where
    the run stops. A tank that has not reached it by STARTUP_NS, or whose
    kicked run did not oscillate, takes edge 0's swing and current from the
    run's tail and fails as one that does not oscillate."""
    small = kick_ma(design, STARTUP_KICK)
    return [
        "let const.level = 1e3",
        "if const.lives0 > 0",
        "  let const.level = 0.45 * const.swing0",
        "end",
        "alter vtune dc = 0",
        f"alter @ikick[pulse] = [ 0 {small:.4g}m 0 5p 5p {KICK_PS - 5}p ]",
        "stop when v(VD) > $&const.level",
        transient(STARTUP_NS),
        "delete all",
        "let vd = v(OUTP) - v(OUTN)",
        "let ts = -1",
        "meas tran ts when vd=$&const.level rise=1",
        "let const.start = ts * 1e9",
        "if ts < 0",
        *("  " + line for line in tail_window()),
        "  meas tran hi max vd from=$&from to=$&to",
        "  meas tran lo min vd from=$&from to=$&to",
        "  meas tran supply avg i(vvdd) from=$&from to=$&to",
        "  let const.swing0 = hi - lo",
        "  let const.current0 = -supply * 1000",
        "  let const.lives0 = 0",
        "end",
    ]


def amp_text(design, data=()):
    """Each band edge from a kick near its swing; then the start-up time at
    edge 0 from a small kick."""
    lines = kicked_tank(design) + [
        "* the differential voltage, on which the start-up run stops",
        "evd VD 0 OUTP OUTN 1",
        "",
        ".control",
        "option klu",
        "set num_threads = 1",
        SAVED + " VD",
        "let f = 0", "let swing0 = 0", "let swing1 = 0", "let current0 = 0", "let current1 = 0",
        "let f0 = 0", "let f1 = 0", "let lives0 = 0", "let lives1 = 0", "let start = -1", "let level = 0",
        f"let code = {int(design['model']['tt']['bench_code'])}", "let bit = 0", "let bit_v = 0", "let vdd_v = 0",
        *kick_state(design),
        "op",
        "let const.vdd_v = v(VDD)",
        *code_bits(design),
        "* band edge 0: Vtune 0",
        *kicked_run(0, 0.0),
        *window_measures(0),
        "* band edge 1: Vtune 1.0 V",
        *kicked_run(1, 1.0),
        *window_measures(1),
        "* start-up at edge 0",
        *startup_run(design),
        "setplot const",
        "* the worse edge",
        "let worst = 0",
        "if swing1 < swing0",
        "  let worst = 1",
        "end",
        "let swing_vpp = swing0", "let f_ghz = f0",
        "if worst = 1",
        "  let swing_vpp = swing1", "  let f_ghz = f1",
        "end",
        "let core_ma = current0",
        "if current1 > current0",
        "  let core_ma = current1",
        "end",
        "echo swing_vpp = $&swing_vpp", "echo core_ma = $&core_ma",
        "echo swing_edge0_vpp = $&swing0", "echo swing_edge1_vpp = $&swing1",
        "echo core_edge0_ma = $&current0", "echo core_edge1_ma = $&current1",
        "if (lives0 > 0) & (lives1 > 0)",
        "  echo f_ghz = $&f_ghz", "  echo f_edge0_ghz = $&f0", "  echo f_edge1_ghz = $&f1",
        "else",
        "  echo amp: the tank does not oscillate at both band edges",
        "end",
        "if (lives0 > 0) & (start > 0)",
        "  echo start_ns = $&start",
        "end",
        *data,
        ".endc",
    ]
    return "\n".join(lines)


def push_text(design, data=()):
    """Band-centre frequency at the two supplies, the bank bits following
    the supply."""
    code = int(design["model"]["tt"]["bench_code"])
    lines = kicked_tank(design) + [
        "",
        ".control",
        "option klu",
        "set num_threads = 1",
        SAVED,
        "let f = 0", "let f0 = 0", "let f1 = 0",
        f"alter vtune dc = {PUSH_TUNE_V:g}",
    ]
    for index, supply in enumerate(PUSH_VDD):
        lines += [f"* VDD {supply:g} V",
                  f"alter vvdd dc = {supply:g}"]
        for bit in range(int(design["bank"]["bits"])):
            if code >> bit & 1:
                lines.append(f"alter vb{bit} dc = {supply:g}")
        lines += [transient(STEADY_NS), *steady_measures(SETTLE_NS), f"let const.f{index} = const.f"]
    spread = PUSH_VDD[1] - PUSH_VDD[0]
    lines += [
        "setplot const",
        "if (f0 > 0) & (f1 > 0)",
        f"  let pushing = abs(f1 - f0) * 1000 / {spread:g}",
        "  echo mhz_per_v = $&pushing",
        "  echo f_low_vdd_ghz = $&f0", "  echo f_high_vdd_ghz = $&f1",
        "else",
        "  echo push: the tank does not oscillate at both supplies",
        "end",
        *data,
        ".endc",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Impulse sensitivity and phase noise
# ------------------------------------------------------------------------------

# A pilot run of PILOT_CYCLES past the settling gives the period, so that the
# reference and the injected runs step at a STEP_SHARE-th of it. The share is
# not a whole number, because on a grid locked to the period every crossing
# and injection falls at the same place between two steps, and on the ideal
# tank at T/50 that alone moved single ISF samples by 0.4. The pilot also
# scales the charge kick to the swing it settles at, so that the reference is
# near its steady swing a few cycles after the start. Each injection is placed
# from the reference's own rising crossing and cycle, because the period
# drifts while the amplitude settles. An injection is a Gaussian one step
# wide, whose charge is its peak current times the step times sqrt(pi).
#
# Every run ends LATE_CYCLES after the last injection, so that the module can
# hold the phase read in the last window against one read later.
#
# The pn bench takes its two points at the band edges themselves. At the
# bench code, or the neighbouring code that reaches the band, a search on
# pilot runs finds the Vtune of each edge, and its last pilot serves that
# edge. Its frequencies are the simulated ones corrected for the warping of
# the trapezoidal rule, f = tan(pi f_sim h) / (pi h).
#
# The flicker corner is read at the 1 MHz offset itself, because MN1's gate
# filter passes MN0's flicker noise, mirrored 56 times, below about 8 kHz,
# and a corner read lower would carry it to the offset. The 1 ohm probes
# conduct only in the noise runs, through 1 F. In the transients they stand
# at 1e15 ohm and 1e-18 F, since a farad's companion conductance stalls the
# step control.
INJECTIONS           = 16
SPACING              = 6
INJECTION_START      = 6
FIRST_CYCLE          = 2
LATE_CYCLES          = 10
PILOT_CYCLES         = 6
STEP_SHARE           = 50.5
PILOT_MARGIN         = 1.25
SEARCH_STEPS         = 6
CODE_MOVES           = 2
DQ_SHARE             = 0.005
TRUNCATION_TOLERANCE = 20
NOISE_LOW_HZ         = 1.0e6
PROBE_OPEN           = 1.0e15
PROBE_BLOCK          = 1.0
PROBE_CUT            = 1.0e-18

# run: the nets that its charge leaves and enters; TAIL is the core's own
INJECTED = {"diff": ("OUTN", "OUTP"), "outp": ("OUTP", "XCORE.TAIL"), "tail": ("XCORE.TAIL", "VSS")}
PROBES   = {"diff": ("OUTP", "OUTN"), "outp": ("OUTP", "XCORE.TAIL"), "tail": ("XCORE.TAIL", "VSS")}

# A transient's operating point starts from the last solution, and at ss_cold
# two runs of one edge started 2.8e-5 rad apart from where the run before them
# had ended. Two operating points first bring every run's start to the same
# point to the last digits.
SAME_START = ["op", "destroy $curplot", "op", "destroy $curplot"]


def pilot_step_s(design):
    """The pilot's step, a STEP_SHARE-th of the model's shortest period at the
    bench's code with room for the model's error and the corners."""
    return 1 / (STEP_SHARE * PILOT_MARGIN * max(bench_ends_hz(design)))


def isf_charge_c(design):
    """DQ_SHARE of q_max = C_d V_d with the model's swing at tt."""
    model = design["model"]["tt"]
    frequency = float(model["f0_small_ghz"][0]) * 1e9
    inductance = spiral.current_sheet_h(spiral.from_design(design))
    c_diff = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    return DQ_SHARE * c_diff * float(model["swing_vpp"]) / 2


def isf_elements():
    """Injection sources and the noise probes. An injection is a Gaussian
    current of width isf_w about each time isf_tK, from a behavioural source,
    because a pulse source's breakpoints add steps that the reference lacks
    and move its crossings by about 1e-4 rad. The train of Gaussians is one
    node, so that it is worked out once a step for the three injections."""
    lines = ["* injection times, width and amplitudes, parked past the run"]
    lines += [f"vt{k} isf_t{k} 0 dc 1" for k in range(INJECTIONS)]
    lines += ["vw isf_w 0 dc 1e-12"] + [f"va{run} isf_a{run} 0 dc 0" for run in INJECTED]
    pulses = " + ".join(f"exp(-(time - v(isf_t{k})) * (time - v(isf_t{k})) / (v(isf_w) * v(isf_w)))"
                        for k in range(INJECTIONS))
    lines.append(f"bpulses isf_p 0 v = {pulses}")
    for run, (leave, enter) in INJECTED.items():
        lines.append(f"b{run} {leave} {enter} i = v(isf_a{run}) * v(isf_p)")
    lines.append("* noise probes and the noise runs' input")
    for probe, (plus, minus) in PROBES.items():
        lines += [f"rp{probe} {plus} p{probe} {PROBE_OPEN:g} noisy=0", f"cp{probe} p{probe} {minus} {PROBE_CUT:g}"]
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1 noisy=0"]
    return lines


def isf_noise(edge):
    """Short-circuit noise current of each probe at the pilot's f0 and at
    NOISE_LOW_HZ, in A^2/Hz, each with its per-device file. ngspice's noise
    analysis does not run under KLU, and saves nothing while a transient's
    save list stands."""
    lines = ["option sparse", "delete all", "save all"]
    for probe, (plus, _) in PROBES.items():
        lines += [f"alter rp{probe} = 1", f"alter cp{probe} = {PROBE_BLOCK:g}"]
        for key, hz in (("white", "$&const.f0"), ("low", f"{NOISE_LOW_HZ:g}")):
            lines += [f"noise v({plus},p{probe}) vnin lin 1 {hz} {hz} 1",
                      f"print all > isf_e{edge}_noise_{probe}_{key}.txt",
                      "let const.s = onoise_spectrum * onoise_spectrum",
                      f"echo isf: {edge} noise_{probe}_{key} $&const.s",
                      "destroy $curplot"]
        lines += [f"alter rp{probe} = {PROBE_OPEN:g}", f"alter cp{probe} = {PROBE_CUT:g}"]
    return lines + [f"echo isf: {edge} noise_low_hz {NOISE_LOW_HZ:g}"]


def bench_ends_hz(design):
    """The model's frequencies at tt of the bench's code at Vtune 0 and 1.0 V."""
    code = int(design["model"]["tt"]["bench_code"])
    return tuple(frequencies[code] * 1e9 for frequencies in end_frequencies(design))


def model_frequency_hz(design, tune):
    """The model's frequency at the bench's code, linear in Vtune."""
    low, high = bench_ends_hz(design)
    return low + (high - low) * tune


def pilot(design, tune):
    """One pilot run at the Vtune in const.tune: its period, its frequency
    corrected for the step, and the kick scaled by the swing it settles at
    over the first peak after the kick. A tank that does not oscillate leaves
    const.f at 0."""
    step = pilot_step_s(design)
    return [
        "alter vtune dc = $&const.tune",
        f"alter @ikick[pulse] = [ 0 $&const.kick 0 5p 5p {KICK_PS - 5}p ]",
        "delete all",
        "save OUTP OUTN",
        f"let const.pilot = {SETTLE_NS:g}e-9 + {PILOT_CYCLES + 1:g} / {model_frequency_hz(design, tune):.6g}",
        f"tran {step:.6g} $&const.pilot 0 {step:.6g}",
        "let vd = v(OUTP) - v(OUTN)",
        "let ta = -1", "let tb = -1", "let te = -1", "let early = 0", "let late = 0",
        f"meas tran ta when vd=0 rise=1 td={SETTLE_NS:g}n",
        f"meas tran te when vd=0 rise={PILOT_CYCLES} td={SETTLE_NS:g}n",
        f"meas tran tb when vd=0 rise={PILOT_CYCLES + 1} td={SETTLE_NS:g}n",
        "let const.f = 0",
        "if (ta > 0) & (te > ta) & (tb > te)",
        f"  let const.period = (tb - ta) / {PILOT_CYCLES}",
        f"  let const.f = tan(pi * {step:.6g} / const.period) / (pi * {step:.6g})",
        "  meas tran early max vd from=0 to=$&const.period",
        "  meas tran late max vd from=$&te to=$&tb",
        "  let const.kick = const.kick * late / early",
        "end",
        "destroy $curplot",
    ]


def search_names(edges):
    """The constants that the pilots and the search of that many band edges
    keep in the constants plot."""
    names = ["vdd_v", "bit", "bit_v", "code", "pilot", "period", "tune", "f", "kick", "searching", "moves", "fa",
             "fb", "reached", "lo", "flo", "hi", "fhi", "side"]
    return names + [f"{prefix}{edge}" for edge in range(edges) for prefix in ("tune", "found", "period", "kick")]


def search(design, edges, bench="pn", moves=CODE_MOVES):
    """Search of the Vtune of each band edge on pilot runs, the pilots'
    output headed by the bench's name. The ends first, at the bench code or
    at up to moves neighbouring codes when a band edge lies beyond them; then
    SEARCH_STEPS steps an edge of regula falsi that keeps the edge between two
    points and halves the weight of an end that stays (the Illinois rule),
    since the tuning curve is flat near Vtune 0. Leaves the bank at the code
    in const.code, each edge's Vtune, frequency, period and kick in
    const.tuneE, const.foundE, const.periodE and const.kickE, and
    const.reached at 0 when no code within reach covers the band."""
    codes = len(design["model"]["tt"]["f_low_ghz"])
    lines = ["* band edges: both ends of the code, moving code while an edge lies beyond them",
             "let const.searching = 1", "let const.moves = 0"]
    lines += ["while const.searching > 0",
              *("  " + line for line in code_bits(design)),
              "  let const.tune = 0",
              *("  " + line for line in pilot(design, 0.0)),
              "  let const.fa = const.f",
              "  let const.tune = 1",
              *("  " + line for line in pilot(design, 1.0)),
              "  let const.fb = const.f",
              "  let const.searching = 0",
              f"  if (const.fa > {edges[0]:.6g}) & (const.code < {codes - 1}) & (const.moves < {moves})",
              "    let const.code = const.code + 1",
              "    let const.moves = const.moves + 1",
              "    let const.searching = 1",
              "  else",
              f"    if (const.fb < {edges[-1]:.6g}) & (const.code > 0) & (const.moves < {moves})",
              "      let const.code = const.code - 1",
              "      let const.moves = const.moves + 1",
              "      let const.searching = 1",
              "    end",
              "  end",
              "end",
              f"let const.reached = (const.fa gt 0) & (const.fa le {edges[0]:.6g}) & (const.fb ge {edges[-1]:.6g})",
              f"echo {bench} search: code $&const.code with $&const.fa Hz at Vtune 0 and $&const.fb Hz at 1 V"]
    for edge, target in enumerate(edges):
        lines += [f"* band edge {edge}: {target / 1e9:g} GHz",
                  "if const.reached > 0",
                  "  let const.lo = 0", "  let const.flo = const.fa", "  let const.hi = 1", "  let const.fhi = const.fb",
                  "  let const.side = 0"]
        for _ in range(SEARCH_STEPS):
            lines += [f"  let const.tune = const.lo + ({target:.6g} - const.flo) * (const.hi - const.lo)"
                      " / (const.fhi - const.flo)",
                      *("  " + line for line in pilot(design, 0.5)),
                      f"  if const.f < {target:.6g}",
                      "    let const.lo = const.tune", "    let const.flo = const.f",
                      "    if const.side < 0",
                      f"      let const.fhi = {target:.6g} + (const.fhi - {target:.6g}) / 2",
                      "    end",
                      "    let const.side = -1",
                      "  else",
                      "    let const.hi = const.tune", "    let const.fhi = const.f",
                      "    if const.side > 0",
                      f"      let const.flo = {target:.6g} + (const.flo - {target:.6g}) / 2",
                      "    end",
                      "    let const.side = 1",
                      "  end"]
        lines += [f"  let const.tune{edge} = const.tune", f"  let const.found{edge} = const.f",
                  f"  let const.period{edge} = const.period", f"  let const.kick{edge} = const.kick",
                  f"  echo {bench} search: edge {edge} at $&const.tune V, $&const.f Hz",
                  "end"]
    return lines


def isf_edge(design, edge, tune=None, target=None):
    """Noise, reference and the three injected runs at one Vtune, after its
    pilot: at a fixed tune its own, at a band edge that of the search."""
    charge = isf_charge_c(design)
    inductance = spiral.current_sheet_h(spiral.from_design(design))
    last = FIRST_CYCLE + SPACING * (INJECTIONS - 1)
    lines = [f"* edge {edge}"]
    if tune is not None:
        lines += [f"let const.tune = {tune:g}", *pilot(design, tune)]
    else:
        lines += ["* the search's last pilot at this edge gives its period and kick",
                  f"let const.tune = const.tune{edge}", f"let const.period = const.period{edge}",
                  f"let const.kick = const.kick{edge}", "alter vtune dc = $&const.tune",
                  f"echo isf: {edge} code $&const.code",
                  f"echo isf: {edge} target_hz {target:.6g}",
                  f"echo isf: {edge} search_hz $&const.found{edge}"]
    lines += [f"echo isf: {edge} tune_v $&const.tune",
              f"echo isf: {edge} vdd_v $&const.vdd_v",
              f"echo isf: {edge} dq_c {charge:.6g}",
              f"echo isf: {edge} inductance_h {inductance:.6g}",
              "let const.f0 = 1 / const.period",
              f"let const.h = const.period / {STEP_SHARE:g}",
              f"let const.amp = {charge:.6g} / (const.h * sqrt(pi))",
              f"let const.first = {INJECTION_START} * const.period",
              f"echo isf: {edge} step_s $&const.h",
              *isf_noise(edge),
              "option klu",
              "* a step cut by the truncation error in one run and not in the reference",
              "* moves its later crossings by about 1e-4 rad at a 50th of the period",
              f"option trtol = {TRUNCATION_TOLERANCE:g}",
              f"alter @ikick[pulse] = [ 0 $&const.kick 0 5p 5p {KICK_PS - 5}p ]",
              "delete all",
              "save OUTP OUTN vvdd#branch",
              f"let const.stop = const.first + ({last} + {LATE_CYCLES} + 3/2) * const.period",
              "* reference: each injection is placed from its own rising crossing and cycle",
              *SAME_START,
              "tran $&const.h $&const.stop 0 $&const.h",
              "let vd = v(OUTP) - v(OUTN)",
              f"wrdata isf_e{edge}_ref.data vd"]
    for k in range(INJECTIONS):
        lines += [f"let const.slot = const.first + ({FIRST_CYCLE + SPACING * k} - 0.5) * const.period",
                  "let ta = -1", "let tb = -1",
                  "meas tran ta when vd=0 rise=1 td=$&const.slot",
                  "meas tran tb when vd=0 rise=2 td=$&const.slot",
                  f"let const.c{k} = ta + {k}/{INJECTIONS} * (tb - ta)",
                  f"alter vt{k} dc = $&const.c{k}",
                  f"echo isf: {edge} inject_{k}_s $&const.c{k}"]
        if k == 0:
            lines.append("let const.start = ta")
    lines += ["let supply = 0",
              f"let const.period = (ta - const.start) / {SPACING * (INJECTIONS - 1)}",
              "meas tran supply avg i(vvdd) from=$&const.first to=$&const.stop",
              "let const.supply = -supply",
              f"echo isf: {edge} period_s $&const.period",
              f"echo isf: {edge} supply_a $&const.supply",
              "destroy $curplot"]
    lines.append("alter vw dc = $&const.h")
    for run in INJECTED:
        lines += [f"* run {run}",
                  f"alter va{run} dc = $&const.amp",
                  *SAME_START,
                  "tran $&const.h $&const.stop 0 $&const.h",
                  "let vd = v(OUTP) - v(OUTN)",
                  f"wrdata isf_e{edge}_{run}.data vd",
                  "destroy $curplot",
                  f"alter va{run} dc = 0"]
    for k in range(INJECTIONS):
        lines.append(f"alter vt{k} dc = 1")
    return lines


def isf_deck(design, tunes=None, edges=None, data=()):
    """The ISF at fixed Vtunes, or at band edges found by the search."""
    names = search_names(len(edges or ())) + ["s", "h", "amp", "first", "f0", "stop", "supply", "slot", "start"]
    names += [f"c{k}" for k in range(INJECTIONS)]
    lines = kicked_tank(design) + isf_elements() + [
        "",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* a shift of 0.1 fs at 60 ns needs 12 digits of time",
        "set numdgt = 12",
        *(f"let {name} = 0" for name in names),
        f"let code = {int(design['model']['tt']['bench_code'])}",
        f"let kick = {kick_ma(design) * 1e-3:.6g}",
        "op",
        "let const.vdd_v = v(VDD)",
        "option klu",
        *code_bits(design),
    ]
    if edges is None:
        for edge, tune in enumerate(tunes):
            lines += isf_edge(design, edge, tune=tune)
    else:
        lines += search(design, edges)
        lines += ["if const.reached > 0"]
        for edge, target in enumerate(edges):
            lines += ["  " + line for line in isf_edge(design, edge, target=target)]
        lines += ["else",
                  "  echo pn: no code within reach covers the band over Vtune 0 to 1 V",
                  "end"]
    return "\n".join(lines + [*data, ".endc"])


def isf_text(design, data=()):
    """The three injections at band centre."""
    return isf_deck(design, tunes=(PUSH_TUNE_V,), data=data)


def pn_text(design, data=()):
    """The three injections at both band edges, which the search finds."""
    low_ghz, high_ghz = band(design)
    return isf_deck(design, edges=(low_ghz * 1e9, high_ghz * 1e9), data=data)


BENCHES = {"tb_op": op_text, "tb_leak": leak_text, "tb_tune": tune_text, "tb_amp": amp_text, "tb_push": push_text,
           "tb_isf": isf_text, "tb_pn": pn_text}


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
CURVE_STEP_V   = 0.1
CURVE_STOP_V   = 1.0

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
# is a parameter of the deck. The drawn core, as sign-off simulates it, and
# the gm cell as signoff extracts it come before the block that CACE
# netlists from the schematics, and ngspice keeps the first definition of a
# subcircuit, so CACE runs the drawn core: on the schematic core, which lacks
# the drawn capacitance, no code reaches the band at tt.
DRAWN = ("vco2g44_core.composed.spice", "vco2g44_gm.extracted.spice")


def cace_prologue(name):
    lines = ["* models, temperature and supply of the condition set",
             f".lib CACE{{PDK_ROOT}}/{LIBRARY} CACE{{corner}}",
             ".temp CACE{temperature}",
             ".param vdd = CACE{vdd}",
             "* the drawn core and gm cell ahead of the block as CACE netlists it,",
             "* and the spiral",
             *(f".include CACE{{root}}/build/{name}/{netlist}" for netlist in DRAWN),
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


def cace_scales(design):
    """Factor of each limited figure in a data row. CACE multiplies a limit
    by the prefix of its unit before it compares, so the row holds such a
    figure without the prefix, in GHz a row of Hz."""
    path = LIMITS / f"{design['name']}.limits.toml"
    scales = {}
    for row in read_rows(path):
        scale = float(spice_unit_convert((row["unit"], "1")))
        if scales.setdefault(row["figure"], scale) != scale:
            raise design_file.DesignError(f"{path}: the rows of {row['figure']} differ in the prefix of their unit")
    return scales


def cace_row(design, bench, vectors, measured):
    """One row of the bench's datasheet columns, each the deck's vector that
    vectors names. A deck that leaves a column unmeasured writes no row, and
    CACE then fails the run for its missing data file."""
    scales = cace_scales(design)
    lines, values = [], []
    for column in DATASHEET_BENCHES[bench].results:
        if column not in vectors:
            raise design_file.DesignError(f"the {bench} bench keeps no column {column} of the datasheet")
        vector = vectors[column]
        scale = scales.get(f"{bench}.{column}", 1.0)
        if scale != 1:
            lines.append(f"let cace_{column} = {vector} * {scale:g}")
            vector = f"cace_{column}"
        values.append(f"$&{vector}")
    return ["* one row for CACE in the datasheet's column order, limited figures in base units",
            f"if {measured}",
            *("  " + line for line in lines),
            f"  echo {' '.join(values)} > {CACE_DATA}",
            "else",
            f"  echo {bench}: a column is not measured, no row for CACE",
            "end"]


def cace_tune_text(design):
    vectors = {"f_low_ghz": "f_low", "f_high_ghz": "f_high", "code": "best", "kvco_mhz_per_v": "kvco",
               "overlap_mhz": "overlap_mhz"}
    data = cace_row(design, "tune", vectors, "(live > 0) & (overlap <= 1e8)")
    return cace_prologue(design["name"]) + tune_text(design, data=data)


def cace_amp_text(design):
    vectors = {"swing_vpp": "swing_vpp", "core_ma": "core_ma", "f_ghz": "f_ghz", "start_ns": "start"}
    data = cace_row(design, "amp", vectors, "(lives0 > 0) & (lives1 > 0) & (start > 0)")
    return cace_prologue(design["name"]) + amp_text(design, data=data)


def cace_push_text(design):
    data = cace_row(design, "push", {"mhz_per_v": "pushing"}, "(f0 > 0) & (f1 > 0)")
    return cace_prologue(design["name"]) + push_text(design, data=data)


def cace_tune_curve_text(design):
    """Frequency at each Vtune step, one row a step. The deck runs no code
    search and sets the bank to the datasheet's condition code, the code at
    which the benches start at tt (bench_code), which covers the band on the
    drawn core at tt (tests/test_benches.py); a search would triple the run."""
    if PLOTS["tuning_curve"].results != ("vtune_v", "f_ghz"):
        raise design_file.DesignError("the tuning curve keeps only the columns vtune_v and f_ghz")
    steps = round(CURVE_STOP_V / CURVE_STEP_V) + 1
    lines = kicked_tank(design) + [
        "",
        ".control",
        "option klu",
        "set num_threads = 1",
        "* the state lives in the constants plot, made before any analysis",
        "let code = CACE{code}",
        f"let curve = vector({steps}) * 0",
        "let step = 0", "let tune_v = 0", "let f_step = 0",
        "let f = 0", "let bit = 0", "let bit_v = 0", "let vdd_v = 0",
        "op",
        "let const.vdd_v = v(VDD)",
        *code_bits(design),
        f"while const.step < {steps}",
        f"  let const.tune_v = const.step * {CURVE_STEP_V:g}",
        "  alter vtune dc = $&const.tune_v",
        f"  {transient(STEADY_NS)}",
        *("  " + line for line in steady_measures(SETTLE_NS)),
        "  let const.curve[const.step] = const.f",
        "  let const.step = const.step + 1",
        "end",
        "setplot const",
        "echo code = $&code",
        "* rows for CACE only when the tank oscillates at every step",
        "if vecmin(curve) > 0",
        "  let step = 0",
        f"  while step < {steps}",
        f"    let tune_v = step * {CURVE_STEP_V:g}",
        "    let f_step = curve[step]",
        f"    echo $&tune_v $&f_step >> {CACE_DATA}",
        "    let step = step + 1",
        "  end",
        "else",
        "  echo tune curve: the tank stops at a Vtune step, no rows for CACE",
        "end",
        ".endc",
    ]
    return cace_prologue(design["name"]) + "\n".join(lines)


CACE_BENCHES = {"tb_op": cace_op_text, "tb_leak": cace_leak_text, "tb_tune": cace_tune_text,
                "tb_amp": cace_amp_text, "tb_push": cace_push_text, "tb_tune_curve": cace_tune_curve_text}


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

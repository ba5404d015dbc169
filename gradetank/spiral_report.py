# ==============================================================================
# spiral_report.py  spiral summary, reference point and Q plot
# ==============================================================================

import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from gradetank import spiral
from gradetank.spiral import FREQUENCY, SpiralError, Stack

REFERENCE = "tests/fixtures/spiral_l6n2.toml"

# sizes around the 4 to 6 nH and 300 to 450 um that the plan expects
PLAN_SIZES = ((300, 8, 2, 3), (330, 8, 3, 3), (360, 10, 3, 3), (400, 12, 3, 2), (420, 10, 3, 3),
              (450, 14, 3, 2))


def design_spiral_like(outer, width, spacing, turns):
    return spiral.Spiral(outer, width, spacing, turns, width, 2 * width + spacing, 16)


# ------------------------------------------------------------------------------
# Reference point
# ------------------------------------------------------------------------------

def load_reference(path=REFERENCE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        geometry, stack, measured = data["geometry"], dict(data["stack"]), data["measured"]
        temp = float(stack.pop("temp"))
        shape = geometry.get("shape", "octagon")
        model = spiral.Spiral(**{key: geometry[key] for key in spiral.SPIRAL_KEYS}, shape=shape)
        stack = Stack(name=str(data["name"]), tnom=temp, **stack)
        points = [(str(row["quantity"]), float(row["ghz"]), float(row["value"])) for row in measured]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpiralError(f"{path}: unusable reference ({type(error).__name__}: {error})") from None
    if not points or any(quantity not in ("L", "Q") or not ghz > 0 or not value > 0
                         for quantity, ghz, value in points):
        raise SpiralError(f"{path}: measured rows need a quantity L or Q, a frequency and a value above zero")
    return model, stack, temp, points


def reference_rows(path=REFERENCE):
    """(quantity, GHz, measured, model, error) for each measured point."""
    model, stack, temp, points = load_reference(path)
    rows = []
    for quantity, ghz, measured in points:
        frequency = ghz * 1e9
        values = spiral.elements(model, stack, temp, frequency)
        if quantity == "L":
            figure = spiral.effective_inductance_h(values, frequency) * 1e9
        else:
            figure = spiral.quality(values, frequency)
        rows.append((quantity, ghz, measured, figure, figure / measured - 1))
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def figures(model, stack, temp, frequency=FREQUENCY):
    values = spiral.elements(model, stack, temp, frequency)
    return {
        "L nH": values.inductance_h * 1e9,
        "R ohm": values.series_ohm,
        "Cox fF": values.oxide_f * 1e15,
        "Cunder fF": values.underpass_f * 1e15,
        "Rsub ohm": values.substrate_ohm,
        "Csub fF": values.substrate_f * 1e15,
        "Q": spiral.quality(values, frequency),
        "Q lossless sub": spiral.quality(values, frequency, substrate=False),
        "SRF GHz": spiral.self_resonance_hz(values) / 1e9,
    }


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(rows_item) + " |" for rows_item in rows]
    return lines


def write(design, corners, stacks, report, plot=None, reference=REFERENCE):
    model = spiral.from_design(design)
    lines = ["# Run spiral", "",
             "Made by `gradetank spiral` from designs/vco2g44/design.toml and the corners of "
             "signoff/vco2g44.limits.toml,",
             f"with the closed-form model of gradetank/spiral.py at {FREQUENCY / 1e9:g} GHz. No field solver "
             "was run.", "",
             f"The design's spiral is {'an' if model.shape == 'octagon' else 'a'} {model.shape} of {model.outer_um:g} um, {model.turns} turns of "
             f"{model.width_um:g} um at {model.spacing_um:g} um spacing (inner diameter {model.inner_um:g} um, "
             f"area {model.area_um2:g} um2). Its figures at each corner are these.", ""]
    keys = list(figures(model, stacks[corners[0].name], corners[0].temp))
    rows = []
    for corner in corners:
        found = figures(model, stacks[corner.name], corner.temp)
        rows.append([corner.name] + [f"{found[key]:.4g}" for key in keys])
    lines += table(["corner", *keys], rows)
    lines += ["", "Q lossless sub takes the oxide capacitance straight to a lossless ground, so it leaves out the "
              "substrate loss but keeps the capacitance."]

    tt = next(corner for corner in corners if corner.name == "tt")
    hot = next((corner for corner in corners if corner.name == "ss_hot"), tt)
    lines += ["", f"Sizes around the plan's 4 to 6 nH and 300 to 450 um, with underpasses as wide as the trace, at "
              f"tt ({tt.temp:g} C) and {hot.name} ({hot.temp:g} C), are these.", ""]
    rows = []
    for outer, width, spacing, turns in PLAN_SIZES:
        candidate = design_spiral_like(outer, width, spacing, turns)
        cool, warm = figures(candidate, stacks[tt.name], tt.temp), figures(candidate, stacks[hot.name], hot.temp)
        rows.append([f"{outer} / {width} / {spacing:g} / {turns}", f"{cool['L nH']:.3g}",
                     f"{spiral.wheeler_h(candidate) * 1e9:.3g}", f"{cool['R ohm']:.3g}", f"{warm['R ohm']:.3g}",
                     f"{cool['Cox fF']:.0f}", f"{cool['Q']:.2f}", f"{cool['Q lossless sub']:.2f}", f"{warm['Q']:.2f}",
                     f"{warm['Q lossless sub']:.2f}"])
    lines += table(["outer / W / S um / turns", "L nH", "L Wheeler nH", "R tt", f"R {hot.name}", "Cox fF",
                    "Q tt", "Q tt lossless sub", f"Q {hot.name}", f"Q {hot.name} lossless sub"], rows)

    lines += ["", f"The substrate resistivity is an assumption, because the kit does not state it. The design's "
              f"Q at tt and {hot.name} with other resistivities and substrate depths is this.", ""]
    rows = []
    for ohm_cm in (1.0, 10.0, 50.0):
        for depth in (0.5, 1.0, 2.0):
            row = [f"{ohm_cm:g}", f"{depth:g}"]
            for corner in (tt, hot):
                stack = replace(stacks[corner.name], substrate_ohm_cm=ohm_cm)
                values = spiral.elements(model, stack, corner.temp, depth_um=depth * model.mean_um / 2)
                row.append(f"{spiral.quality(values):.2f}")
            rows.append(row)
    lines += table(["ohm cm", "depth / mean radius", "Q tt", f"Q {hot.name}"], rows)

    lines += ["", "The model against the published spiral of tests/fixtures/spiral_l6n2.toml (IHP SG13G2 L6n2, "
              "measured), with that chip's stack, is this. L is in nH.", ""]
    rows = [[quantity, f"{ghz:g}", f"{measured:.3g}", f"{figure:.3g}", f"{100 * error:+.1f} %"]
            for quantity, ghz, measured, figure, error in reference_rows(reference)]
    lines += table(["quantity", "GHz", "measured", "model", "error"], rows)
    reference_model, reference_stack, temp, _ = load_reference(reference)
    srf = spiral.self_resonance_hz(spiral.elements(reference_model, reference_stack, temp)) / 1e9
    lines += ["", f"The model puts the reference spiral's self-resonance at {srf:.1f} GHz, against the measured "
              "11.07 GHz, because it has no capacitance between neighbouring turns.", ""]

    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text("\n".join(lines))
    if plot:
        draw(model, stacks[tt.name], tt, reference, plot)


def draw(model, stack, corner, reference, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(0.2e9, 14e9, 300)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    # the crowding factor is evaluated at each frequency
    values = [spiral.elements(model, stack, corner.temp, f) for f in frequency]
    axis.plot(frequency / 1e9, [spiral.quality(v, f) for v, f in zip(values, frequency)],
              label=f"vco2g44 spiral, {corner.name}")
    axis.plot(frequency / 1e9, [spiral.quality(v, f, substrate=False) for v, f in zip(values, frequency)], "--",
              label="the same, lossless substrate")

    reference_model, reference_stack, temp, points = load_reference(reference)
    q = [spiral.quality(spiral.elements(reference_model, reference_stack, temp, f), f) for f in frequency]
    axis.plot(frequency / 1e9, q, ":", label="model of IHP L6n2")
    measured = [(ghz, value) for quantity, ghz, value in points if quantity == "Q"]
    axis.plot(*zip(*measured), "o", label="IHP L6n2 measured")
    axis.axvline(FREQUENCY / 1e9, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential Q")
    axis.set_ylim(0, 20)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)

# ==============================================================================
# core_netlist.py  core netlist from its cells' extracted netlists
# ==============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

from gradetank import design as design_file, extraction, gm_admittance, reduction, tables

CORE  = "vco2g44_core"
CELLS = ("vco2g44_gm", "vco2g44_tank", "vco2g44_bias")

# what a routing capacitor must reach to be kept, and the largest share of the
# core's capacitance that the composition may leave out, where the routing
# shields a cell's wiring or reaches a cell's inner net
SMALLEST_F     = 1e-18
LEFT_OUT_LIMIT = 0.01


class NetlistError(Exception):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix, such as 1.39656k or 5.6f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def joined_lines(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name, where):
    """(ports, body lines) of a subcircuit, names compared without case."""
    lines = joined_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"
                  and line.split()[1].lower() == name.lower()), None)
    if start is None:
        raise NetlistError(f"{where}: no subcircuit {name}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise NetlistError(f"{where}: {name} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def capacitors(body, where):
    """Capacitance of each pair of nets, in farads, keyed by the two names in
    lower case and in order."""
    found = {}
    for line in body:
        if not line[:1].lower() == "c":
            continue
        words = line.split()
        try:
            value = spice_number(words[3])
        except (IndexError, ValueError):
            raise NetlistError(f"{where}: '{line}' is not 'C a b farads'") from None
        if len(words) != 4 or value < 0:
            raise NetlistError(f"{where}: '{line}' is not 'C a b farads'")
        pair = tuple(sorted((words[1].lower(), words[2].lower())))
        if pair[0] != pair[1]:
            found[pair] = found.get(pair, 0.0) + value
    return found


def instances(body, cells, where):
    """{instance: (cell, [nets])} of the schematic core's cell instances."""
    found = {}
    for line in body:
        words = line.split()
        if words[0][:1].lower() == "x" and words[-1].lower() in cells:
            found[words[0]] = (words[-1].lower(), words[1:-1])
    if sorted(cell for cell, _ in found.values()) != sorted(cells):
        raise NetlistError(f"{where}: the core places {sorted(found.values())}, not one each of {sorted(cells)}")
    return found


# ------------------------------------------------------------------------------
# Parallel devices
# ------------------------------------------------------------------------------

# Magic gives every finger of a transistor its own line. Fingers on the same
# nets are one device of nf fingers in the simulation, as the schematic draws
# them, which keeps each time step's device count near the schematic's: the
# bias cell's mirror alone is 245 lines. Varactors stay one line each: one
# of vm units would draw a single mismatch sample for all of them, and
# sign-off's match does not count vm.
MOS       = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MOS_SUMS  = ("w", "ad", "as", "pd", "ps")


def parameters(words, where):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        try:
            found[key.lower()] = spice_number(value)
        except ValueError:
            raise NetlistError(f"{where}: '{word}' is not a numeric parameter") from None
        if not equals:
            raise NetlistError(f"{where}: '{word}' is not a numeric parameter")
    return found


def number_text(value):
    return f"{value:.6g}"


def merged(body, where):
    """The body with parallel transistor fingers joined as one of nf fingers,
    their widths, areas and perimeters added. Sources and drains may be
    swapped between fingers."""
    groups, order, kept = {}, [], []
    for line in body:
        words = line.split()
        model = next((word for word in words if word.lower() in MOS), None)
        if words[0][:1].lower() != "x" or model is None:
            kept.append(line)
            continue
        at = words.index(model)
        nets, values = words[1:at], parameters(words[at + 1:], f"{where}: {words[0]}")
        if len(nets) != 4 or not {"w", "l"} <= set(values):
            raise NetlistError(f"{where}: '{line}' is not 'X d g s b model w= l= ...'")
        width = values["w"] / values.get("nf", 1)
        key = (model, nets[1], nets[3], frozenset((nets[0], nets[2])), values["l"], round(width, 6))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((words[0], nets, values))
    for key in order:
        name, nets, first = groups[key][0]
        total = dict.fromkeys(MOS_SUMS, 0.0)
        fingers = 0
        for _, finger_nets, values in groups[key]:
            swapped = finger_nets[0] != nets[0]
            for item in MOS_SUMS:
                source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if swapped else item
                total[item] += values.get(source, 0.0)
            fingers += values.get("nf", 1)
        sums = " ".join(f"{item}={number_text(total[item])}" for item in MOS_SUMS)
        kept.append(f"{name} {' '.join(nets)} {key[0]} {sums} l={number_text(first['l'])} nf={number_text(fingers)}")
    return kept


# ------------------------------------------------------------------------------
# Resistance network
# ------------------------------------------------------------------------------

# The gm cell's rc extraction is a mesh of some 1,600 resistors, most of them
# far larger than the paths beside them, which fills every matrix factor of
# a transient. Its network is reduced, and gm_admittance holds the reduced
# cell to the full one.
REDUCED = "vco2g44_gm"


def element_nodes(line, where):
    """The nodes of a capacitor or subcircuit line."""
    words = line.split()
    kind = words[0][:1].lower()
    if kind == "c" and len(words) == 4:
        return words[1:3]
    if kind == "x":
        at = max((k for k, word in enumerate(words) if "=" not in word), default=0)
        if at >= 2:
            return words[1:at]
    raise NetlistError(f"{where}: '{line}' is not a resistor, capacitor or subcircuit line")


def terminal_classes(others, piece_of, where):
    """{node: class} of transistor terminals that serve one role alone. A
    class is the gate or the diffusions of one kind of finger on one piece of
    wiring, or every body terminal of a piece, whose currents are small.
    Terminals of capacitors and other devices keep their own nodes."""
    found, alone = {}, set()
    kinds = {}
    for line in others:
        words = line.split()
        model = next((word for word in words if word.lower() in MOS), None)
        if words[0][:1].lower() != "x" or model is None:
            alone.update(element_nodes(line, where))
            continue
        at = words.index(model)
        nets, values = words[1:at], parameters(words[at + 1:], f"{where}: {words[0]}")
        if len(nets) != 4 or not {"w", "l"} <= set(values):
            raise NetlistError(f"{where}: '{line}' is not 'X d g s b model w= l= ...'")
        drain, gate, source, body = (piece_of.get(net, net) for net in nets)
        kind = (model.lower(), round(values["l"], 6), round(values["w"] / values.get("nf", 1), 6), gate, body,
                tuple(sorted((drain, source))))
        kinds[words[0]] = (kind, nets)
    order = sorted(set(kind for kind, _ in kinds.values()))
    for kind, (drain, gate, source, body) in kinds.values():
        index = order.index(kind)
        for net, label in ((gate, f"gate{index}"), (drain, f"diffusion{index}"), (source, f"diffusion{index}"),
                           (body, "body")):
            found.setdefault(net, set()).add(label)
    return {net: labels.pop() for net, labels in found.items() if len(labels) == 1 and net not in alone}


def reduced_network(ports, body, where):
    """The body with its resistance network reduced: the nodes that touch
    only resistors eliminated exactly, each class of transistor terminals
    joined as one node, and negligible resistors dropped. Fingers keep a
    line each. Returns the body and a summary, or the body and None when it
    holds no resistor."""
    conductances, others = {}, []
    for line in body:
        words = line.split()
        if words[0][:1].lower() != "r":
            others.append(line)
            continue
        try:
            value = spice_number(words[3])
        except (IndexError, ValueError):
            raise NetlistError(f"{where}: '{line}' is not 'R a b ohms'") from None
        if len(words) != 4 or value <= 0:
            raise NetlistError(f"{where}: '{line}' is not 'R a b ohms'")
        if words[1] != words[2]:
            pair = tuple(sorted(words[1:3]))
            conductances[pair] = conductances.get(pair, 0.0) + 1 / value
    if not conductances:
        return body, None

    terminals = [element_nodes(line, where) for line in others]
    kept = set(ports).union(*terminals)
    piece_of = {}
    for piece in reduction.components(reduction.adjacency(conductances)):
        name = next((node for node in piece if node in ports), piece[0])
        piece_of.update(dict.fromkeys(piece, name))
    classes = terminal_classes(others, piece_of, where)
    exact = reduction.eliminate(conductances, kept)
    try:
        joined, renamed, negative_share = reduction.grouped(exact, set(ports), classes)
    except reduction.ReductionError as error:
        raise NetlistError(f"{where}: {error}") from None
    final = reduction.negligible(joined)

    lines = []
    for line, nodes in zip(others, terminals):
        words = line.split()
        moved = [renamed.get(node, node) for node in nodes]
        if words[0][:1].lower() == "c" and moved[0] == moved[1]:
            continue
        lines.append(" ".join([words[0], *moved, *words[1 + len(nodes):]]))
    for index, ((a, b), value) in enumerate(final.items()):
        lines.append(f"Rr{index} {a} {b} {1 / value:.6g}")
    before = set(piece_of) | set().union(*terminals)
    after = {node for pair in final for node in pair} | {renamed.get(node, node) for nodes in terminals
                                                          for node in nodes}
    report = {"resistors_before": len(body) - len(others), "resistors": len(final),
              "nodes_before": len(before - set(ports)), "nodes": len(after - set(ports)),
              "negative_share": negative_share}
    return lines, report


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def core_name(instance, ports, nets, net):
    """A cell's net as the flat core names it: the core's net on a port, else
    the instance's name joined to the net's."""
    for port, outer in zip(ports, nets):
        if port.lower() == net:
            return outer.lower()
    return f"{instance.lower()}_{net}"


def routing(core_caps, cell_caps):
    """The core's own capacitors: the flat core's pairs less what its cells
    hold on the same pairs. cell_caps holds each cell's pairs in the core's
    names. Returns the kept pairs and the capacitance that the routing shields
    from the cells, where a pair holds less in the core than in its cells."""
    held = {}
    for caps in cell_caps:
        for pair, value in caps.items():
            held[pair] = held.get(pair, 0.0) + value
    kept, shielded = {}, 0.0
    for pair in sorted(set(core_caps) | set(held)):
        residual = core_caps.get(pair, 0.0) - held.get(pair, 0.0)
        if residual >= SMALLEST_F:
            kept[pair] = residual
        elif residual < 0:
            shielded -= residual
    return kept, shielded


def differential_ff(caps, plus="outp", minus="outn"):
    """Differential capacitance of capacitors between the tank nodes, with
    every other net at AC ground: the cross terms whole, each node's others
    a quarter."""
    across = caps.get(tuple(sorted((plus, minus))), 0.0)
    others = sum(value for pair, value in caps.items()
                 if (plus in pair or minus in pair) and set(pair) != {plus, minus})
    return (across + others / 4) * 1e15


# ------------------------------------------------------------------------------
# Composition
# ------------------------------------------------------------------------------

def compose(schematic_text, core_c_text, cells_c_texts, cells_texts):
    """The core as its cells' extracted netlists, placed as in its schematic,
    with its own routing capacitors. cells_c_texts holds each cell's
    capacitance-only extraction, which the flat core's is compared with, and
    cells_texts the netlists that the core places, with sign-off's own
    parasitics setting."""
    ports, body = subcircuit(schematic_text, CORE, "core schematic")
    placed = instances(body, [name.lower() for name in cells_texts], "core schematic")
    core_ports, core_body = subcircuit(core_c_text, CORE, "core extraction")
    if [port.lower() for port in core_ports] != [port.lower() for port in ports]:
        raise NetlistError(f"core extraction: ports {core_ports}, the schematic has {ports}")
    core_caps = capacitors(core_body, "core extraction")

    cell_caps = []
    for instance, (cell, nets) in placed.items():
        cell_ports, cell_body = subcircuit(cells_c_texts[cell], cell, f"{cell} extraction")
        if len(cell_ports) != len(nets):
            raise NetlistError(f"{cell} extraction: {len(cell_ports)} ports, the core connects {len(nets)}")
        cell_caps.append({tuple(sorted(core_name(instance, cell_ports, nets, net) for net in pair)): value
                          for pair, value in capacitors(cell_body, f"{cell} extraction").items()})
    kept, shielded = routing(core_caps, cell_caps)
    # A cell's inner net is out of the core's reach, so what the routing adds
    # there is left out and counted with the shielded part.
    names = {net.lower(): net for net in ports}
    for instance, (cell, nets) in placed.items():
        names.update({net.lower(): net for net in nets})
    inner = {pair: value for pair, value in kept.items() if not set(pair) <= set(names)}
    kept = {pair: value for pair, value in kept.items() if pair not in inner}
    left_out = shielded + sum(inner.values())

    wiring = sum(core_caps.values())
    if wiring <= 0:
        raise NetlistError("core extraction: no capacitance")
    if left_out > LEFT_OUT_LIMIT * wiring:
        raise NetlistError(f"{left_out * 1e15:.2f} fF of the core's routing is shielded or on its cells' inner "
                           f"nets, more than {100 * LEFT_OUT_LIMIT:g}% of the core's {wiring * 1e15:.1f} fF")

    lines = [f"* {CORE}: its cells' extracted netlists and its own routing",
             f".subckt {CORE} {' '.join(ports)}"]
    for instance, (cell, nets) in placed.items():
        lines.append(f"{instance} {' '.join(nets)} {cell}_in_core")
    for index, (pair, value) in enumerate(kept.items()):
        lines.append(f"Cr{index} {names[pair[0]]} {names[pair[1]]} {value:.6g}")
    lines.append(f".ends {CORE}")
    devices, reduced = 0, None
    for cell, text in cells_texts.items():
        cell_ports, cell_body = subcircuit(text, cell, f"{cell} netlist")
        cell_body = merged(cell_body, f"{cell} netlist")
        if cell == REDUCED:
            full = cell_body
            cell_body, summary = reduced_network(cell_ports, cell_body, f"{cell} netlist")
            if summary is not None:
                reduced = {**summary, "full": (cell_ports, full), "reduced": (cell_ports, cell_body)}
        devices += sum(1 for line in cell_body if line[:1].lower() == "x")
        lines += ["", f".subckt {cell}_in_core {' '.join(cell_ports)}", *cell_body, f".ends {cell}_in_core"]
    report = {"routing_ff": sum(kept.values()) * 1e15, "left_out_ff": left_out * 1e15,
              "core_ff": wiring * 1e15, "c_diff_ff": differential_ff(kept), "capacitors": len(kept),
              "devices": devices, "reduced": reduced}
    return "\n".join(lines) + "\n", report


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None


def signoff_cells(config):
    """{cell: (ports, parasitics)} of a sign-off configuration."""
    try:
        cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"{config}: {error}") from None
    found = {}
    for cell in cells:
        if isinstance(cell, dict) and isinstance(cell.get("name"), str) and isinstance(cell.get("ports"), str):
            # signoff's own default is "c"
            found[cell["name"]] = (cell["ports"], cell.get("parasitics", "c"))
    return found


def build(config, limits, design, build_folder, out):
    """Extracts the core and its cells and writes the composed netlist once
    the reduced gm cell holds to the full one."""
    cells = signoff_cells(config)
    missing = [name for name in (CORE, *CELLS) if name not in cells]
    if missing:
        raise NetlistError(f"{config}: no [[cell]] with ports for {', '.join(missing)}")
    folder = Path(build_folder).resolve() / "core_netlist"
    folder.mkdir(parents=True, exist_ok=True)

    def extracted(cell, setting):
        ports, _ = cells[cell]
        try:
            return read(extraction.extract_cell(limits, cell, ports, setting, Path(build_folder) / "gds" / f"{cell}.gds",
                                                Path(build_folder) / "xschem" / f"{cell}.spice", folder,
                                                f"{cell}.{setting}.spice"))
        except extraction.ExtractionError as error:
            raise NetlistError(str(error)) from None

    core_c = extracted(CORE, "c")
    cells_c = {cell: extracted(cell, "c") for cell in CELLS}
    placed = {cell: cells_c[cell] if cells[cell][1] == "c" else extracted(cell, cells[cell][1]) for cell in CELLS}
    text, report = compose(read(Path(build_folder) / "xschem" / f"{CORE}.spice"), core_c, cells_c, placed)

    # a stale netlist must not outlive a failed check
    Path(out).unlink(missing_ok=True)
    if report["reduced"] is not None:
        try:
            corner = {item.name: item for item in tables.read_corners(limits)}["tt"]
            report["admittance"] = gm_admittance.check({name: report["reduced"][name] for name in ("full", "reduced")},
                                                       corner, design_file.load(design), folder / "admittance")
        except (KeyError, tables.TableError, design_file.DesignError, gm_admittance.AdmittanceError) as error:
            raise NetlistError(f"gm admittance: {error}") from None
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gradetank.core_netlist")
    parser.add_argument("--config", default="signoff/vco2g44.toml")
    parser.add_argument("--limits", default="signoff/vco2g44.limits.toml")
    parser.add_argument("--design", default="designs/vco2g44/design.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="build/vco2g44/vco2g44_core.composed.spice")
    args = parser.parse_args(argv)
    try:
        report = build(args.config, args.limits, args.design, args.build, args.out)
    except NetlistError as error:
        print(f"core-netlist: {error}")
        return 1
    reduced = report["reduced"]
    if reduced is not None:
        print(f"core-netlist: {REDUCED} reduced from {reduced['resistors_before']} resistors on "
              f"{reduced['nodes_before']} inner nodes to {reduced['resistors']} on {reduced['nodes']}, negative "
              f"couplings of up to {100 * reduced['negative_share']:.1f}% of a node's own conductance dropped")
        print(f"core-netlist: {REDUCED} admittance at tt, reduced against full, errors of |Y| within "
              f"{100 * gm_admittance.LIMIT:g}%")
        print(gm_admittance.table(report["admittance"]))
    print(f"core-netlist: {args.out}, routing {report['routing_ff']:.2f} fF in {report['capacitors']} capacitors "
          f"of the core's {report['core_ff']:.1f} fF, {report['left_out_ff']:.2f} fF left out, "
          f"differential {report['c_diff_ff']:.2f} fF, {report['devices']} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

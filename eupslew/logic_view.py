# ==============================================================================
# logic_view.py  clock generator as XSPICE logic with Liberty delays
# ==============================================================================

# The kit's cell models switch in zero time, so the view takes every delay
# from the Liberty tables instead. Each instance gets the cell's own
# cell_rise and cell_fall at the load that its fanout pins and the external
# loads give it, and at the input transition that its driver gives. Where a
# cell has several arcs to an output edge, the fastest is taken, because an
# XSPICE gate holds one rise and one fall delay and the shorter one keeps the
# modelled non-overlap no longer than the real one.

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "eupslew_clkgen.spice"
CELL    = "eupslew_clkgen"
VIEW    = "eupslew_clkgen_logic"
COMMAND = "python3 -m eupslew.logic_view OUTDIR"

LIBERTY_FOLDER = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
KIT_NETLIST    = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                      "sg13g2_stdcell.spice")

# ------------------------------------------------------------------------------
# Processes
# ------------------------------------------------------------------------------

PROCESSES = {
    "tt": ("sg13g2_stdcell_typ_1p20V_25C.lib",   1.20),
    "ss": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.08),
    "ff": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 1.32),
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

SUPPLIES = ("vdd", "vss")
INPUTS   = ("clk", "rst_n", "pd")
OUTPUTS  = ("phi_rst", "phi_rst_b", "phi_int", "phi_int_b", "sleep", "sleep_b")

# external loads on the outputs, in F
EXTERNAL_LOADS = {
    "phi_rst":   30e-15,
    "phi_rst_b": 30e-15,
    "phi_int":   100e-15,
    "phi_int_b": 45e-15,
    "sleep":     45e-15,
    "sleep_b":   45e-15,
}

# Inputs are taken to arrive as a 1 ns full-swing ramp, which is 0.6 ns
# between the Liberty's 20 % and 80 % thresholds.
INPUT_RAMP = 1e-9

# The bridges' own delay is kept far below any cell delay. XSPICE refuses a
# zero delay, and the adc_bridge default of 1 ns would shift every input.
BRIDGE_DELAY = 1e-12

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

# XSPICE model, input ports in XSPICE order (a leading ~ inverts) and outputs.
CELLS = {
    "sg13g2_inv_1":         ("d_inverter", ("A",),        ("Y",)),
    "sg13g2_buf_1":         ("d_buffer",   ("A",),        ("X",)),
    "sg13g2_buf_2":         ("d_buffer",   ("A",),        ("X",)),
    "sg13g2_dlygate4sd3_1": ("d_buffer",   ("A",),        ("X",)),
    "sg13g2_nor2_1":        ("d_nor",      ("A", "B"),    ("Y",)),
    "sg13g2_nand2b_1":      ("d_nand",     ("~A_N", "B"), ("Y",)),
    "sg13g2_dfrbp_1":       ("d_dff",      ("D", "CLK", None, "~RESET_B"), ("Q", "Q_N")),
}

# The flip-flop starts with sleep low.
FLOP_INITIAL = 0


class LogicViewError(Exception):
    """An input that the view cannot be built from."""


# ------------------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------------------

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+',
                   re.S)


class Group:
    """A Liberty group: its kind, its arguments, attributes and subgroups."""

    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text, source):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise LogicViewError(f"{source}: cannot read the Liberty text at offset {position}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith(("/*", "//", "\\")):
            continue
        yield token[1:-1] if token.startswith('"') else token
    if position != len(text):
        raise LogicViewError(f"{source}: cannot read the Liberty text at offset {position}")


def parse_liberty(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LogicViewError(f"Liberty file {path} is missing")
    stream = list(tokens(path.read_text(errors="replace"), path))
    stack = [Group("file", [])]
    index = 0

    def take():
        nonlocal index
        if index >= len(stream):
            raise LogicViewError(f"{path}: Liberty text ends inside a group")
        index += 1
        return stream[index - 1]

    while index < len(stream):
        word = take()
        if word == "}":
            if len(stack) == 1:
                raise LogicViewError(f"{path}: unbalanced closing brace")
            stack.pop()
            continue
        mark = take()
        if mark == ":":
            words = []
            while (token := take()) != ";":
                words.append(token)
            value = " ".join(words)
            stack[-1].attributes[word] = value
        elif mark == "(":
            arguments = []
            while (token := take()) != ")":
                if token != ",":
                    arguments.append(token)
            after = take()
            if after == "{":
                group = Group(word, arguments)
                stack[-1].groups.append(group)
                stack.append(group)
            elif after == ";":
                stack[-1].attributes.setdefault(word, arguments)
            else:
                raise LogicViewError(f"{path}: unexpected '{after}' after {word}(...)")
        else:
            raise LogicViewError(f"{path}: unexpected '{mark}' after '{word}'")

    if len(stack) != 1:
        raise LogicViewError(f"{path}: Liberty text ends inside a group")
    libraries = stack[0].children("library")
    if len(libraries) != 1:
        raise LogicViewError(f"{path}: holds {len(libraries)} library groups, expected one")
    return libraries[0]


def numbers(text, what):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise LogicViewError(f"{what}: cannot read the numbers '{text}'") from None


class Table:
    """An NLDM table over input transition (index_1) and output load (index_2)."""

    def __init__(self, group, what):
        for key in ("index_1", "index_2", "values"):
            if key not in group.attributes:
                raise LogicViewError(f"{what}: table has no {key}")
        self.transitions = numbers(group.attributes["index_1"][0], what)
        self.loads = numbers(group.attributes["index_2"][0], what)
        rows = [numbers(row, what) for row in group.attributes["values"]]
        if len(rows) != len(self.transitions) or any(len(row) != len(self.loads) for row in rows):
            raise LogicViewError(f"{what}: table is not {len(self.transitions)} by {len(self.loads)}")
        self.values = rows
        self.what = what

    def __call__(self, transition, load):
        # Bilinear interpolation, and linear extrapolation from the outer cells.
        row = bracket(self.transitions, transition)
        column = bracket(self.loads, load)
        x0, x1 = self.transitions[row], self.transitions[row + 1]
        y0, y1 = self.loads[column], self.loads[column + 1]
        u = (transition - x0) / (x1 - x0)
        v = (load - y0) / (y1 - y0)
        corners = self.values
        return ((1 - u) * (1 - v) * corners[row][column] + u * (1 - v) * corners[row + 1][column]
                + (1 - u) * v * corners[row][column + 1] + u * v * corners[row + 1][column + 1])


def bracket(axis, value):
    for index in range(len(axis) - 2):
        if value < axis[index + 1]:
            return index
    return len(axis) - 2


# ------------------------------------------------------------------------------
# Library of the used cells
# ------------------------------------------------------------------------------

@dataclass
class Arc:
    """One timing arc to an output pin, its tables in the Liberty's units."""

    related: str
    sense: str
    kind: str
    tables: dict

    def input_edge(self, output_edge):
        """Edge of the related pin that makes this output edge."""
        if self.kind == "rising_edge":
            return "rise"
        if self.kind == "falling_edge":
            return "fall"
        if self.sense == "positive_unate":
            return output_edge
        if self.sense == "negative_unate":
            return "fall" if output_edge == "rise" else "rise"
        raise LogicViewError(f"arc from {self.related}: timing sense {self.sense} of a "
                             f"{self.kind} arc is not handled")


class Library:
    """Pin capacitances and timing arcs of the used cells, in s and F."""

    def __init__(self, path, cells):
        self.path = Path(path)
        library = parse_liberty(self.path)
        self.name = library.name
        self.time_unit = unit(library.attributes.get("time_unit"), "s", self.path)
        load_unit = library.attributes.get("capacitive_load_unit")
        if not load_unit or len(load_unit) != 2:
            raise LogicViewError(f"{self.path}: capacitive_load_unit is missing")
        self.load_unit = float(load_unit[0]) * unit("1" + load_unit[1], "f", self.path)
        self.slew_span = slew_span(library, self.path)
        found = {group.name: group for group in library.children("cell")}
        self.cells = {}
        for cell in cells:
            if cell not in found:
                raise LogicViewError(f"{self.path}: cell {cell} is missing")
            self.cells[cell] = found[cell]

    def pin(self, cell, pin):
        pins = {group.name: group for group in self.cells[cell].children("pin")}
        if pin not in pins:
            raise LogicViewError(f"{self.path}: cell {cell} has no pin {pin}")
        return pins[pin]

    def capacitance(self, cell, pin):
        group = self.pin(cell, pin)
        if "capacitance" not in group.attributes:
            raise LogicViewError(f"{self.path}: pin {cell}/{pin} has no capacitance")
        return float(group.attributes["capacitance"]) * self.load_unit

    def arcs(self, cell, pin):
        arcs = []
        for timing in self.pin(cell, pin).children("timing"):
            what = f"{self.path}: {cell}/{pin} from {timing.attributes.get('related_pin')}"
            tables = {}
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                groups = timing.children(key)
                if len(groups) > 1:
                    raise LogicViewError(f"{what}: {len(groups)} {key} tables")
                if groups:
                    tables[key] = Table(groups[0], f"{what} {key}")
            arcs.append(Arc(timing.attributes.get("related_pin"),
                            timing.attributes.get("timing_sense"),
                            timing.attributes.get("timing_type", "combinational"), tables))
        if not arcs:
            raise LogicViewError(f"{self.path}: pin {cell}/{pin} has no timing arc")
        return arcs


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit(text, base, source):
    """A Liberty unit such as 1ns or 1pf, in s or F."""
    match = re.fullmatch(r"\s*([0-9.]+)\s*([fpnum]?)" + base + r"\s*", str(text or ""),
                         re.I)
    if not match:
        raise LogicViewError(f"{source}: cannot read the unit '{text}'")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def slew_span(library, source):
    """Fraction of the swing that the transition tables span, rise and fall."""
    spans = {}
    for edge in ("rise", "fall"):
        keys = (f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}")
        for key in keys:
            if key not in library.attributes:
                raise LogicViewError(f"{source}: library has no {key}")
        lower, upper = (float(library.attributes[key]) for key in keys)
        derate = float(library.attributes.get("slew_derate_from_library", 1.0))
        spans[edge] = (upper - lower) / 100.0 / derate
    return spans


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    line: str


def kit_pin_orders(cells, pdk_root):
    """Pin order of each kit cell from the kit's SPICE netlist."""
    path = Path(pdk_root) / KIT_NETLIST
    if not path.is_file():
        raise LogicViewError(f"kit cell netlist {path} is missing")
    orders = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
            orders[words[1]] = words[2:]
    for cell in cells:
        if cell not in orders:
            raise LogicViewError(f"{path}: cell {cell} is missing")
    return orders


def read_netlist(path, pdk_root):
    """Ports and kit cell instances of the clock generator's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise LogicViewError(f"netlist {path} is missing")
    ports = None
    entries = []
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("$", 1)[0].strip()
        where = f"{path}:{number}"
        if not text or text.startswith("*"):
            continue
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != CELL:
                raise LogicViewError(f"{where}: cannot parse '{text}', expected one "
                                     f".subckt {CELL}")
            ports = words[2:]
        elif keyword == ".ends":
            if ports is None or ended:
                raise LogicViewError(f"{where}: cannot parse '{text}'")
            ended = True
        elif keyword.startswith("x") and ports is not None and not ended and len(words) >= 3:
            entries.append((words[0], words[-1], words[1:-1], where))
        else:
            raise LogicViewError(f"{where}: cannot parse '{text}'")

    if ports is None or not ended:
        raise LogicViewError(f"{path}: no complete .subckt {CELL}")
    expected = [*SUPPLIES, *INPUTS, *OUTPUTS]
    if sorted(ports) != sorted(expected):
        raise LogicViewError(f"{path}: ports {' '.join(ports)} differ from {' '.join(expected)}")

    for name, cell, nodes, where in entries:
        if cell not in CELLS:
            raise LogicViewError(f"{where}: cell type {cell} of {name} is not known to the "
                                 f"logic view")
    orders = kit_pin_orders(sorted({cell for _, cell, _, _ in entries}), pdk_root)
    instances = []
    for name, cell, nodes, where in entries:
        order = orders[cell]
        if len(nodes) != len(order):
            raise LogicViewError(f"{where}: {name} has {len(nodes)} nodes, {cell} has "
                                 f"{len(order)} pins ({' '.join(order)})")
        pins = dict(zip(order, nodes))
        if pins.get("VDD") != "vdd" or pins.get("VSS") != "vss":
            raise LogicViewError(f"{where}: {name} is not supplied from vdd and vss")
        instances.append(Instance(name, cell, pins, where))
    if not instances:
        raise LogicViewError(f"{path}: {CELL} holds no instance")
    return ports, instances


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def cell_pins(cell):
    model, inputs, outputs = CELLS[cell]
    return [pin.lstrip("~") for pin in inputs if pin], list(outputs)


def net_loads(instances, library):
    """Load on every driven net: fanout pins and external loads, in F."""
    loads = {}
    for instance in instances:
        for pin in cell_pins(instance.cell)[1]:
            net = instance.pins[pin]
            if net in loads:
                raise LogicViewError(f"{instance.line}: net {net} has two drivers")
            loads[net] = EXTERNAL_LOADS.get(net, 0.0)
    for net in OUTPUTS:
        if net not in loads:
            raise LogicViewError(f"output {net} is not driven by any instance")
    for instance in instances:
        for pin in cell_pins(instance.cell)[0]:
            net = instance.pins[pin]
            if net in loads:
                loads[net] += library.capacitance(instance.cell, pin)
            elif net not in INPUTS:
                raise LogicViewError(f"{instance.line}: net {net} on {instance.name}/{pin} "
                                     f"has no driver")
    return loads


@dataclass
class Edge:
    """Delay and output transition of one arc and output edge, in the Liberty's time unit."""

    delay: float
    transition: float


def fastest(arcs):
    return min(arcs.values(), key=lambda edge: edge.delay)


def solve_timing(instances, library):
    """Every arc's edges at its load, with transitions propagated around the loops."""
    loads = net_loads(instances, library)
    arcs = {(instance.name, pin): library.arcs(instance.cell, pin)
            for instance in instances for pin in cell_pins(instance.cell)[1]}
    ramp = INPUT_RAMP / library.time_unit
    transitions = {net: {edge: ramp * library.slew_span[edge] for edge in ("rise", "fall")}
                   for net in (*INPUTS, *loads)}

    # The phases form a loop, so the transitions are iterated until they settle.
    for _ in range(100):
        timing = {}
        change = 0.0
        for instance in instances:
            for pin in cell_pins(instance.cell)[1]:
                net = instance.pins[pin]
                load = loads[net] / library.load_unit
                what = f"{library.path}: {instance.cell}/{pin}"
                edges = {}
                for edge in ("rise", "fall"):
                    edges[edge] = {}
                    for arc in arcs[instance.name, pin]:
                        if f"cell_{edge}" not in arc.tables:
                            continue
                        if f"{edge}_transition" not in arc.tables:
                            raise LogicViewError(f"{what} from {arc.related} has cell_{edge} "
                                                 f"but no {edge}_transition table")
                        if arc.related not in instance.pins:
                            raise LogicViewError(f"{what} has an arc from unknown pin "
                                                 f"{arc.related}")
                        driver = transitions[instance.pins[arc.related]][arc.input_edge(edge)]
                        edges[edge][arc.related] = Edge(
                            arc.tables[f"cell_{edge}"](driver, load),
                            arc.tables[f"{edge}_transition"](driver, load))
                    if not edges[edge]:
                        raise LogicViewError(f"{what} has no cell_{edge} table")
                    settled = fastest(edges[edge]).transition
                    change = max(change, abs(settled - transitions[net][edge]))
                    transitions[net][edge] = settled
                timing[instance.name, pin] = edges
        if change < 1e-9:
            return loads, timing
    raise LogicViewError(f"{library.path}: transitions do not settle around the phase loop")


def instance_delays(instance, timing, library):
    """XSPICE delay parameters of one instance, in s."""
    unit = library.time_unit
    model = CELLS[instance.cell][0]
    if model != "d_dff":
        pin = cell_pins(instance.cell)[1][0]
        return {"rise_delay": fastest(timing[instance.name, pin]["rise"]).delay * unit,
                "fall_delay": fastest(timing[instance.name, pin]["fall"]).delay * unit}

    # XSPICE adds rise_delay or fall_delay to clk_delay and to reset_delay, for
    # both outputs, so Q is matched and Q_N takes the same delay per direction.
    # clk_delay is split off so that every part stays positive.
    edges = timing[instance.name, "Q"]
    for edge, related in (("rise", "CLK"), ("fall", "CLK"), ("fall", "RESET_B")):
        if related not in edges[edge]:
            raise LogicViewError(f"{library.path}: {instance.cell}/Q has no {edge} arc from "
                                 f"{related}")
    rise = edges["rise"]["CLK"].delay
    fall = edges["fall"]["CLK"].delay
    clear = edges["fall"]["RESET_B"].delay
    common = 0.5 * (max(0.0, fall - clear) + min(rise, fall))
    return {"clk_delay":   common * unit,
            "rise_delay":  (rise - common) * unit,
            "fall_delay":  (fall - common) * unit,
            "reset_delay": (clear - fall + common) * unit}


# ------------------------------------------------------------------------------
# View writer
# ------------------------------------------------------------------------------

def digital(net):
    return f"{net}_logic" if net in INPUTS or net in OUTPUTS else net


def shown(path, pdk_root):
    """A kit path relative to $PDK_ROOT, a project path relative to the project."""
    path = Path(path).resolve()
    for base, name in ((Path(pdk_root).resolve(), "$PDK_ROOT"), (ROOT, None)):
        try:
            relative = path.relative_to(base)
        except ValueError:
            continue
        return f"{name}/{relative}" if name else str(relative)
    return str(path)


def write_view(process, supply, netlist, library, ports, instances, pdk_root):
    """Text of the view for one process."""
    loads, timing = solve_timing(instances, library)
    unit = library.time_unit
    nets = {net for instance in instances for net in instance.pins.values()}
    for net in (*INPUTS, *OUTPUTS):
        if digital(net) in nets:
            raise LogicViewError(f"{netlist}: net {digital(net)} clashes with the view's own "
                                 f"name for port {net}")

    rule = "* " + "=" * 78
    lines = [
        rule,
        f"* {VIEW}_{process}.spice  clock generator as XSPICE logic, process {process}",
        rule,
        f"* Generated by {COMMAND} from {shown(netlist, pdk_root)}",
        f"* and {shown(library.path, pdk_root)}",
        f"* (library {library.name}). Do not edit.",
        "",
        "* supply sets the bridges' threshold and output level, and must equal the",
        "* level on vdd. vdd and vss are not connected, and the outputs swing from",
        "* ground. Delays are the Liberty's cell_rise and cell_fall at the load and",
        "* input transition below, transitions are between the Liberty's slew",
        "* thresholds, and each output bridge ramps over the full swing at the",
        "* driving cell's slope.",
        "",
        f".subckt {VIEW} {' '.join(ports)} params: supply={supply:.2f}",
        "",
        "* input bridges",
        f"ainputs [{' '.join(INPUTS)}] [{' '.join(digital(net) for net in INPUTS)}] "
        f"logic_inputs",
        f".model logic_inputs adc_bridge(in_low={{supply/2}} in_high={{supply/2}} "
        f"rise_delay={BRIDGE_DELAY:.1e} fall_delay={BRIDGE_DELAY:.1e})",
        "",
        "* timing at the loads",
        "* instance       cell                  pin  load/fF  rise/ps  fall/ps  "
        "trise/ps  tfall/ps",
    ]
    for instance in instances:
        for pin in cell_pins(instance.cell)[1]:
            edges = timing[instance.name, pin]
            rise, fall = fastest(edges["rise"]), fastest(edges["fall"])
            lines.append(f"* {instance.name:<14} {instance.cell:<21} {pin:<4} "
                         f"{loads[instance.pins[pin]] * 1e15:7.1f}  "
                         f"{rise.delay * unit * 1e12:7.1f}  {fall.delay * unit * 1e12:7.1f}  "
                         f"{rise.transition * unit * 1e12:8.1f}  "
                         f"{fall.transition * unit * 1e12:8.1f}")
        if CELLS[instance.cell][0] == "d_dff":
            clear = timing[instance.name, "Q"]["fall"]["RESET_B"]
            lines.append(f"* {instance.name:<14} {'clear RESET_B to Q':<21} {'Q':<4} "
                         f"{'':7}  {'':7}  {clear.delay * unit * 1e12:7.1f}")

    lines += ["", "* kit cells"]
    for instance in instances:
        model, inputs, outputs = CELLS[instance.cell]
        nodes = []
        for pin in inputs:
            if pin is None:
                nodes.append("null")
            else:
                inverted = pin.startswith("~")
                nodes.append(("~" if inverted else "") + digital(instance.pins[pin.lstrip("~")]))
        outputs = [digital(instance.pins[pin]) for pin in outputs]
        if model in ("d_nand", "d_nor"):
            connection = f"[{' '.join(nodes)}] {outputs[0]}"
        else:
            connection = " ".join(nodes + outputs)
        name = "a" + instance.name.removeprefix("x")
        parameters = instance_delays(instance, timing, library)
        delay_text = " ".join(f"{key}={value:.4e}" for key, value in parameters.items())
        pin_loads = [library.capacitance(instance.cell, pin.lstrip("~"))
                     for pin in inputs if pin]
        if model == "d_dff":
            extra = (f"ic={FLOP_INITIAL} data_load={pin_loads[0] * 1e12:.4g} "
                     f"clk_load={pin_loads[1] * 1e12:.4g} reset_load={pin_loads[2] * 1e12:.4g}")
        else:
            extra = f"input_load={max(pin_loads) * 1e12:.4g}"
        lines.append(f"{name} {connection} logic_{instance.name.removeprefix('x')}")
        lines.append(f".model logic_{instance.name.removeprefix('x')} {model}({delay_text} "
                     f"{extra})")

    lines += ["", "* output bridges"]
    drivers = {instance.pins[pin]: (instance, pin) for instance in instances
               for pin in cell_pins(instance.cell)[1]}
    for net in OUTPUTS:
        instance, pin = drivers[net]
        edges = timing[instance.name, pin]
        ramp = {edge: fastest(edges[edge]).transition * unit / library.slew_span[edge]
                for edge in ("rise", "fall")}
        lines.append(f"aout_{net} [{digital(net)}] [{net}] logic_out_{net}")
        lines.append(f".model logic_out_{net} dac_bridge(out_low=0 out_high={{supply}} "
                     f"out_undef={{supply/2}} t_rise={ramp['rise']:.4e} "
                     f"t_fall={ramp['fall']:.4e})")

    lines += ["", f".ends {VIEW}", ""]
    return "\n".join(lines)


def generate(outdir, netlist=NETLIST, liberty_folder=None, pdk_root=None):
    """Write the view of every process into outdir, or none of them."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise LogicViewError("PDK_ROOT is not set")
    folder = Path(liberty_folder) if liberty_folder else Path(pdk_root) / LIBERTY_FOLDER
    paths = {process: folder / name for process, (name, _) in PROCESSES.items()}
    for path in paths.values():
        if not path.is_file():
            raise LogicViewError(f"Liberty file {path} is missing")

    ports, instances = read_netlist(netlist, pdk_root)
    cells = sorted({instance.cell for instance in instances})
    texts = {}
    for process, (_, supply) in PROCESSES.items():
        library = Library(paths[process], cells)
        texts[process] = write_view(process, supply, netlist, library, ports, instances,
                                    pdk_root)

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for process, text in texts.items():
        path = outdir / f"{VIEW}_{process}.spice"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eupslew.logic_view")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--liberty-folder", default=None)
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    try:
        written = generate(args.outdir, args.netlist, args.liberty_folder)
    except LogicViewError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The routed logic's clock tree and output paths as a SPICE subcircuit for the transistor benches."""
import argparse
import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field

PLATFORM = "ihp-sg13g2"
NICKNAME = "souva"
TOP = "souva_top"
CLOCK = "wclk"
PORTS = tuple(f"txd[{bit}]" for bit in range(8)) + ("tx_en", "dqs_en", "gate_en")
SUBCKT = "logic_paths"
LIBERTY = pathlib.Path("platforms", PLATFORM, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_SPICE = pathlib.Path(PLATFORM, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
LAUNCH_ROLES = ("Reg Clk to Q", "Latch En to Q")
SET_CLEAR_ROLE = "Reg Set/Clr"
SUPPLIES = ("vdd", "vss")
# node names that ngspice may read as comparison operators or as ground
RESERVED = {"eq", "ne", "gt", "lt", "ge", "le", "and", "or", "not", "if", "gnd", "0"}

FIELDS = {
    "path": ("port", "arrival", "instance", "pin", "start", "edge"),
    "point": ("port", "kind", "instance", "pin", "net", "rise", "fall", "clocks"),
    "instance": ("instance", "cell"),
    "connection": ("instance", "pin", "direction", "net"),
    "net": ("net", "wire"),
    "net_pin": ("net", "instance", "pin", "direction", "cap"),
    "net_port": ("net", "port", "direction"),
    "cell_pin": ("cell", "pin", "direction", "function"),
    "arc": ("cell", "from", "to", "role", "edges"),
    "end": (),
}
NUMBERS = ("arrival", "start", "rise", "fall", "wire", "cap")
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")

# Every record is one tab-separated line, times in ns and capacitances in fF. Names are
# printed whole, since the flow's names hold brackets, dots and dollars.
STA_SCRIPT = r"""
read_liberty {@LIBERTY@}
read_verilog {@VERILOG@}
link_design @TOP@
read_sdc {@SDC@}
set_propagated_clock [all_clocks]
read_spef {@SPEF@}

set out [open {@RECORDS@} w]
set scene [sta::cmd_scene]
set instances [dict create]
set nets [dict create]

proc record {args} {
  global out
  foreach value $args {
    if {$value eq ""} { error "empty field in record $args" }
  }
  puts $out [join $args "\t"]
}

proc ns {seconds} { return [format %.6f [sta::time_sta_ui $seconds]] }
proc femtofarads {farads} { return [format %.6f [expr {$farads * 1e15}]] }

# worst path to each port
foreach name {@PORTS@} {
  set ports [get_ports -quiet $name]
  if {[llength $ports] != 1 || [get_full_name [lindex $ports 0]] ne $name} {
    error "no single port $name"
  }
  set ends [find_timing_paths -to $ports -path_delay max]
  if {[llength $ends] == 0} { continue }
  set path [[lindex $ends 0] path]
  set start [$path start_path]
  set start_pin [$start pin]
  record path $name [ns [$path arrival]] [get_full_name [$start_pin instance]] \
    [get_property $start_pin lib_pin_name] [ns [$start arrival]] [$start edge]
  foreach pin [lreverse [$path pins]] {
    if {[$pin is_top_level_port]} {
      set kind port
      set instance -
      set lib_pin [get_full_name $pin]
      set net [get_full_name [[$pin term] net]]
    } else {
      set kind pin
      set instance [get_full_name [$pin instance]]
      set lib_pin [get_property $pin lib_pin_name]
      set net [get_full_name [$pin net]]
      dict set instances $instance [$pin instance]
    }
    set clocks {}
    foreach clock [get_property $pin clocks] { lappend clocks [get_full_name $clock] }
    if {$clocks eq ""} { set clocks - }
    record point $name $kind $instance $lib_pin $net [get_property $pin arrival_max_rise] \
      [get_property $pin arrival_max_fall] [join [lsort $clocks] ,]
  }
}

# instances on the paths
set cells [dict create]
dict for {instance cell} $instances {
  set lib_cell [$cell liberty_cell]
  dict set cells [$lib_cell name] $lib_cell
  record instance $instance [$lib_cell name]
  foreach pin [get_pins -of_objects $cell] {
    set net [$pin net]
    if {$net eq "NULL"} {
      set net_name -
    } else {
      set net_name [get_full_name $net]
      dict set nets $net_name $net
    }
    record connection $instance [get_property $pin lib_pin_name] [get_property $pin direction] $net_name
  }
}

# their cell types
dict for {name lib_cell} $cells {
  set ports [$lib_cell liberty_port_iterator]
  while {[$ports has_next]} {
    set port [$ports next]
    if {[$port is_pwr_gnd]} { continue }
    set function [$port function]
    if {$function eq ""} { set function - }
    record cell_pin $name [$port name] [get_property $port direction] $function
  }
  $ports finish
  foreach arc_set [$lib_cell timing_arc_sets] {
    set edges {}
    foreach arc [$arc_set timing_arcs] { lappend edges "[$arc from_edge_name]>[$arc to_edge_name]" }
    record arc $name [[$arc_set from] name] [[$arc_set to] name] [$arc_set role] [join $edges ,]
  }
}

# every net those instances touch
dict for {name net} $nets {
  record net $name [femtofarads [$net wire_capacitance $scene max]]
  foreach pin [get_pins -of_objects $net] {
    set port [$pin liberty_port]
    if {$port eq "NULL"} { error "pin [get_full_name $pin] has no liberty port" }
    record net_pin $name [get_full_name [$pin instance]] [get_property $pin lib_pin_name] \
      [get_property $pin direction] [femtofarads [$port capacitance $scene max]]
  }
  foreach port [get_ports -quiet -of_objects $net] {
    record net_port $name [get_full_name $port] [get_property $port direction]
  }
}

record end
close $out
"""


class PathsError(RuntimeError):
    pass


@dataclass
class Stage:
    instance: str
    cell: str
    input: str
    output: str


@dataclass
class Path:
    port: str
    stages: list
    launch: int
    insertion: float
    q_to_port: float

    @property
    def flop(self):
        return self.stages[self.launch]


@dataclass
class Subcircuit:
    ports: tuple
    clock: str
    paths: list
    instances: dict = field(default_factory=dict)
    connections: dict = field(default_factory=dict)
    caps: dict = field(default_factory=dict)


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PathsError(f"missing {path}")
    return path.read_text()


def parse_records(text):
    """The STA script's records by kind, every line parsed or refused."""
    records = {kind: [] for kind in FIELDS}
    lines = text.splitlines()
    if not lines:
        raise PathsError("the STA records are empty")
    for number, line in enumerate(lines, 1):
        parts = line.split("\t")
        kind, values = parts[0], parts[1:]
        if kind not in FIELDS or len(values) != len(FIELDS[kind]) or any(not value for value in values):
            raise PathsError(f"unparsed STA record on line {number}: {line!r}")
        if records["end"]:
            raise PathsError(f"STA record after the end on line {number}: {line!r}")
        entry = dict(zip(FIELDS[kind], values))
        for key in NUMBERS:
            if key in entry:
                if not NUMBER.match(entry[key]):
                    raise PathsError(f"garbled number {entry[key]!r} on line {number}: {line!r}")
                entry[key] = float(entry[key])
        records[kind].append(entry)
    if not records["end"]:
        raise PathsError("the STA records stop before their end")
    return records


def kit_ports(text):
    """Port order of every subcircuit in the kit's standard-cell SPICE."""
    cells = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        for later in lines[index + 1:]:
            if not later.startswith("+"):
                break
            words += later[1:].split()
        if len(words) < 2:
            raise PathsError(f"garbled subcircuit line in the kit: {line}")
        cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise PathsError("the kit's standard-cell SPICE holds no subcircuit")
    return cells


def sdc_derate(text):
    """The late timing derate that the flow's SDC sets, or None."""
    late = None
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate -(early|late) (\d+\.\d+)", line.strip())
        if not match:
            raise PathsError(f"unhandled derate line in the SDC: {line}")
        if match.group(1) == "late":
            late = float(match.group(2))
    return late


# liberty functions

def tokens(text):
    found = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'*&+|^()])", text)
    if "".join(found) != re.sub(r"\s+", "", text):
        raise PathsError(f"unparsed liberty function {text!r}")
    return found


def parse_function(text):
    """A liberty function as a callable of a dict of pin values, and the pins it reads."""
    items = tokens(text)
    names = set()
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def atom():
        token = take() if peek() is not None else None
        if token is None:
            raise PathsError(f"liberty function {text!r} ends early")
        if token == "!":
            inner = atom()
            result = lambda values: not inner(values)
        elif token == "(":
            result = either()
            if peek() != ")":
                raise PathsError(f"unbalanced liberty function {text!r}")
            take()
        elif token in ("0", "1"):
            constant = token == "1"
            result = lambda values: constant
        elif re.match(r"[A-Za-z_]", token):
            names.add(token)
            result = lambda values: bool(values[token])
        else:
            raise PathsError(f"unexpected {token!r} in liberty function {text!r}")
        while peek() == "'":
            take()
            result = (lambda inner: lambda values: not inner(values))(result)
        return result

    def exclusive():
        result = atom()
        while peek() == "^":
            take()
            left, right = result, atom()
            result = (lambda left, right: lambda values: left(values) != right(values))(left, right)
        return result

    def both():
        result = exclusive()
        while peek() is not None and peek() not in ("+", "|", ")"):
            if peek() in ("*", "&"):
                take()
            left, right = result, exclusive()
            result = (lambda left, right: lambda values: left(values) and right(values))(left, right)
        return result

    def either():
        result = both()
        while peek() in ("+", "|"):
            take()
            left, right = result, both()
            result = (lambda left, right: lambda values: left(values) or right(values))(left, right)
        return result

    function = either()
    if peek() is not None:
        raise PathsError(f"unparsed rest of liberty function {text!r}")
    return function, names


def passing_values(cell, function_text, through, sides):
    """Values of the side inputs under which the output follows the input on the path."""
    if function_text == "-":
        raise PathsError(f"cell {cell} has no liberty function, so its side inputs cannot be tied")
    function, names = parse_function(function_text)
    unknown = names - set(sides) - {through}
    if unknown:
        raise PathsError(f"cell {cell} has a function of {', '.join(sorted(unknown))}, which are not its inputs")
    for values in itertools.product((0, 1), repeat=len(sides)):
        chosen = dict(zip(sides, values))
        if function({**chosen, through: 0}) != function({**chosen, through: 1}):
            return chosen
    raise PathsError(f"no side input values of cell {cell} pass {through} to its output")


# the design from the records

class Design:
    def __init__(self, records):
        self.cells = {}
        self.arcs = {}
        for entry in records["cell_pin"]:
            pins = self.cells.setdefault(entry["cell"], {})
            if entry["pin"] in pins:
                raise PathsError(f"cell {entry['cell']} pin {entry['pin']} given twice")
            pins[entry["pin"]] = (entry["direction"], entry["function"])
        for entry in records["arc"]:
            edges = tuple(entry["edges"].split(","))
            self.arcs.setdefault(entry["cell"], []).append((entry["from"], entry["to"], entry["role"], edges))

        self.instances = unique(records["instance"], ("instance",), "instance")
        self.connections = unique(records["connection"], ("instance", "pin"), "instance pin")
        self.wires = unique(records["net"], ("net",), "net")
        self.net_pins = {}
        for entry in records["net_pin"]:
            self.net_pins.setdefault(entry["net"], []).append(entry)
        self.net_ports = {}
        for entry in records["net_port"]:
            self.net_ports.setdefault(entry["net"], []).append(entry)
        self.path_ends = unique(records["path"], ("port",), "path to port")
        self.points = {}
        for entry in records["point"]:
            self.points.setdefault(entry["port"], []).append(entry)

    def cell_of(self, instance):
        if instance not in self.instances:
            raise PathsError(f"no cell type for instance {instance}")
        cell = self.instances[instance]["cell"]
        if cell not in self.cells:
            raise PathsError(f"no liberty pins for cell {cell}")
        return cell

    def net_of(self, instance, pin):
        if (instance, pin) not in self.connections:
            raise PathsError(f"no connection for {instance}/{pin}")
        return self.connections[(instance, pin)]["net"]

    def arcs_between(self, cell, source, target, roles):
        return [arc for arc in self.arcs.get(cell, []) if arc[0] == source and arc[1] == target and arc[2] in roles]


def unique(entries, keys, what):
    found = {}
    for entry in entries:
        key = tuple(entry[name] for name in keys)
        key = key[0] if len(key) == 1 else key
        if key in found:
            raise PathsError(f"{what} {key} given twice in the STA records")
        found[key] = entry
    return found


def trace(design, port, clock):
    """One port's worst path split into clock tree, launching flip-flop and data path."""
    if port not in design.path_ends:
        raise PathsError(f"no timing path to port {port}")
    end = design.path_ends[port]
    points = design.points.get(port, [])
    if len(points) < 4 or len(points) % 2:
        raise PathsError(f"the path to port {port} has {len(points)} points, "
                         f"not {clock}, pairs of cell pins and the port")
    first, last = points[0], points[-1]
    if first["kind"] != "port" or first["pin"] != clock:
        raise PathsError(f"the path to port {port} starts at {first['pin']}, not at clock port {clock}")
    if last["kind"] != "port" or last["pin"] != port:
        raise PathsError(f"the path to port {port} ends at {last['pin']}")

    stages = []
    for arriving, leaving in zip(points[1:-1:2], points[2:-1:2]):
        if arriving["kind"] != "pin" or leaving["kind"] != "pin" or arriving["instance"] != leaving["instance"]:
            raise PathsError(f"the path to port {port} leaves {arriving['instance']} at {leaving['instance']}")
        cell = design.cell_of(arriving["instance"])
        pins = design.cells[cell]
        for point, direction in ((arriving, "input"), (leaving, "output")):
            if pins.get(point["pin"], ("",))[0] != direction:
                raise PathsError(f"pin {point['pin']} of cell {cell} on the path to {port} is not an {direction}")
            if design.net_of(point["instance"], point["pin"]) != point["net"]:
                raise PathsError(f"{point['instance']}/{point['pin']} is on two nets")
        stages.append(Stage(arriving["instance"], cell, arriving["pin"], leaving["pin"]))

    launches = [index for index, stage in enumerate(stages)
                if design.arcs_between(stage.cell, stage.input, stage.output, LAUNCH_ROLES)]
    if len(launches) != 1:
        raise PathsError(f"the path to port {port} has {len(launches)} launching flip-flops, one expected")
    launch = launches[0]
    flop = stages[launch]
    if (end["instance"], end["pin"]) != (flop.instance, flop.output):
        raise PathsError(f"the path to port {port} starts at {end['instance']}/{end['pin']}, "
                         f"not at the flip-flop output {flop.instance}/{flop.output}")

    # insertion delay
    for stage in stages[:launch]:
        arcs = design.arcs_between(stage.cell, stage.input, stage.output, ("combinational",))
        edges = {edge for arc in arcs for edge in arc[3]}
        if not edges or not edges <= {"rise>rise", "fall>fall"}:
            raise PathsError(f"clock tree cell {stage.instance} ({stage.cell}) does not pass the clock unchanged")
    launch_arcs = design.arcs_between(flop.cell, flop.input, flop.output, LAUNCH_ROLES)
    clock_edges = {edge.split(">")[0] for arc in launch_arcs for edge in arc[3]}
    if len(clock_edges) != 1:
        raise PathsError(f"flip-flop {flop.instance} ({flop.cell}) launches on {sorted(clock_edges)}")
    clock_edge = clock_edges.pop()
    clock_pin = points[1 + 2 * launch]
    if clock_pin["clocks"] == "-" or "," in clock_pin["clocks"]:
        raise PathsError(f"{flop.instance}/{flop.input} is clocked by {clock_pin['clocks']}, one clock expected")
    insertion = clock_pin[clock_edge] - first[clock_edge]

    # q to port
    start_edge = {"^": "rise", "v": "fall"}.get(end["edge"])
    if start_edge is None:
        raise PathsError(f"garbled start edge {end['edge']!r} on the path to {port}")
    if abs(points[2 + 2 * launch][start_edge] - end["start"]) > 1e-4:
        raise PathsError(f"the arrival at {flop.instance}/{flop.output} disagrees between path and pin")
    q_to_port = end["arrival"] - end["start"]
    if not 0.0 < insertion < end["start"] or q_to_port < 0.0:
        raise PathsError(f"the path to port {port} has insertion {insertion} ns and q to port {q_to_port} ns")
    return Path(port, stages, launch, insertion, q_to_port)


def port_node(port):
    return re.sub(r"[^a-z0-9_]", "", port.lower())


def node_name(net):
    name = re.sub(r"[^a-z0-9_]", "_", net.lower())
    if name in RESERVED or name in SUPPLIES or name[0].isdigit():
        name = "n_" + name
    return name


def build(records_text, kit_text, ports=PORTS, clock=CLOCK):
    """The union of the ports' worst paths, each cell once, and its lumped nets."""
    design = Design(parse_records(records_text))
    kit = kit_ports(kit_text)
    paths = [trace(design, port, clock) for port in ports]
    subcircuit = Subcircuit(tuple(ports), clock, paths)

    # each instance once, with the pins its paths pass
    through = {}
    launched = {}
    for path in paths:
        for index, stage in enumerate(path.stages):
            subcircuit.instances.setdefault(stage.instance, stage.cell)
            role = "launch" if index == path.launch else "logic"
            seen = through.setdefault(stage.instance, (role, stage.input, stage.output))
            if seen != (role, stage.input, stage.output):
                raise PathsError(f"instance {stage.instance} lies on two paths through different pins")
        if path.flop.instance in launched:
            raise PathsError(f"flip-flop {path.flop.instance} launches both {launched[path.flop.instance]} "
                             f"and {path.port}")
        launched[path.flop.instance] = path.port

    # nodes of every cell pin
    special = {clock: port_node(clock)}
    special.update({port: port_node(port) for port in ports})
    for instance, cell in subcircuit.instances.items():
        role, path_input, path_output = through[instance]
        pins = design.cells[cell]
        inputs = [pin for pin, (direction, _) in pins.items() if direction == "input"]
        outputs = [pin for pin, (direction, _) in pins.items() if direction == "output"]
        if len(inputs) + len(outputs) != len([pin for pin, value in pins.items() if value[0] != "internal"]):
            raise PathsError(f"cell {cell} has a pin that is neither input nor output")
        listed = {pin: record["direction"] for (name, pin), record in design.connections.items()
                  if name == instance and record["direction"] != "internal"}
        if listed != {pin: pins[pin][0] for pin in inputs + outputs}:
            raise PathsError(f"the pins of instance {instance} do not match its cell {cell}")
        nodes = {path_input: ("net", design.net_of(instance, path_input))}
        for pin in outputs:
            nodes[pin] = ("net", design.net_of(instance, pin))
        sides = [pin for pin in inputs if pin != path_input]
        if role == "launch":
            data_node = "d_" + port_node(launched[instance])
            nodes.update(flop_sides(design, instance, cell, path_input, sides, data_node))
        else:
            values = passing_values(cell, pins[path_output][1], path_input, sides)
            nodes.update({pin: ("supply", "vdd" if value else "vss") for pin, value in values.items()})
        subcircuit.connections[instance] = nodes

    # node names
    names = {}
    taken = {name: "a port" for name in list(special.values()) + list(SUPPLIES)}
    taken.update({"d_" + port_node(port): "a port" for port in ports})
    for instance, nodes in subcircuit.connections.items():
        for pin, (kind, net) in list(nodes.items()):
            if kind == "net" and net == "-":
                name = node_name(f"{instance}_{pin}")
                nodes[pin] = ("node", name)
            elif kind == "net" and net not in names:
                ports_here = [entry["port"] for entry in design.net_ports.get(net, [])]
                if any(name not in special for name in ports_here) or len(ports_here) > 1:
                    raise PathsError(f"net {net} reaches ports {', '.join(ports_here)}, one brought-out port at most")
                if ports_here:
                    names[net] = special[ports_here[0]]
                    continue
                name = names[net] = node_name(net)
            else:
                continue
            if name in taken:
                raise PathsError(f"{taken[name]} and {net if kind == 'net' else instance} share the node name {name}")
            taken[name] = net if kind == "net" else instance

    # lumped capacitance
    for net, name in names.items():
        if net not in design.wires:
            raise PathsError(f"no wire capacitance for net {net}")
        here = {(instance, pin) for instance, nodes in subcircuit.connections.items()
                for pin, node in nodes.items() if node == ("net", net)}
        total = design.wires[net]["wire"]
        for entry in design.net_pins.get(net, []):
            key = (entry["instance"], entry["pin"])
            if entry["direction"] == "output":
                if key not in here:
                    raise PathsError(f"net {net} has a driver {key[0]}/{key[1]} outside the subcircuit")
            elif entry["direction"] != "input":
                raise PathsError(f"net {net} has a {entry['direction']} pin {key[0]}/{key[1]}")
            # a pin that the subcircuit holds on another node, such as a flip-flop's D or a
            # tied side input, still loads this net in the design, so it is counted here
            elif key not in here:
                total += entry["cap"]
        missing = here - {(entry["instance"], entry["pin"]) for entry in design.net_pins.get(net, [])}
        if missing:
            instance, pin = sorted(missing)[0]
            raise PathsError(f"net {net} does not list its pin {instance}/{pin}")
        subcircuit.caps[name] = total

    # kit port order
    for instance, cell in subcircuit.instances.items():
        if cell not in kit:
            raise PathsError(f"cell {cell} is not in the kit's standard-cell SPICE")
        signal = set(subcircuit.connections[instance])
        order = kit[cell]
        lower = [port.lower() for port in order]
        if sorted(port for port in order if port.lower() not in SUPPLIES) != sorted(signal) or \
                sorted(port for port in lower if port in SUPPLIES) != sorted(SUPPLIES):
            raise PathsError(f"the kit's {cell} ports {' '.join(order)} do not match its liberty pins")
        nodes = []
        for port in order:
            if port.lower() in SUPPLIES:
                nodes.append(port.lower())
                continue
            kind, value = subcircuit.connections[instance][port]
            nodes.append(names[value] if kind == "net" else value)
        subcircuit.connections[instance] = nodes
    return subcircuit


def flop_sides(design, instance, cell, clock_pin, sides, data_node):
    """The launching flip-flop's data pin to the bench's port and its set and clear inactive."""
    data = [arc[1] for arc in design.arcs.get(cell, []) if arc[0] == clock_pin and arc[2] == "setup"]
    data = sorted(set(data))
    if len(data) != 1:
        raise PathsError(f"flip-flop {instance} ({cell}) has data pins {data}, one expected")
    nodes = {}
    for pin in sides:
        if pin == data[0]:
            nodes[pin] = ("node", data_node)
            continue
        asserts = {edge.split(">")[0] for arc in design.arcs.get(cell, [])
                   if arc[0] == pin and arc[2] == SET_CLEAR_ROLE for edge in arc[3]}
        if asserts == {"fall"}:
            nodes[pin] = ("supply", "vdd")
        elif asserts == {"rise"}:
            nodes[pin] = ("supply", "vss")
        else:
            raise PathsError(f"pin {pin} of flip-flop {instance} ({cell}) is neither data nor set or clear")
    return nodes


def write(subcircuit, command, derate=None):
    """The subcircuit's text."""
    lines = [
        "* generated by flow/paths.py from the routed logic, not edited by hand",
        f"* regenerate with {command}",
    ]
    if derate is None:
        lines.append(f"* opensta delays at the typical liberty without derate, from an ideal {subcircuit.clock} edge")
    else:
        lines.append(f"* opensta delays at the typical liberty with the sdc's late derate of {derate:g}, "
                     f"from an ideal {subcircuit.clock} edge")
    for path in subcircuit.paths:
        lines.append(f"* {path.port} from {path.flop.instance}, clock insertion {path.insertion:.4f} ns, "
                     f"q to port {path.q_to_port:.4f} ns")
    outputs = [port_node(port) for port in subcircuit.ports]
    ports = [port_node(subcircuit.clock)] + outputs + ["d_" + name for name in outputs] + list(SUPPLIES)
    lines += ["", f".subckt {SUBCKT} {' '.join(ports)}", ""]

    lines.append("* cells")
    for instance, cell in subcircuit.instances.items():
        lines.append(f"x{node_name(instance)} {' '.join(subcircuit.connections[instance])} {cell}")
    lines.append("")
    lines.append("* one lumped capacitor per net, wire resistance left out as the platform extracts nominal rc")
    for name, value in subcircuit.caps.items():
        lines.append(f"c{name} {name} vss {value:.4f}f")
    lines += ["", f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def results(work):
    return pathlib.Path(work) / "results" / PLATFORM / NICKNAME / "base"


def run_sta(work, ports=PORTS):
    """The STA records of a finished flow run."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PathsError("FLOW_HOME is not set")
    liberty = pathlib.Path(flow_home) / LIBERTY
    where = results(work)
    files = {"LIBERTY": liberty, "VERILOG": where / "6_final.v", "SDC": where / "6_final.sdc",
             "SPEF": where / "6_final.spef"}
    for path in files.values():
        if not path.is_file():
            raise PathsError(f"missing {path}")
    if not shutil.which("sta"):
        raise PathsError("sta is not installed")

    with tempfile.TemporaryDirectory(prefix="paths_") as scratch:
        records = pathlib.Path(scratch) / "records.txt"
        script = STA_SCRIPT
        for key, path in files.items():
            script = script.replace(f"@{key}@", str(path.resolve()))
        script = script.replace("@RECORDS@", str(records)).replace("@TOP@", TOP)
        script = script.replace("@PORTS@", " ".join("{" + port + "}" for port in ports))
        tcl = pathlib.Path(scratch) / "paths.tcl"
        tcl.write_text(script)
        done = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], cwd=scratch, capture_output=True, text=True)
        if done.returncode != 0 or not records.is_file():
            tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
            raise PathsError(f"sta failed with code {done.returncode}:\n{tail}")
        return records.read_text()


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PathsError("PDK_ROOT is not set")
    return read(pathlib.Path(root) / KIT_SPICE)


def main():
    parser = argparse.ArgumentParser(description="the routed logic's clock tree and output paths as SPICE")
    parser.add_argument("--work", default="build/flow", help="the flow's WORK_HOME of a finished run")
    parser.add_argument("--out", default="benches/logic_paths.spice", help="the subcircuit to write")
    args = parser.parse_args()
    command = f"python3 flow/paths.py --work {args.work} --out {args.out}"
    try:
        records = run_sta(args.work)
        derate = sdc_derate(read(results(args.work) / "6_final.sdc"))
        subcircuit = build(records, kit_spice())
        text = write(subcircuit, command, derate)
    except PathsError as error:
        print(error, file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    counts = Counter(subcircuit.instances.values())
    print(f"wrote {out} with {len(subcircuit.instances)} cells and {len(subcircuit.caps)} nets")
    for cell, count in sorted(counts.items()):
        print(f"  {cell} {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

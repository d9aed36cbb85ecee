import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import benches
from ..arcs import delay, setup_hold
from ..search import judge_lines, lockstep, retried_lines, trial_lines, trials_for
from ..spice import deck as decks
from ..spice import jobs
from ..spice.deck import NS, PS, Waveform, number, split_ps
from . import mapping

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "paths"
SCRIPT = ROOT / "tcl" / "paths.tcl"

DESIGNS = ("one", "four", "loaded")
CLOCK_SLEWS = (50 * PS, 400 * PS)
PERIOD = 1 * NS
SHARE = 0.10                   # of the path delay, clock edge to D arrival
HIGH = 0.5 * NS                # clock high time after each ramp
SETTLE = 1.5 * NS
QUICK_SLEW = 50 * PS           # the launch flop's own D
WARM_HALF = setup_hold.WARM_HALF
CLOCK_PORT = "clk"
GROUPS_A_SESSION = 4           # fixed, so that deck texts do not depend on the machine


class PathError(Exception):
    pass


# gate-level netlists

@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: tuple                # (pin, net) pairs

    def net(self, pin):
        for name, net in self.pins:
            if name == pin:
                return net
        raise PathError(f"instance {self.name} has nothing on pin {pin}")


@dataclass(frozen=True)
class Netlist:
    top: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    wires: tuple
    instances: tuple


NAMES = r"\w+(?:\s*,\s*\w+)*"
MODULE = re.compile(rf"module\s+(\w+)\s*\(\s*({NAMES})\s*\)")
DECLARATION = re.compile(rf"(input|output|wire)\s+({NAMES})")
CONNECTION = r"\.\w+\s*\(\s*\w+\s*\)"
INSTANCE = re.compile(rf"(\w+)\s+(\w+)\s*\(\s*({CONNECTION}(?:\s*,\s*{CONNECTION})*)\s*\)")
PIN = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


def _names(text):
    return [name.strip() for name in text.split(",")]


def read_verilog(path):
    """One flat module of cell instances with named connections, failing on anything else."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PathError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", " ", text), flags=re.S)
    body, found, tail = text.rpartition("endmodule")
    if not found or tail.strip():
        raise PathError(f"{path}: the module does not end with endmodule")
    statements = [" ".join(statement.split()) for statement in body.split(";")]
    if statements[-1]:
        raise PathError(f"{path}: {statements[-1][:60]!r} has no semicolon")
    statements = statements[:-1]
    header = MODULE.fullmatch(statements[0]) if statements else None
    if header is None:
        raise PathError(f"{path}: no module header")
    ports = _names(header[2])
    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for statement in statements[1:]:
        declaration = DECLARATION.fullmatch(statement)
        instance = INSTANCE.fullmatch(statement)
        if declaration and declaration[1] in declared:
            declared[declaration[1]] += _names(declaration[2])
        elif instance:
            pins = tuple(PIN.findall(instance[3]))
            if len({pin for pin, _ in pins}) != len(pins):
                raise PathError(f"{path}: instance {instance[2]} connects a pin twice")
            instances.append(Instance(instance[1], instance[2], pins))
        else:
            raise PathError(f"{path}: cannot read {statement[:80]!r}")
    netlist = Netlist(header[1], tuple(ports), tuple(declared["input"]), tuple(declared["output"]),
                      tuple(declared["wire"]), tuple(instances))
    nets = set(netlist.inputs) | set(netlist.outputs) | set(netlist.wires)
    if sorted(netlist.ports) != sorted(netlist.inputs + netlist.outputs):
        raise PathError(f"{path}: the ports and the input and output declarations differ")
    if len(nets) != len(netlist.inputs) + len(netlist.outputs) + len(netlist.wires):
        raise PathError(f"{path}: a net is declared twice")
    if len({instance.name for instance in instances}) != len(instances):
        raise PathError(f"{path}: two instances share a name")
    for instance in instances:
        for pin, net in instance.pins:
            if net not in nets:
                raise PathError(f"{path}: net {net} on {instance.name}/{pin} is not declared")
    return netlist


SET_LOAD = re.compile(r"set_load\s+([-+0-9.eE]+)\s+\[get_nets\s+(\w+)\]")


def read_loads(path, load_unit):
    """Wire loads of an SDC file that holds set_load on nets only, as (net, farads)."""
    loads = []
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        found = SET_LOAD.fullmatch(text)
        if found is None:
            raise PathError(f"{path}:{number_}: only set_load on a net is read here, not {text[:60]!r}")
        try:
            value = float(found[1])
        except ValueError:
            raise PathError(f"{path}:{number_}: {found[1]!r} is not a capacitance") from None
        if not (math.isfinite(value) and value > 0):
            raise PathError(f"{path}:{number_}: a wire load must be positive")
        loads.append((found[2], value * load_unit))
    return tuple(loads)


@dataclass(frozen=True)
class Design:
    name: str
    verilog: Path
    sdc: Path | None
    netlist: Netlist
    loads: tuple
    launch: Instance
    captures: tuple


def read_design(folder, name, bench, load_unit):
    """A launch flop whose D is a primary input, and the capture flops on its Q."""
    folder = Path(folder)
    verilog = folder / f"{name}.v"
    netlist = read_verilog(verilog)
    sdc = folder / f"{name}.sdc"
    loads = read_loads(sdc, load_unit) if sdc.exists() else ()
    nets = set(netlist.inputs) | set(netlist.outputs) | set(netlist.wires)
    for net, _ in loads:
        if net not in nets:
            raise PathError(f"{sdc}: net {net} is not in {verilog.name}")
    for instance in netlist.instances:
        if instance.net(bench.related) != CLOCK_PORT or CLOCK_PORT not in netlist.inputs:
            raise PathError(f"{verilog}: {instance.name} is not clocked by the input {CLOCK_PORT}")
    launches = [instance for instance in netlist.instances if instance.net(bench.pin) in netlist.inputs]
    if len(launches) != 1:
        raise PathError(f"{verilog}: {len(launches)} flops take D from an input, where one launch flop is expected")
    launch = launches[0]
    captures = tuple(instance for instance in netlist.instances if instance.net(bench.pin) == launch.net(bench.output))
    if not captures or len(captures) + 1 != len(netlist.instances):
        raise PathError(f"{verilog}: every flop but the launch flop must capture from its {bench.output}")
    return Design(name, verilog, sdc if loads else None, netlist, loads, launch, captures)


# OpenSTA

def endpoints(design, bench):
    return [f"{capture.name}/{bench.pin}" for capture in design.captures]


def run_sta(design, bench, liberty, clock_slew, output_load, folder, time_unit, load_unit, script=SCRIPT):
    """OpenSTA's max and min check of each capture D and data edge, in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.json"):
        stale.unlink()
    settings = {"liberty": Path(liberty).resolve(), "verilog": design.verilog.resolve(), "top": design.netlist.top,
                "sdc": design.sdc.resolve() if design.sdc else "", "clock_port": CLOCK_PORT,
                "clock_slew": repr(clock_slew / time_unit), "period": repr(PERIOD / time_unit),
                "output_load": repr(output_load / load_unit), "endpoints": " ".join(endpoints(design, bench)),
                "out": folder.resolve()}
    try:
        status, said = mapping.run_sta(folder, settings, script)
    except mapping.MappingError as error:
        raise PathError(str(error)) from None
    if status != 0 or said:
        raise PathError(f"OpenSTA on {design.name} exited with {status} and printed: " + ("; ".join(said[:3]) or "nothing"))
    figures = {}
    for endpoint in endpoints(design, bench):
        for edge in ("rise", "fall"):
            figures[(endpoint, edge)] = {check: read_check(folder / report_name(endpoint, check, edge), endpoint, check)
                                         for check in ("max", "min")}
    return figures


def report_name(endpoint, check, edge):
    return f"{endpoint.replace('/', '.')}.{check}.{edge}.json"


def _seconds(check, key, where):
    value = check.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PathError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def read_check(path, endpoint, path_type):
    """Arrival, required time, library margin and D slew of the one path that OpenSTA reports."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError:
        raise PathError(f"OpenSTA wrote no report {path}") from None
    except ValueError as error:
        raise PathError(f"{path}: not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, list) or len(checks) != 1 or not isinstance(checks[0], dict):
        count = len(checks) if isinstance(checks, list) else "no"
        raise PathError(f"{path}: {count} checks where one path to {endpoint} is expected")
    check = checks[0]
    if check.get("endpoint") != endpoint or check.get("path_type") != path_type:
        raise PathError(f"{path}: a {check.get('path_type')} path to {check.get('endpoint')}, "
                        f"not a {path_type} path to {endpoint}")
    source = check.get("source_path")
    if not isinstance(source, list) or not source or not isinstance(source[-1], dict) or source[-1].get("pin") != endpoint:
        raise PathError(f"{path}: the data path does not end at {endpoint}")
    return {"arrival": _seconds(check, "data_arrival_time", path), "required": _seconds(check, "required_time", path),
            "margin": _seconds(check, "margin", path), "slew": _seconds(source[-1], "slew", path)}


# ngspice

SUPPLIES = decks.SUPPLIES


def node(net):
    return f"net_{net.lower()}"


def clock_node(capture):
    return f"clock_{capture.name.lower()}"


def circuit(design, bench, ports_of, output_load):
    """(instance cards, load cards), with a clock of its own for the launch flop and for each capture flop."""
    cards = []
    for instance in design.netlist.instances:
        ports = ports_of[instance.cell]
        connected = {pin for pin, _ in instance.pins}
        stray = connected - set(ports)
        if stray:
            raise PathError(f"{design.name}: {instance.name} connects {', '.join(sorted(stray))}, "
                            f"which {instance.cell} does not have")
        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port == bench.related:
                nodes.append("clock_launch" if instance == design.launch else clock_node(instance))
            elif port in connected:
                nodes.append(node(instance.net(port)))
            else:
                raise PathError(f"{design.name}: pin {port} of {instance.name} is not connected")
        cards.append(f"x{instance.name.lower()} {' '.join(nodes)} {instance.cell}")
    loads = [f"cwire_{net.lower()} {node(net)} 0 {number(farads)}" for net, farads in design.loads]
    loads += [f"cout_{port.lower()} {node(port)} 0 {number(output_load)}" for port in design.netlist.outputs]
    return cards, loads


def _pulse(waveform, at):
    waveform.add(f"{at}-ramp_clock/2", "0").add(f"{at}+ramp_clock/2", "vdd")
    waveform.add(f"{at}+ramp_clock/2+high", "vdd").add(f"{at}+ramp_clock*3/2+high", "0")


def sources_of(design, bench):
    launch = Waveform("vlaunch", "clock_launch").add("0", "0")
    _pulse(launch, "t_first")
    _pulse(launch, "t_second")
    launch.add("t_launch-ramp_clock/2", "0").add("t_launch+ramp_clock/2", "vdd")
    waveforms = [launch]
    for capture in design.captures:
        name = capture.name.lower()
        clock = Waveform(f"v{clock_node(capture)}", clock_node(capture)).add("0", "0")
        _pulse(clock, "t_capture_first")
        clock.add(f"t_capture_{name}-ramp_clock/2", "0").add(f"t_capture_{name}+ramp_clock/2", "vdd")
        waveforms.append(clock)
    data = Waveform("vdata", node(design.launch.net(bench.pin))).add("0", "level_first")
    for middle, before, after in (("(t_first+t_second)/2", "level_first", "level_second"),
                                  ("(t_second+t_launch)/2", "level_second", "level_third")):
        data.add(f"{middle}-ramp_data/2", before).add(f"{middle}+ramp_data/2", after)
    return waveforms + [data]


def capture_parameters(design, t_data):
    """Each capture clock edge is its D arrival moved by its own searched skew."""
    lines = []
    for capture in design.captures:
        name = capture.name.lower()
        lines += [f".param t_data_{name}={number(t_data)} skew_{name}_whole=0 skew_{name}_part=0",
                  f".param skew_{name}={{(skew_{name}_whole+skew_{name}_part)*1e-12}}",
                  f".param t_capture_{name}={{t_data_{name}+sign*skew_{name}}}"]
    return lines


def levels(kind, edge, voltage):
    """D of the launch flop at its three edges: the third launches the edge, and the capture flop holds
    the level it must lose (setup) or keep (hold) from its first edge."""
    new, old = (voltage, 0.0) if edge == "rise" else (0.0, voltage)
    return (old, old, new) if kind in ("setup", "arrival") else (new, old, new)


def times(conditions, slew_clock, far):
    ramp_clock = conditions.ramp(slew_clock)
    t_first = 0.1 * NS + ramp_clock / 2
    t_capture_first = t_first + ramp_clock + SETTLE
    t_second = t_capture_first + ramp_clock + SETTLE
    t_launch = t_second + ramp_clock + SETTLE + far
    return dict(vdd=conditions.voltage, ramp_clock=ramp_clock, ramp_data=conditions.ramp(QUICK_SLEW), high=HIGH,
                t_first=t_first, t_capture_first=t_capture_first, t_second=t_second, t_launch=t_launch)


TIMES = ("ramp_clock", "ramp_data", "t_first", "t_capture_first", "t_second", "t_launch")


def _header(key, values, data, kind, edge, sign, voltage):
    lines = [f"* {key}", "set tiskew_void = 0"]
    lines += [f"alterparam {name} = {number(values[name])}" for name in TIMES]
    lines += [f"alterparam t_data_{name.lower()} = {number(value)}" for name, value in data.items()]
    for name, level in zip(("level_first", "level_second", "level_third"), levels(kind, edge, voltage)):
        lines.append(f"alterparam {name} = {number(level)}")
    lines.append(f"alterparam sign = {sign}")
    return lines


def _check(design, bench, values, data, sign, skews, where):
    for chosen in skews:
        given = dict(values)
        for capture in design.captures:
            name = capture.name.lower()
            given[f"t_capture_{name}"] = data[capture.name] + sign * chosen[capture.name]
        for waveform in sources_of(design, bench):
            waveform.check(given, where)


@dataclass(frozen=True)
class Arrival:
    design: str
    slew_clock: float
    edge: str

    @property
    def key(self):
        return f"arrival/{self.design}/c{self.slew_clock / PS:g}/{self.edge}"


def arrival_control(design, bench, conditions, edge, slew_clock, max_step):
    """One transient in which every flop is clocked at the launch edge, as in the design, measuring each capture D."""
    key = Arrival(design.name, slew_clock, edge).key
    values = times(conditions, slew_clock, setup_hold.far_skew(conditions, QUICK_SLEW))
    values["t_capture_first"] = values["t_first"]
    data = {capture.name: values["t_launch"] for capture in design.captures}
    _check(design, bench, values, data, 0, [{capture.name: 0.0 for capture in design.captures}],
           f" in {design.name} {key}")
    t_stop = values["t_launch"] + values["ramp_clock"] / 2 + SETTLE
    vdd = conditions.voltage
    lines = _header(key, values, data, "arrival", edge, 0, vdd) + [f'echo "tiskew {key} begin=1"']
    lines += [*retried_lines(t_stop, max_step), "if $tiskew_ran < 1", f'echo "tiskew {key} void=1"', "else"]
    start = values["t_launch"] - values["ramp_clock"] / 2
    fields = []
    for capture in design.captures:
        measured, named = delay.edge_lines(conditions, capture.name.lower(), f"v({node(capture.net(bench.pin))})", edge,
                                           vdd * conditions.input_threshold, start, values["t_launch"])
        lines += measured
        fields += named
    lines += [f'echo "tiskew {key} {" ".join(fields)}"', "destroy all", "end"]
    return lines


def read_arrivals(design, measurement):
    """{capture name: (arrival, slew)} in seconds, or None for a capture whose D was not measured."""
    found = {}
    for capture in design.captures:
        name = capture.name.lower()
        if measurement.void or float(measurement.fields[f"{name}_ok"]) != 1:
            found[capture.name] = None
            continue
        arrival, slew = float(measurement.fields[f"{name}_delay"]), float(measurement.fields[f"{name}_slew"])
        found[capture.name] = (arrival, slew) if arrival > 0 and slew > 0 else None
    return found


@dataclass(frozen=True)
class PathSearch:
    """The capture edge of one capture flop searched against the launch flop's own D waveform."""
    design: str
    capture: str
    kind: str                  # setup or hold
    edge: str                  # rise: the capture D rises at the launch edge
    slew_clock: float
    arrival: float             # clock edge to D, from the arrival run
    far: float
    narrow: float
    wide: float
    trials: int                # trials allowed inside the bracket
    pct: float
    warm: bool = False
    shortest: bool = False
    seed: float = math.nan

    @property
    def key(self):
        parts = [self.design, self.capture, self.kind, self.edge, f"c{self.slew_clock / PS:.6g}"]
        return "/".join(parts + ["warm"] * self.warm)


def path_search(conditions, design, capture, kind, edge, slew_clock, arrival, slew_data, pct, seed=None):
    """A warm bracket about the seed where one is given and wide enough, else the cold bracket."""
    far = setup_hold.far_skew(conditions, slew_data)
    limit = -(setup_hold.NARROW_BASE + conditions.ramp(slew_clock) / 2)
    narrow, wide, warm = limit, far, False
    if seed is not None:
        low, high = max(seed - WARM_HALF, limit), min(seed + WARM_HALF, far)
        if high - low >= WARM_HALF:
            narrow, wide, warm = low, high, True
    return PathSearch(design, capture, kind, edge, slew_clock, arrival, far, narrow, wide,
                      trials_for(wide - narrow), pct, warm, seed=seed if warm else math.nan)


def group_control(design, bench, conditions, group, max_step):
    """One lockstep group of every capture flop, with setup skew the capture edge less the D arrival and hold the reverse."""
    first = group[0]
    names = [capture.name for capture in design.captures]
    if [search.capture for search in group] != names or any(
            (search.design, search.kind, search.edge, search.slew_clock) != (first.design, first.kind, first.edge, first.slew_clock)
            for search in group):
        raise PathError(f"{design.name}: a search group must hold one search of each capture flop for one check")
    sign = 1 if first.kind == "setup" else -1
    values = times(conditions, first.slew_clock, max(search.far for search in group))
    data = {search.capture: values["t_launch"] + search.arrival for search in group}
    ends_of = {label: {search.capture: getattr(search, label) for search in group} for label in ("far", "wide", "narrow")}
    _check(design, bench, values, data, sign, ends_of.values(), f" in {first.key}")
    ramp_clock = values["ramp_clock"]
    t_stop = max(data[search.capture] + max(sign * search.far, sign * search.narrow, sign * search.wide)
                 for search in group) + ramp_clock / 2 + SETTLE
    # for setup Q takes the new level, and for hold Q keeps the old one, reached from the new level stored first
    output_edge = first.edge if first.kind == "setup" else ("fall" if first.edge == "rise" else "rise")
    middle = conditions.voltage * conditions.input_threshold

    def judge_of(member, capture):
        before = ["let capture_edge = -1",
                  f"meas tran capture_edge when v({clock_node(capture)})={number(middle)} rise=2",
                  f"let capture_watch = capture_edge - {number(ramp_clock / 2)}"]
        output = f"v({node(capture.net(bench.output))})"
        return lambda limit: judge_lines(conditions, member, output, output_edge, t_stop, limit, "capture_edge",
                                                 "$&capture_watch", before)

    judges = [judge_of(member, capture) for member, capture in enumerate(design.captures)]

    def trial(limits):
        return trial_lines(t_stop, max_step, judges, limits)

    def assign(member, whole, part):
        name = names[member].lower()
        return [f"alterparam skew_{name}_whole = {whole}", f"alterparam skew_{name}_part = {part}"]

    def ends(chosen):
        lines = []
        for member, value in enumerate(chosen):
            lines += assign(member, *split_ps(value))
        return lines

    keys = [search.key for search in group]
    lines = _header(first.key, values, data, first.kind, first.edge, sign, conditions.voltage)
    lines += [f'echo "tiskew {key} begin=1"' for key in keys]
    return lines + lockstep(keys, [search.wide for search in group], [search.narrow for search in group],
                                    [search.pct for search in group], [search.trials for search in group],
                                    ends([search.far for search in group]), ends, assign, trial,
                                    seeds=[search.seed for search in group])


def session_deck(design, bench, conditions, measurements, paths, circuit_cards, first):
    """The deck starts with every capture edge at the launch edge, as in the design."""
    instances, loads = circuit_cards
    data = {capture.name: first["t_launch"] for capture in design.captures}
    _check(design, bench, first, data, 0, [{capture.name: 0.0 for capture in design.captures}],
           f" in the first values of {design.name}")
    return decks.render(
        "path.sp", design=design.name, models=str(paths.models), section=paths.section, netlist=str(paths.spice),
        options=decks.OPTIONS, temperature=number(conditions.temperature), voltage=number(conditions.voltage),
        ramp_clock=number(first["ramp_clock"]), ramp_data=number(first["ramp_data"]), high=number(HIGH),
        t_first=number(first["t_first"]), t_capture_first=number(first["t_capture_first"]),
        t_second=number(first["t_second"]), t_launch=number(first["t_launch"]),
        captures="\n".join(capture_parameters(design, first["t_launch"])),
        sources="\n".join(waveform.card() for waveform in sources_of(design, bench)),
        instances="\n".join(instances), loads="\n".join(loads), measurements="\n".join(measurements))


# comparison

FIGURES = ("arrival max", "arrival min", "setup required", "hold required")


def compare(sta, spice, path_delay):
    """(error, bound, met) against ngspice, the bound 10 % of the ngspice path delay, where a missing figure is not met."""
    error = abs(sta - spice) if spice is not None and math.isfinite(spice) else math.nan
    bound = SHARE * path_delay if path_delay is not None and math.isfinite(path_delay) else math.nan
    return error, bound, bool(math.isfinite(error) and math.isfinite(bound) and error <= bound)


def worst(rows):
    """The row whose error takes the largest share of its bound, a row without an error counting as worst of all."""
    if not rows:
        raise PathError("no path figures to judge")

    def share(row):
        error, bound = row["error"], row["bound"]
        return math.inf if not (math.isfinite(error) and math.isfinite(bound) and bound > 0) else error / bound

    return max(rows, key=share)


def figure_rows(design, endpoint, edge, slew_clock, sta, arrival, setup, hold):
    """The four compared figures of one capture D, data edge and clock slew, in seconds."""
    path_delay = arrival[0] if arrival else None
    spice = {"arrival max": path_delay, "arrival min": path_delay,
             "setup required": PERIOD - setup if setup is not None else None,
             "hold required": hold}
    given = {"arrival max": sta["max"]["arrival"], "arrival min": sta["min"]["arrival"],
             "setup required": sta["max"]["required"], "hold required": sta["min"]["required"]}
    rows = []
    for figure in FIGURES:
        error, bound, met = compare(given[figure], spice[figure], path_delay)
        rows.append({"design": design, "endpoint": endpoint, "edge": edge, "clock_slew": slew_clock, "figure": figure,
                     "sta": given[figure], "spice": spice[figure], "path_delay": path_delay,
                     "data_slew": arrival[1] if arrival else None, "error": error, "bound": bound, "met": met})
    return rows


# the whole stage

def run(liberty, build, folder=CASES, designs=DESIGNS, slews=CLOCK_SLEWS, max_step=decks.MAX_STEP, log=sys.stderr):
    build = Path(build)
    cells = _cells(folder, designs)
    if len(cells) != 1:
        raise PathError("the paths are built of one flip-flop cell")
    setup = benches.prepare(cells[0])
    bench = benches.measured(setup)
    _, pct, output_load = setup_hold.constraint_setup(setup, bench)
    conditions = setup.conditions
    time_unit = setup.kit_conditions.time_unit
    load_unit = setup.kit_conditions.capacitive_load_unit
    ports_of = {setup.cell.name: setup.ports}
    found = {name: read_design(folder, name, bench, load_unit) for name in designs}

    # OpenSTA checks
    sta = {}
    for design in found.values():
        for slew in slews:
            sta[(design.name, slew)] = run_sta(design, bench, liberty, slew, output_load,
                                               build / "runs" / "paths" / f"{design.name}-c{slew / PS:g}-sta",
                                               time_unit, load_unit)
    print(f"tiskew: OpenSTA timed {len(sta)} designs and clock slews", file=log)

    # D arrival runs
    cards = {name: circuit(design, bench, ports_of, output_load) for name, design in found.items()}
    batch = [jobs.Session(f"path-{design.name}-c{slew / PS:g}-arrival",
                          [Arrival(design.name, slew, edge) for edge in ("rise", "fall")])
             for design in found.values() for slew in slews]

    def render(session):
        design, slew = found[session.items[0].design], session.items[0].slew_clock
        measurements = []
        for item in session.items:
            measurements += arrival_control(design, bench, conditions, item.edge, slew, max_step)
        first = times(conditions, slew, setup_hold.far_skew(conditions, QUICK_SLEW))
        return session_deck(design, bench, conditions, measurements, setup.paths, cards[design.name], first)

    measured = jobs.sessions(batch, render, lambda item, measurement: read_arrivals(found[item.design], measurement),
                             build, log, valued=None)
    arrivals = {}
    for session in batch:
        for item in session.items:
            for capture, value in measured[item.key].items():
                arrivals[(item.design, item.slew_clock, capture, item.edge)] = value

    # skew searches
    groups = {}
    for design in found.values():
        for slew in slews:
            for edge in ("rise", "fall"):
                for kind, check in (("setup", "max"), ("hold", "min")):
                    group = []
                    for capture in design.captures:
                        arrival = arrivals[(design.name, slew, capture.name, edge)]
                        if arrival is None:
                            break
                        margin = sta[(design.name, slew)][(f"{capture.name}/{bench.pin}", edge)][check]["margin"]
                        group.append(path_search(conditions, design.name, capture.name, kind, edge, slew, arrival[0],
                                                 arrival[1], pct, seed=margin))
                    else:
                        groups[(design.name, slew, edge, kind)] = group
    results = _search(found, bench, conditions, setup.paths, cards, groups, build, "path", max_step, log)

    # a warm bracket that the check rejects is searched again from the cold one, with the rest of its group
    def rejected(search):
        return search.warm and results[search.key].status == "bad bracket"

    retry = {key: [path_search(conditions, search.design, search.capture, search.kind, search.edge, search.slew_clock,
                               search.arrival, _data_slew(arrivals, search), pct) if rejected(search) else search
                   for search in group]
             for key, group in groups.items() if any(rejected(search) for search in group)}
    if retry:
        results |= _search(found, bench, conditions, setup.paths, cards, retry, build, "path-cold", max_step, log)
        groups |= retry

    # compared figures
    rows = []
    for design in found.values():
        for slew in slews:
            for capture in design.captures:
                endpoint = f"{capture.name}/{bench.pin}"
                for edge in ("rise", "fall"):
                    value = {}
                    for kind in ("setup", "hold"):
                        group = groups.get((design.name, slew, edge, kind), [])
                        search = next((search for search in group if search.capture == capture.name), None)
                        result = results.get(search.key) if search else None
                        value[kind] = result.value if result is not None and result.status == "ok" else None
                    rows += figure_rows(design.name, endpoint, edge, slew, sta[(design.name, slew)][(endpoint, edge)],
                                        arrivals[(design.name, slew, capture.name, edge)], value["setup"], value["hold"])
    statuses = {search.key: results[search.key].status for group in groups.values() for search in group
                if results[search.key].status != "ok"}
    return {"rows": rows, "searches_without_value": statuses, "pct": pct, "period": PERIOD,
            "output_load": output_load, "designs": list(designs)}


def _data_slew(arrivals, search):
    return arrivals[(search.design, search.slew_clock, search.capture, search.edge)][1]


def _search(found, bench, conditions, paths, cards, groups, build, label, max_step, log):
    """Results by search key, each session holding a few groups of one design and clock slew."""
    by_deck = {}
    for (name, slew, _, _), group in groups.items():
        by_deck.setdefault((name, slew), []).append(group)
    batch = []
    for (name, slew), entries in by_deck.items():
        for count, chunk in enumerate(jobs.chunks(entries, GROUPS_A_SESSION)):
            batch.append(jobs.Session(f"{label}-{name}-c{slew / PS:g}-{count:03d}",
                                      [search for group in chunk for search in group], chunk))

    def render(session):
        design = found[session.items[0].design]
        measurements = []
        for group in session.parts:
            measurements += group_control(design, bench, conditions, group, max_step)
        first = times(conditions, session.items[0].slew_clock, max(search.far for search in session.parts[0]))
        return session_deck(design, bench, conditions, measurements, paths, cards[design.name], first)

    results = jobs.sessions(batch, render, setup_hold.read, build, log)
    # searches of one group share every transient, so a group counts once
    jobs.tally(label, [results[group[0].key] for session in batch for group in session.parts], log,
               ("search group", "search groups"))
    return results


def _cells(folder, designs):
    cells = set()
    for name in designs:
        cells |= {instance.cell for instance in read_verilog(Path(folder) / f"{name}.v").instances}
    return sorted(cells)


# report

def _ps(seconds):
    return "n/a" if seconds is None or not math.isfinite(seconds) else f"{seconds / PS:.1f}"


def render(found, command, revision):
    rows = found["rows"]
    missed = [row for row in rows if not row["met"]]
    lines = ["# Timed register paths", "", f"Made by `{command}` at {revision}.", "",
             f"OpenSTA times each design with an ideal clock of {found['period'] / NS:g} ns and "
             "`set_clock_transition` at the clock slew. ngspice runs the same netlist at transistor level. "
             "Arrival is the clock 50 % point to the D 50 % point. The setup and hold skews come from the project's own "
             f"search and {found['pct']:g} % pushout criterion, with the capture clock edge moved against the launch flop's "
             "own D waveform. Every figure must lie within 10 % of the ngspice path delay.", ""]
    worst_row = worst(rows)
    lines.append(f"{len(rows) - len(missed)} of {len(rows)} figures meet the bound. The worst is {worst_row['figure']} "
                 f"at {worst_row['endpoint']} of {worst_row['design']}, D {worst_row['edge']}, clock slew "
                 f"{worst_row['clock_slew'] / PS:g} ps: {_ps(worst_row['error'])} ps against a bound of "
                 f"{_ps(worst_row['bound'])} ps.")
    if found["searches_without_value"]:
        lines.append("Searches without a value: " + ", ".join(f"{key} ({status})"
                                                             for key, status in found["searches_without_value"].items()) + ".")
    lines += ["", "| design | endpoint | D | clock slew (ps) | figure | OpenSTA (ps) | ngspice (ps) | error (ps) | bound (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['design']} | {row['endpoint']} | {row['edge']} | {row['clock_slew'] / PS:g} | {row['figure']} | "
                     f"{_ps(row['sta'])} | {_ps(row['spice'])} | {_ps(row['error'])} | {_ps(row['bound'])} |")
    lines.append("")
    return "\n".join(lines)

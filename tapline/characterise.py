# Cell characterisation with ngspice
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tapline.logic import Function, arcs, distinct_states

# Table grid, shared by every cell of the library
SLEWS_NS = (0.02, 0.06, 0.15, 0.4, 1.0)
LOADS_PF = (0.001, 0.004, 0.01, 0.025, 0.06)

# Point where capacitance is taken and where Verilog and datasheets quote delays
NOMINAL_SLEW_NS = 0.06
NOMINAL_LOAD_PF = 0.004

# Kit thresholds, as in its Liberty headers
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Input edges start after this, in ns
START_NS = 0.1

# Cap the time step at 5 ps: 1 ps ran four times longer on tapline_mux4_1 and moved its fastest
# transition by 0.6%
TIME_STEP_PS = 5

# An output must end each edge within this share of its rail
SETTLE_SHARE = 0.02

SUPPLIES = ("VDD", "VSS")
DESCRIPTION_KEYS = {"description", "inputs", "outputs", "physical", "kit_cell", "kit_pins"}
KIT = "ihp-sg13g2"


class CharacteriseError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: dict
    description: str
    physical: bool = False


@dataclass
class Arc:
    output: str
    related: str
    sense: str
    # Tables by output edge: {"rise": {"delay": rows, "transition": rows, "energy": rows}, "fall": ...}
    tables: dict = field(default_factory=dict)
    # Side state that set each point of the delay tables, for the report
    worst_states: dict = field(default_factory=dict)


@dataclass
class Result:
    cell: Cell
    corner: Corner
    arcs: list
    capacitance: dict
    leakage: list


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{what} {path} is not valid TOML: {error}") from None


def read_corners(path):
    """Corners of the locked limits file, by name."""
    data = read_toml(path, "limits file")
    if data.get("kit") != KIT:
        raise CharacteriseError(f"limits file {path} names kit {data.get('kit')!r}; tapline is characterised on {KIT} only")
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]), entry["res"], entry["cap"])
        except KeyError as error:
            raise CharacteriseError(f"corner in {path} has no {error.args[0]}") from None
    if not corners:
        raise CharacteriseError(f"limits file {path} has no corners")
    return corners


def subckt_ports(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{netlist} has no .subckt {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def read_cell(description, netlist):
    """A cell's pins and functions from its description file and its netlist's port order."""
    description = Path(description)
    data = read_toml(description, "cell description")
    unknown = sorted(set(data) - DESCRIPTION_KEYS)
    if unknown:
        raise CharacteriseError(f"cell description {description} has unknown keys: {', '.join(unknown)}")
    name = description.stem
    ports = subckt_ports(netlist, name)
    inputs = list(data.get("inputs", []))
    outputs = {pin: Function(text) for pin, text in data.get("outputs", {}).items()}
    physical = bool(data.get("physical", False))
    if physical and (inputs or outputs):
        raise CharacteriseError(f"{description}: a physical cell has no signal pins")
    if not physical and not outputs:
        raise CharacteriseError(f"{description} has no outputs")
    for pin in list(inputs) + list(outputs) + list(SUPPLIES):
        if pin not in ports:
            raise CharacteriseError(f"pin {pin} of {description} is not a port of {name} in {netlist}")
    for pin in ports:
        if pin not in inputs and pin not in outputs and pin not in SUPPLIES:
            raise CharacteriseError(f"port {pin} of {name} is neither an input, an output nor a supply in {description}")
    for pin, function in outputs.items():
        for used in function.inputs:
            if used not in inputs:
                raise CharacteriseError(f"function of {pin} in {description} uses {used}, which is not an input")
    return Cell(name, ports, inputs, outputs, data.get("description", ""), physical)


# Decks

def header(corner, netlist, title):
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
    ])


def instance(cell):
    return f"Xcell {' '.join(cell.ports)} {cell.name}"


def ramp_ns(slew):
    """Full length of a straight ramp whose 20 to 80% time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def hold_ns(load):
    return 1.5 + 50.0 * load


def timing_deck(cell, corner, netlist, output, related, state, high):
    """One ngspice run for every table point of one arc and side state: input up, then down."""
    vdd = corner.vdd
    out_first = "rise" if high else "fall"
    out_second = "fall" if high else "rise"
    lines = [header(corner, netlist, f"{cell.name} {related} to {output}, {corner.name}")]
    lines.append(f".param ramp=1n hold=1n t1={START_NS:g}n")
    lines.append(f"Vin {related} 0 pwl(0 0 't1' 0 't1+ramp' {{vdd}} 't1+ramp+hold' {{vdd}} 't1+2*ramp+hold' 0)")
    for name, value in sorted(state.items()):
        lines.append(f"Vside_{name} {name} 0 {vdd if value else 0:g}")
    lines.append(instance(cell))
    lines.append(".param load=1f")
    lines.append(f"Cload {output} 0 {{load}}")
    lines.append(".control")
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            ramp = ramp_ns(slew)
            hold = hold_ns(load)
            t1 = START_NS
            t2 = t1 + ramp + hold
            end = t2 + ramp + hold
            lines += [
                f"alterparam ramp={ramp:.6g}n",
                f"alterparam hold={hold:.6g}n",
                f"alterparam load={load * 1000:.6g}f",
                "reset",
                f"tran {TIME_STEP_PS:g}p {end + 0.05:.6g}n",
                f"meas tran delay_first trig v({related}) val={vdd * DELAY_THRESHOLD:g} rise=1 "
                f"targ v({output}) val={vdd * DELAY_THRESHOLD:g} {out_first}=1",
                f"meas tran delay_second trig v({related}) val={vdd * DELAY_THRESHOLD:g} fall=1 "
                f"targ v({output}) val={vdd * DELAY_THRESHOLD:g} {out_second}=1",
                f"meas tran low_first when v({output})={vdd * SLEW_LOW:g} {out_first}=1",
                f"meas tran high_first when v({output})={vdd * SLEW_HIGH:g} {out_first}=1",
                f"meas tran low_second when v({output})={vdd * SLEW_LOW:g} {out_second}=1",
                f"meas tran high_second when v({output})={vdd * SLEW_HIGH:g} {out_second}=1",
                f"meas tran charge_first integ i(Vvdd) from={t1:.6g}n to={t2:.6g}n",
                f"meas tran charge_second integ i(Vvdd) from={t2:.6g}n to={end:.6g}n",
                f"meas tran input_first integ i(Vin) from={t1:.6g}n to={t2:.6g}n",
                f"meas tran input_second integ i(Vin) from={t2:.6g}n to={end:.6g}n",
                f"meas tran settle_first find v({output}) at={t2:.6g}n",
                f"meas tran settle_second find v({output}) at={end:.6g}n",
            ]
            for name in TIMING_RESULTS:
                lines.append(f'echo "result {i} {j} {name} $&{name}"')
    lines += [f'echo "{END_OF_RESULTS}"', ".endc", ".end", ""]
    return "\n".join(lines)


TIMING_RESULTS = ("delay_first", "delay_second", "low_first", "high_first", "low_second", "high_second",
                  "charge_first", "charge_second", "input_first", "input_second",
                  "settle_first", "settle_second")


def leakage_deck(cell, corner, netlist, states):
    lines = [header(corner, netlist, f"{cell.name} leakage, {corner.name}")]
    for name in cell.inputs:
        lines.append(f".param level_{name}=0")
        lines.append(f"Vin_{name} {name} 0 {{level_{name}}}")
    lines.append(instance(cell))
    lines.append(".control")
    for index, state in enumerate(states):
        for name, value in sorted(state.items()):
            lines.append(f"alterparam level_{name}={corner.vdd if value else 0:g}")
        lines += ["reset", "op", "let supply = i(Vvdd)", f'echo "result {index} 0 supply $&supply"']
        for name in cell.inputs:
            lines += [f"let input_{name} = i(Vin_{name})", f'echo "result {index} 0 input_{name} $&input_{name}"']
    lines += [f'echo "{END_OF_RESULTS}"', ".endc", ".end", ""]
    return "\n".join(lines)


# Runs

def run_deck(folder, deck):
    """Run one deck in its own folder with one thread and return ngspice's output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(root) / KIT / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise CharacteriseError(f"the kit's {spiceinit} does not exist")
    # Append one thread, because ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    environment = dict(os.environ, PDK_ROOT=root, PDK=KIT, OMP_NUM_THREADS="1")
    completed = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                               capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    (folder / "ngspice.out").write_text(output)
    if completed.returncode != 0:
        raise CharacteriseError(f"ngspice exited {completed.returncode} in {folder}: {last_error(output)}")
    return output


def last_error(output):
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    return errors[-1] if errors else "no error line"


RESULT = re.compile(r"^result (\d+) (\d+) (\w+) ?(.*)$")
END_OF_RESULTS = "end of results"


def parse_results(output, names, rows, columns, source="ngspice output"):
    """Values printed as 'result ROW COLUMN NAME VALUE'; anything missing or unreadable is an error."""
    values = {}
    ended = False
    for line in output.splitlines():
        if line.strip() == END_OF_RESULTS:
            ended = True
            continue
        if not line.startswith("result"):
            continue
        if ended:
            raise CharacteriseError(f"{source}: result after the end of results: {line!r}")
        match = RESULT.match(line.strip())
        if not match:
            raise CharacteriseError(f"{source}: cannot read line {line!r}")
        row, column, name, text = int(match.group(1)), int(match.group(2)), match.group(3), match.group(4).strip()
        if name not in names or row >= rows or column >= columns:
            raise CharacteriseError(f"{source}: unexpected result {line!r}")
        if not text:
            raise CharacteriseError(f"{source}: measurement {name} failed at point {row} {column}")
        try:
            value = float(text)
        except ValueError:
            raise CharacteriseError(f"{source}: {name} at point {row} {column} is not a number: {text!r}") from None
        if (row, column, name) in values:
            raise CharacteriseError(f"{source}: {name} at point {row} {column} printed twice")
        values[(row, column, name)] = value
    missing = [(row, column, name) for row in range(rows) for column in range(columns) for name in names
               if (row, column, name) not in values]
    if missing:
        row, column, name = missing[0]
        raise CharacteriseError(f"{source}: {len(missing)} results missing, first {name} at point {row} {column} "
                                f"(truncated or failed run?)")
    if not ended:
        raise CharacteriseError(f"{source}: no '{END_OF_RESULTS}' line after the results (truncated run?)")
    return values


def timing_tables(values, corner, first_high, supply_leakage):
    """Delay, transition and internal energy by output edge, from one arc run.

    Times are in ns and energies in pJ. Energy is taken from VDD over each edge's window, less the DC supply
    current of the state that the edge ends in (supply_leakage, A, by edge) and less the load's C V^2 where
    the edge charges it.
    """
    vdd = corner.vdd
    tables = {}
    for edge, rises in (("first", first_high), ("second", not first_high)):
        delay_name, low, high, charge, settle = (f"{name}_{edge}" for name in
                                                 ("delay", "low", "high", "charge", "settle"))
        delay = [[0.0] * len(LOADS_PF) for _ in SLEWS_NS]
        transition = [[0.0] * len(LOADS_PF) for _ in SLEWS_NS]
        energy = [[0.0] * len(LOADS_PF) for _ in SLEWS_NS]
        settled = []
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_PF):
                window = (ramp_ns(slew) + hold_ns(load)) * 1e-9
                d = values[(i, j, delay_name)] * 1e9
                if d <= 0:
                    raise CharacteriseError(f"delay at slew {slew} ns, load {load} pF is not positive: {d:g} ns")
                t = (values[(i, j, high)] - values[(i, j, low)]) * 1e9 * (1 if rises else -1)
                if t <= 0:
                    raise CharacteriseError(f"transition at slew {slew} ns, load {load} pF is not positive: "
                                            f"{t:g} ns (output edge sense?)")
                settled.append(values[(i, j, settle)])

                # ngspice gives a source's current into its positive node, so a supply that delivers is negative
                delivered = -(values[(i, j, charge)] - supply_leakage[edge] * window) * vdd
                if rises:
                    delivered -= load * 1e-12 * vdd * vdd
                delay[i][j] = d
                transition[i][j] = t
                energy[i][j] = delivered * 1e12
        tables[edge] = {"delay": delay, "transition": transition, "energy": energy, "settled": settled}
    return tables


def check_settled(tables, corner, first_high, source):
    vdd = corner.vdd
    for edge, target in (("first", vdd if first_high else 0.0), ("second", 0.0 if first_high else vdd)):
        for value in tables[edge]["settled"]:
            if abs(value - target) > SETTLE_SHARE * vdd:
                raise CharacteriseError(f"{source}: output ended the {edge} edge at {value:.4g} V, "
                                        f"not within {SETTLE_SHARE:.0%} of {target:g} V")


def worst(candidates):
    """Pointwise slowest candidate: each is (label, delay rows, transition rows, energy rows).

    Returns the delay, the transition and energy of the same candidate, and the label that set each point.
    """
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    rows = len(candidates[0][1])
    columns = len(candidates[0][1][0])
    delay = [[0.0] * columns for _ in range(rows)]
    transition = [[0.0] * columns for _ in range(rows)]
    energy = [[0.0] * columns for _ in range(rows)]
    labels = [[""] * columns for _ in range(rows)]
    for i in range(rows):
        for j in range(columns):
            label, d, t, e = max(candidates, key=lambda candidate: candidate[1][i][j])
            delay[i][j], transition[i][j], energy[i][j], labels[i][j] = d[i][j], t[i][j], e[i][j], label
    return delay, transition, energy, labels


def input_capacitance(values, corner, point):
    """Rise and fall capacitance in pF at one table point, as charge from the input source over the swing."""
    i, j = point
    rise = -values[(i, j, "input_first")] / corner.vdd * 1e12
    fall = values[(i, j, "input_second")] / corner.vdd * 1e12
    for label, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise CharacteriseError(f"{label} capacitance is not positive ({value:g} pF): input source sense?")
    return rise, fall


def leakage_states(cell):
    states = []
    for index in range(2 ** len(cell.inputs)):
        states.append({name: (index >> bit) & 1 for bit, name in enumerate(cell.inputs)})
    return states


def state_key(state):
    return tuple(sorted(state.items()))


def plan(cell, corner, netlist, workspace):
    """The ngspice runs of one cell at one corner: one per arc and side state, one for leakage."""
    workspace = Path(workspace)
    jobs = []
    if cell.physical:
        return jobs
    for output, function in cell.outputs.items():
        for related, (sense, states) in arcs(function, cell.inputs).items():
            for state, high in distinct_states(function, related, states):
                label = "_".join(f"{name}{value}" for name, value in sorted(state.items())) or "none"
                deck = timing_deck(cell, corner, netlist, output, related, state, high)
                jobs.append(((output, related, sense, label, state, high), workspace / f"{output}_{related}_{label}", deck))
    jobs.append((("leakage",), workspace / "leakage", leakage_deck(cell, corner, netlist, leakage_states(cell))))
    return jobs


def run_jobs(jobs, workers=None):
    """Run decks in parallel, one ngspice process with one thread each, and return their outputs in order."""
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return list(pool.map(lambda job: run_deck(job[1], job[2]), jobs))


def collect(cell, corner, jobs, outputs):
    """Tables, capacitance and leakage of one cell at one corner from its finished runs."""
    if cell.physical:
        return Result(cell, corner, [], {}, [])
    if len(outputs) != len(jobs):
        raise CharacteriseError(f"{cell.name}: {len(outputs)} outputs for {len(jobs)} runs")

    # Leakage first, because energy is measured beyond it
    states = leakage_states(cell)
    leakage = []
    supply_current = {}
    for (key, folder, _), output in zip(jobs, outputs):
        if key[0] != "leakage":
            continue
        names = ("supply",) + tuple(f"input_{name}" for name in cell.inputs)
        values = parse_results(output, names, len(states), 1, str(folder / "ngspice.out"))
        for index, state in enumerate(states):
            # Sum the power of every source: VDD and the inputs held high
            power = -values[(index, 0, "supply")] * corner.vdd
            for name in cell.inputs:
                power -= values[(index, 0, f"input_{name}")] * (corner.vdd if state[name] else 0.0)
            leakage.append((state, power * 1e12))
            supply_current[state_key(state)] = values[(index, 0, "supply")]
    if len(leakage) != len(states):
        raise CharacteriseError(f"{cell.name}: no leakage run")

    # Tables by arc, every side state kept
    found = {}
    capacitance = {}
    nominal = (SLEWS_NS.index(NOMINAL_SLEW_NS), LOADS_PF.index(NOMINAL_LOAD_PF))
    for (key, folder, _), output in zip(jobs, outputs):
        if key[0] == "leakage":
            continue
        output_pin, related, sense, label, state, high = key
        source = str(folder / "ngspice.out")
        values = parse_results(output, TIMING_RESULTS, len(SLEWS_NS), len(LOADS_PF), source)
        ends = {"first": supply_current[state_key({**state, related: 1})],
                "second": supply_current[state_key({**state, related: 0})]}
        tables = timing_tables(values, corner, high, ends)
        check_settled(tables, corner, high, source)
        if related not in capacitance:
            capacitance[related] = input_capacitance(values, corner, nominal)
        arc = found.setdefault((output_pin, related), {"sense": sense, "rise": [], "fall": []})
        first, second = ("rise", "fall") if high else ("fall", "rise")
        for edge, name in ((first, "first"), (second, "second")):
            part = tables[name]
            arc[edge].append((label, part["delay"], part["transition"], part["energy"]))

    # Slowest side state at each point
    result = []
    for (output_pin, related), arc in found.items():
        entry = Arc(output_pin, related, arc["sense"])
        for edge in ("rise", "fall"):
            delay, transition, energy, labels = worst(arc[edge])
            entry.tables[edge] = {"delay": delay, "transition": transition, "energy": energy}
            entry.worst_states[edge] = labels
        result.append(entry)
    return Result(cell, corner, result, capacitance, leakage)


def characterise(cell, corner, netlist, workspace, workers=None):
    """Every arc, capacitance and leakage state of one cell at one corner."""
    jobs = plan(cell, corner, netlist, workspace)
    return collect(cell, corner, jobs, run_jobs(jobs, workers))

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
DESCRIPTION_KEYS = {"description", "inputs", "outputs", "physical", "kit_cell", "kit_pins", "kit_held",
                    "no_kit_cell", "flip_flop", "loads_pf", "macro_load", "bias", "receiver"}
KIT = "ihp-sg13g2"

# State variables of a flip-flop's ff group
STATE = "IQ"
STATE_INVERTED = "IQN"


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
    loads: tuple = LOADS_PF
    # Clock and data pins of a flip-flop ({"clocked_on": "CK", "next_state": "D"}), empty for a gate
    flip_flop: dict = field(default_factory=dict)
    # Ports held at a fixed voltage in every deck, such as {"VSSD": 0.0}
    bias: dict = field(default_factory=dict)
    receiver: bool = False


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
    # Flip-flops only: constraint tables by (kind, edge), pin energy by pin, and the transient count
    constraints: dict = field(default_factory=dict)
    pin_energy: dict = field(default_factory=dict)
    transients: int = 0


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
    bias = read_bias(data.get("bias"), ports, inputs, outputs, description, netlist)
    for pin in ports:
        if pin not in inputs and pin not in outputs and pin not in SUPPLIES and pin not in bias:
            raise CharacteriseError(f"port {pin} of {name} is neither an input, an output, a supply nor a bias "
                                    f"in {description}")
    flip_flop = read_flip_flop(data.get("flip_flop"), inputs, description)
    if flip_flop and [function.text.strip() for function in outputs.values()] != [STATE]:
        raise CharacteriseError(f"{description}: the characteriser measures a flip-flop with one output whose "
                                f"function is {STATE}")
    for pin, function in outputs.items():
        for used in function.inputs:
            if not flip_flop and used not in inputs:
                raise CharacteriseError(f"function of {pin} in {description} uses {used}, which is not an input")
    loads = read_loads(data.get("loads_pf"), description)
    if flip_flop and any(bias.values()):
        raise CharacteriseError(f"{description}: the flip-flop's leakage run counts no bias power, so hold its bias "
                                f"ports at 0 V")
    receiver = data.get("receiver", False)
    if not isinstance(receiver, bool):
        raise CharacteriseError(f"receiver in {description} must be true or false, not {receiver!r}")
    if receiver and (flip_flop or len(inputs) != 1 or len(outputs) != 1):
        raise CharacteriseError(f"{description}: a receiver is a gate with one input and one output")
    return Cell(name, ports, inputs, outputs, data.get("description", ""), physical, loads, flip_flop, bias, receiver)


def read_bias(entry, ports, inputs, outputs, description, netlist):
    """Ports held at a fixed voltage, in V, that are neither signals nor supplies."""
    if entry is None:
        return {}
    if not isinstance(entry, dict):
        raise CharacteriseError(f"bias in {description} must be a table of ports and volts, such as {{VSSD = 0.0}}")
    bias = {}
    for port, value in entry.items():
        if port not in ports:
            raise CharacteriseError(f"bias {port} in {description} is not a port of the netlist {netlist}")
        if port in inputs or port in outputs or port in SUPPLIES:
            kind = "an input" if port in inputs else "an output" if port in outputs else "a supply"
            raise CharacteriseError(f"bias {port} in {description} names {kind}, which the decks drive already")
        # Refuse booleans, which TOML keeps apart from numbers but Python counts as integers
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CharacteriseError(f"bias {port} in {description} is {value!r}, not a number of volts")
        bias[port] = float(value)
    return bias


def read_flip_flop(entry, inputs, description):
    """Clock and data pin of a flip-flop description, or {} for a gate."""
    if entry is None:
        return {}
    if not isinstance(entry, dict) or set(entry) != {"clocked_on", "next_state"}:
        raise CharacteriseError(f"flip_flop in {description} must give exactly clocked_on and next_state")
    clock, data = entry["clocked_on"], entry["next_state"]
    # Drive one clock and one data pin, because the constraint runs have no other side input
    if sorted(inputs) != sorted([clock, data]) or clock == data:
        raise CharacteriseError(f"flip_flop in {description}: the inputs {inputs} must be exactly the clock "
                                f"{clock!r} and the data pin {data!r}")
    return {"clocked_on": clock, "next_state": data}


def read_loads(entry, description):
    """A cell's own load index in pF, or the library's."""
    if entry is None:
        return LOADS_PF
    try:
        loads = tuple(float(value) for value in entry)
    except (TypeError, ValueError):
        raise CharacteriseError(f"loads_pf in {description} is not a list of numbers") from None
    if len(loads) < 2 or list(loads) != sorted(set(loads)) or loads[0] <= 0:
        raise CharacteriseError(f"loads_pf in {description} must hold at least two positive loads in rising order")
    if NOMINAL_LOAD_PF not in loads:
        raise CharacteriseError(f"loads_pf in {description} must hold the nominal load of {NOMINAL_LOAD_PF:g} pF")
    return loads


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
    """The cell, after a DC source on each of its bias ports."""
    lines = [f"Vbias_{port} {port} 0 {volts:g}" for port, volts in sorted(cell.bias.items())]
    return "\n".join(lines + [f"Xcell {' '.join(cell.ports)} {cell.name}"])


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
        for name in sorted(cell.bias):
            lines += [f"let bias_{name} = i(Vbias_{name})", f'echo "result {index} 0 bias_{name} $&bias_{name}"']
    lines += [f'echo "{END_OF_RESULTS}"', ".endc", ".end", ""]
    return "\n".join(lines)


# Runs

def schematic_spice(text):
    """A CDL netlist with its MOS lines as instances of the kit's model subcircuits, as ngspice needs."""
    text = re.sub(r"^M", "XM", text, flags=re.MULTILINE)
    return re.sub(r"^\*\.PININFO.*$", "", text, flags=re.MULTILINE)


def prepare_run(folder, deck):
    """An empty run folder with the deck and the kit's .spiceinit, and the environment for ngspice."""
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
    return folder, dict(os.environ, PDK_ROOT=root, PDK=KIT, OMP_NUM_THREADS="1")


def run_deck(folder, deck):
    """Run one deck in its own folder with one thread and return ngspice's output."""
    folder, environment = prepare_run(folder, deck)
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
    if cell.flip_flop:
        return plan_flip_flop(cell, corner, netlist, workspace)
    for output, function in cell.outputs.items():
        for related, (sense, states) in arcs(function, cell.inputs).items():
            for state, high in distinct_states(function, related, states):
                label = "_".join(f"{name}{value}" for name, value in sorted(state.items())) or "none"
                deck = timing_deck(cell, corner, netlist, output, related, state, high)
                jobs.append(((output, related, sense, label, state, high), workspace / f"{output}_{related}_{label}", deck))
    jobs.append((("leakage",), workspace / "leakage", leakage_deck(cell, corner, netlist, leakage_states(cell))))
    return jobs


def run_job(job):
    """A deck runs in batch mode; a search object drives its own ngspice session."""
    _, folder, work = job
    if isinstance(work, str):
        return run_deck(folder, work)
    return work.run(folder)


def run_jobs(jobs, workers=None):
    """Run jobs in parallel, one ngspice process with one thread each, and return their outputs in order."""
    # Start the searches first, because each takes several times longer than a batch deck
    order = sorted(range(len(jobs)), key=lambda index: isinstance(jobs[index][2], str))
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        outputs = dict(zip(order, pool.map(run_job, [jobs[index] for index in order])))
    return [outputs[index] for index in range(len(jobs))]


def collect(cell, corner, jobs, outputs):
    """Tables, capacitance and leakage of one cell at one corner from its finished runs."""
    if cell.physical:
        return Result(cell, corner, [], {}, [])
    if len(outputs) != len(jobs):
        raise CharacteriseError(f"{cell.name}: {len(outputs)} outputs for {len(jobs)} runs")
    if cell.flip_flop:
        return collect_flip_flop(cell, corner, jobs, outputs)

    # Leakage first, because energy is measured beyond it
    states = leakage_states(cell)
    leakage = []
    supply_current = {}
    for (key, folder, _), output in zip(jobs, outputs):
        if key[0] != "leakage":
            continue
        names = (("supply",) + tuple(f"input_{name}" for name in cell.inputs)
                 + tuple(f"bias_{name}" for name in sorted(cell.bias)))
        values = parse_results(output, names, len(states), 1, str(folder / "ngspice.out"))
        for index, state in enumerate(states):
            # Sum the power of every source: VDD, the inputs held high and the bias ports
            power = -values[(index, 0, "supply")] * corner.vdd
            for name in cell.inputs:
                power -= values[(index, 0, f"input_{name}")] * (corner.vdd if state[name] else 0.0)
            for name, volts in cell.bias.items():
                power -= values[(index, 0, f"bias_{name}")] * volts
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


# Flip-flops

# A setup, hold or pulse width fails where Q ends wrong or its clock-to-Q delay exceeds the delay with the
# data settled long before by more than this share
PUSH_OUT_SHARE = 0.10

# Close each search to 1 ps within a fixed count of transient runs
SEARCH_TOLERANCE_NS = 0.001
SEARCH_RUNS = 40

# Bracket a table point first this far either side of its neighbour's value, in ns and as a share of the
# slew between them
PROBE_NS = 0.005
PROBE_SHARE = 0.1

# Waits in ns: the pulse that stores the starting state, the gap around a data edge, the settling after an
# edge that moves no output, the tail after the last edge and a leakage state's dwell
INIT_HIGH_NS = 0.6
GAP_NS = 0.2
QUIET_NS = 0.8
TAIL_NS = 1.5
DWELL_NS = 3.0
AVERAGE_NS = 1.0

# Waveform slots of the parameterised sources in the search decks
CLOCK_SLOTS = 9
DATA_SLOTS = 5


def settle_ns(load):
    """Time for Q to settle after a clock edge that moves it."""
    return 1.0 + 10.0 * load


class Waveform:
    """Pwl points (ns, V) of a signal that starts at a rail and moves through straight ramps."""

    def __init__(self, vdd, level):
        self.vdd = vdd
        self.points = [(0.0, level * vdd)]

    def move(self, start, length, level):
        if start <= self.points[-1][0]:
            raise CharacteriseError(f"waveform edge at {start:.4g} ns does not follow the previous point")
        self.points += [(start, self.points[-1][1]), (start + length, level * self.vdd)]
        return start + length

    def pulse(self, start, ramp, width):
        """A pulse to the other rail whose 50% points are width apart; one narrower than its ramp turns back
        before the far rail, as a triangle."""
        level = self.points[-1][1] / self.vdd
        far = 1 - level
        if width > ramp:
            self.move(start, ramp, far)
            return self.move(start + width, ramp, level)
        peak = level + (far - level) * (width + ramp) / (2 * ramp)
        self.move(start, (width + ramp) / 2, peak)
        self.points.append((start + width + ramp, level * self.vdd))
        return start + width + ramp


def source_lines(name, node, slots):
    """A pwl source whose points are parameters name_t1, name_v1, ..., set with alterparam."""
    lines = [f".param {name}_v0=0"]
    for slot in range(1, slots):
        lines.append(f".param {name}_t{slot}={slot}n {name}_v{slot}=0")
    points = " ".join(f"'{name}_t{slot}' '{name}_v{slot}'" for slot in range(1, slots))
    lines.append(f"V{name} {node} 0 pwl(0 '{name}_v0' {points})")
    return lines


def settings(name, points, slots):
    """alterparam lines that set a parameterised source to a waveform, the last level held in spare slots."""
    if len(points) > slots:
        raise CharacteriseError(f"waveform {name} has {len(points)} points for {slots} slots")
    last_time, last_level = points[-1]
    padded = list(points) + [(last_time + 0.001 * index, last_level) for index in range(1, slots - len(points) + 1)]
    lines = [f"alterparam {name}_v0={padded[0][1]:.6g}"]
    for slot, (time, level) in enumerate(padded[1:], 1):
        lines += [f"alterparam {name}_t{slot}={time:.6f}n", f"alterparam {name}_v{slot}={level:.6g}"]
    return lines


# ngspice in pipe mode

class Session:
    """One ngspice process in pipe mode: commands go in on stdin in batches, and each batch's output is read
    up to an echoed marker. A process that ends before its marker is an error."""

    def __init__(self, folder, deck, command=("ngspice", "-p")):
        self.folder, environment = prepare_run(folder, deck)
        self.source = str(self.folder / "ngspice.out")
        self.log = (self.folder / "ngspice.out").open("w")
        self.batches = 0
        self.process = subprocess.Popen(list(command), cwd=self.folder, env=environment, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        loaded = self.send(["source deck.cir"])
        errors = [line for line in loaded if line.lower().startswith("error")]
        if errors:
            self.close()
            raise CharacteriseError(f"ngspice could not load the deck in {self.folder}: {errors[0].strip()}")

    def send(self, lines):
        """Output lines of one batch of commands, up to its marker."""
        self.batches += 1
        marker = f"end of batch {self.batches}"
        try:
            self.process.stdin.write("\n".join([*lines, f'echo "{marker}"']) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            # Read what it printed before it ended, for the message below
            pass
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                break
            self.log.write(line)
            if line.rstrip("\r\n") == marker:
                return output
            output.append(line)
        code = self.process.wait()
        self.log.close()
        raise CharacteriseError(f"ngspice ended (exit {code}) before the end of batch {self.batches} in "
                                f"{self.source}: {last_error(''.join(output))}")

    def measure(self, lines, required, optional=()):
        """Run commands and read the values that they leave, printed by name."""
        names = tuple(required) + tuple(optional)
        output = self.send(list(lines) + [f'echo "result {name} $&{name}"' for name in names])
        return read_measures(output, required, optional, f"{self.source}, batch {self.batches}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            rest = self.process.stdout.read()
            self.log.write(rest)
            self.process.wait()
        if not self.log.closed:
            self.log.close()
        return self.process.returncode


MEASURE = re.compile(r"^result (\w+)(?: (.*))?$")


def read_measures(lines, required, optional=(), source="ngspice output"):
    """Values printed as 'result NAME VALUE'. A required value must be a number; an optional one may be empty
    (a measurement that found no crossing). Anything else is an error."""
    values = {}
    for line in lines:
        if not line.startswith("result"):
            continue
        match = MEASURE.match(line.strip())
        if not match:
            raise CharacteriseError(f"{source}: cannot read line {line.strip()!r}")
        name, text = match.group(1), (match.group(2) or "").strip()
        if name not in required and name not in optional:
            raise CharacteriseError(f"{source}: unexpected result {line.strip()!r}")
        if name in values:
            raise CharacteriseError(f"{source}: {name} printed twice")
        if not text:
            if name in required:
                raise CharacteriseError(f"{source}: measurement {name} failed")
            values[name] = None
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise CharacteriseError(f"{source}: {name} is not a number: {text!r}") from None
    missing = [name for name in (*required, *optional) if name not in values]
    if missing:
        raise CharacteriseError(f"{source}: no value for {', '.join(missing)} (truncated or garbled output?)")
    return values


# Constraint search

def boundary(evaluate, low, high, top=None, guess=None, spread=0.0, tolerance=SEARCH_TOLERANCE_NS,
             runs=SEARCH_RUNS, what="search"):
    """The least passing value in a window, to within the tolerance, where larger values pass.

    evaluate(x) gives the excess over the limit (a pass at or below 0), or None where the cell fails outright.
    The search keeps a bracket, a pass above and a fail below, and steps by the secant through the two
    nearest measured points, or by bisection where the secant leaves the bracket, a fail has no excess or the
    last two secant steps shrank the bracket by less than half. top is the known excess at high, if any.
    A guess is bracketed first, spread above and below it, with the spread doubled each time it misses.
    """
    count = 0

    def run(x):
        nonlocal count
        count += 1
        return evaluate(x)

    top = run(high) if top is None else top
    if top is None or top > 0:
        raise CharacteriseError(f"{what}: fails at {high * 1000:.1f} ps, the top of its window, so it never resolves")
    passing, failing = (high, top), None
    measured = [(high, top)]

    def record(x, value):
        nonlocal passing, failing
        if value is not None:
            measured.append((x, value))
        if value is not None and value <= 0:
            passing = (x, value)
        else:
            failing = (x, value)
        return value is not None and value <= 0

    # Bracket the guess, above it first, and fall back on the bottom of the window
    if guess is not None and spread > 0:
        step = spread
        while count < runs and guess + step < passing[0] and not record(guess + step, run(guess + step)):
            step *= 2
        step = spread
        while not failing and count < runs and guess - step > low and record(guess - step, run(guess - step)):
            step *= 2
    if not failing and record(low, run(low)):
        raise CharacteriseError(f"{what}: passes at {low * 1000:.1f} ps, the bottom of its window, so it never "
                                f"resolves")
    slow = 0
    while True:
        width = passing[0] - failing[0]
        if width <= tolerance:
            return passing[0]
        if count >= runs:
            raise CharacteriseError(f"{what}: the bracket is still {width * 1000:.2f} ps wide after {runs} runs, "
                                    f"so it never resolves")

        # Take the secant through the two measured points nearest the bracket
        x = None
        if slow < 2:
            nearest = sorted(measured, key=lambda point: abs(point[0] - (passing[0] + failing[0]) / 2))[:2]
            (x0, f0), (x1, f1) = nearest if len(nearest) == 2 else (nearest[0], nearest[0])
            if f1 != f0:
                estimate = x1 - f1 * (x1 - x0) / (f1 - f0)
                if failing[0] < estimate < passing[0]:
                    # Step at least half the tolerance in from either end, so that the bracket can close
                    x = min(max(estimate, failing[0] + tolerance / 2), passing[0] - tolerance / 2)
        if x is None:
            x = (passing[0] + failing[0]) / 2
            slow = 0
        else:
            slow += 1

        record(x, run(x))
        if passing[0] - failing[0] <= width / 2:
            slow = 0


def greatest(candidates, what):
    """The greatest of several constraint values, such as the pulse widths for both stored levels."""
    if not candidates:
        raise CharacteriseError(f"{what}: no value to choose from")
    return max(candidates)


class ConstraintArc:
    """One constraint table of a flip-flop, searched point by point in one ngspice session.

    kind is setup, hold or width. For setup and hold, edge is the data edge (rise, fall) and the table runs
    by data slew and clock slew. For width, edge is the clock level (high, low) and the table runs by clock
    slew, the greater of the widths that store a 0 and a 1.
    """

    def __init__(self, cell, corner, netlist, kind, edge):
        if kind not in ("setup", "hold", "width") or edge not in (("high", "low") if kind == "width" else
                                                                  ("rise", "fall")):
            raise CharacteriseError(f"no constraint {kind} {edge}")
        self.cell = cell
        self.corner = corner
        self.netlist = netlist
        self.kind = kind
        self.edge = edge
        self.clock = cell.flip_flop["clocked_on"]
        self.data = cell.flip_flop["next_state"]
        self.output, = cell.outputs
        self.transients = 0

    def label(self):
        return f"{self.cell.name} {self.kind} {self.edge}, {self.corner.name}"

    def deck(self):
        lines = [header(self.corner, self.netlist, self.label())]
        lines += source_lines("ck", self.clock, CLOCK_SLOTS)
        lines += source_lines("d", self.data, DATA_SLOTS)
        lines += [instance(self.cell), f"Cload {self.output} 0 {NOMINAL_LOAD_PF * 1000:g}f", ".end", ""]
        return "\n".join(lines)

    def stimulus(self, x, data_slew, clock_slew, stored):
        """Clock and data waveforms, the stop time in ns and the bit that the tested edge must store."""
        vdd = self.corner.vdd
        clock_ramp, data_ramp = ramp_ns(clock_slew), ramp_ns(data_slew)
        window = self.window(data_slew, clock_slew)[1]

        # Store the other bit with a first clock pulse
        if self.kind == "setup":
            stored = 1 if self.edge == "rise" else 0
        elif self.kind == "hold":
            stored = 0 if self.edge == "rise" else 1
        clock = Waveform(vdd, 0)
        data = Waveform(vdd, 1 - stored)
        low = clock.move(START_NS, clock_ramp, 1)
        if self.kind == "width" and self.edge == "low":
            # Hold the clock high, change the data and open the clock for x
            start = data.move(low + GAP_NS, data_ramp, stored) + GAP_NS
            end = clock.pulse(start, clock_ramp, x)
            return clock.points, data.points, end + TAIL_NS, stored
        low = clock.move(low + INIT_HIGH_NS, clock_ramp, 0) + GAP_NS

        if self.kind == "width":
            start = data.move(low, data_ramp, stored) + GAP_NS
            end = clock.pulse(start, clock_ramp, x)
            return clock.points, data.points, end + TAIL_NS, stored
        if self.kind == "setup":
            # Data's 50% point x before the clock's
            edge = low + window + data_ramp / 2
            clock.move(edge - clock_ramp / 2, clock_ramp, 1)
            data.move(edge - x - data_ramp / 2, data_ramp, stored)
            return clock.points, data.points, max(edge + clock_ramp / 2, edge - x + data_ramp / 2) + TAIL_NS, stored

        # Hold: settle the data at the bit to store, then move it back x after the clock's 50% point
        settled = data.move(low, data_ramp, stored) + GAP_NS
        edge = settled + window + data_ramp / 2
        clock.move(edge - clock_ramp / 2, clock_ramp, 1)
        data.move(edge + x - data_ramp / 2, data_ramp, 1 - stored)
        return clock.points, data.points, max(edge + clock_ramp / 2, edge + x + data_ramp / 2) + TAIL_NS, stored

    def window(self, data_slew, clock_slew):
        """Values searched, in ns: the top leaves the data settled long before the clock edge or long after it."""
        if self.kind == "width":
            return SEARCH_TOLERANCE_NS, ramp_ns(clock_slew) + 1.0
        reach = 0.3 + ramp_ns(data_slew) + ramp_ns(clock_slew)
        return -reach, reach

    def transient(self, session, x, data_slew, clock_slew, stored=0):
        """Clock-to-Q delay in ns at one value, or None where Q ends wrong or never crosses."""
        vdd = self.corner.vdd
        clock, data, stop, stored = self.stimulus(x, data_slew, clock_slew, stored)
        direction = "rise" if stored else "fall"
        self.transients += 1
        values = session.measure(
            settings("ck", clock, CLOCK_SLOTS) + settings("d", data, DATA_SLOTS) + [
                "reset",
                f"tran {TIME_STEP_PS:g}p {stop:.6f}n",
                f"meas tran delay trig v({self.clock}) val={vdd * DELAY_THRESHOLD:g} rise=2 "
                f"targ v({self.output}) val={vdd * DELAY_THRESHOLD:g} {direction}=LAST",
                f"meas tran final find v({self.output}) at={stop - 0.01:.6f}n",
            ], required=("final",), optional=("delay",))
        if abs(values["final"] - stored * vdd) > SETTLE_SHARE * vdd:
            return None
        if values["delay"] is None or values["delay"] <= 0:
            return None
        return values["delay"] * 1e9

    def search(self, session, data_slew, clock_slew, stored=0, guess=None):
        low, high = self.window(data_slew, clock_slew)
        what = (f"{self.label()} at data slew {data_slew * 1000:g} ps, clock slew {clock_slew * 1000:g} ps"
                + (f", storing {stored}" if self.kind == "width" else ""))
        reference = self.transient(session, high, data_slew, clock_slew, stored)
        if reference is None:
            raise CharacteriseError(f"{what}: Q is wrong with the data settled, at the top of the window")

        def excess(x):
            delay = self.transient(session, x, data_slew, clock_slew, stored)
            return None if delay is None else delay / reference - 1 - PUSH_OUT_SHARE

        value, spread = guess if guess else (None, 0.0)
        return boundary(excess, low, high, top=-PUSH_OUT_SHARE, guess=value, spread=spread, what=what)

    def table(self, session):
        """Every point, each bracketed first around a guess from the points before it."""
        if self.kind == "width":
            found = {}
            for index, slew in enumerate(SLEWS_NS):
                for stored in (0, 1):
                    found[(index, stored)] = self.search(session, NOMINAL_SLEW_NS, slew, stored,
                                                         neighbour_guess(found, index, stored, SLEWS_NS, (0, 0)))
            return [greatest([found[(index, stored)] for stored in (0, 1)], self.label())
                    for index in range(len(SLEWS_NS))]
        found = {}
        for row, data_slew in enumerate(SLEWS_NS):
            for column, clock_slew in enumerate(SLEWS_NS):
                found[(row, column)] = self.search(session, data_slew, clock_slew,
                                                   guess=neighbour_guess(found, row, column, SLEWS_NS, SLEWS_NS))
        return [[found[(row, column)] for column in range(len(SLEWS_NS))] for row in range(len(SLEWS_NS))]

    def run(self, folder):
        session = Session(folder, self.deck())
        try:
            values = self.table(session)
        finally:
            session.close()
        return {"values": values, "transients": self.transients}


def neighbour_guess(found, row, column, row_slews, column_slews):
    """A guess and its spread for a table point from the points found before it: the row above shifted by the
    change along this row, or else the nearest neighbour, spread by a share of the slew between them."""
    if row and column:
        return found[(row - 1, column)] + found[(row, column - 1)] - found[(row - 1, column - 1)], PROBE_NS
    if row:
        return found[(row - 1, column)], PROBE_NS + PROBE_SHARE * (row_slews[row] - row_slews[row - 1])
    if column:
        return found[(row, column - 1)], PROBE_NS + PROBE_SHARE * (column_slews[column] - column_slews[column - 1])
    return None


# Flip-flop decks in batch mode

# Windows of the clock deck and the state (clock, data, stored bit) that each ends in
CLOCK_WINDOWS = (("q_rise", (1, 1, 1)), ("clock_fall_1", (0, 1, 1)), ("clock_rise_1", (1, 1, 1)),
                 ("q_fall", (1, 0, 0)), ("clock_fall_0", (0, 0, 0)), ("clock_rise_0", (1, 0, 0)))
DATA_WINDOWS = (("data_rise_low", (0, 1, 0)), ("data_fall_low", (0, 0, 0)),
                ("data_rise_high", (1, 1, 0)), ("data_fall_high", (1, 0, 1)))
CLOCK_RESULTS = ("delay_rise", "delay_fall", "low_rise", "high_rise", "low_fall", "high_fall",
                 *(f"{kind}_{name}" for name, _ in CLOCK_WINDOWS for kind in ("charge", "settle")),
                 "input_clock_rise_1", "input_clock_fall_1")
DATA_RESULTS = tuple(f"{kind}_{name}" for name, _ in DATA_WINDOWS for kind in ("charge", "input", "settle"))
LEAKAGE_RESULTS = ("supply", "input_clock", "input_data", "level")

# Leakage states in the order the leakage deck visits them: clock, data, stored bit
LEAKAGE_STATES = ((0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1))


def clock_sequence(vdd, slew, load):
    """Clock and data waveforms of one clock-to-Q point and the window of every measured edge, in ns.

    A first clock pulse stores 0. Q then rises, holds for one clock, falls and holds for one clock, with the
    data moved well inside the low phases.
    """
    clock_ramp, data_ramp = ramp_ns(slew), ramp_ns(NOMINAL_SLEW_NS)
    clock = Waveform(vdd, 0)
    data = Waveform(vdd, 0)
    windows = {}
    time = clock.move(START_NS, clock_ramp, 1) + INIT_HIGH_NS
    time = clock.move(time, clock_ramp, 0) + GAP_NS

    # Let the master settle after each data edge, because at ss it is still moving 0.2 ns on, and that
    # energy would fall in the clock edge's window
    time = data.move(time, data_ramp, 1) + QUIET_NS
    for name, level, wait in (("q_rise", 1, settle_ns(load)), ("clock_fall_1", 0, QUIET_NS),
                              ("clock_rise_1", 1, QUIET_NS), (None, 0, GAP_NS)):
        end = clock.move(time, clock_ramp, level) + wait
        if name:
            windows[name] = (time, end)
        time = end
    time = data.move(time, data_ramp, 0) + QUIET_NS
    for name, level, wait in (("q_fall", 1, settle_ns(load)), ("clock_fall_0", 0, QUIET_NS),
                              ("clock_rise_0", 1, QUIET_NS)):
        end = clock.move(time, clock_ramp, level) + wait
        windows[name] = (time, end)
        time = end
    return clock.points, data.points, windows


def data_sequence(vdd, slew):
    """Clock and data waveforms of one data slew and the window of every measured edge, in ns.

    A first clock pulse stores 0, and the data moves up and down with the clock low. With the clock high, each
    data edge moves away from the bit that the clock edge before it stored, as when a register's input
    changes after the edge.
    """
    clock_ramp, data_ramp = ramp_ns(NOMINAL_SLEW_NS), ramp_ns(slew)
    clock = Waveform(vdd, 0)
    data = Waveform(vdd, 0)
    windows = {}
    time = clock.move(START_NS, clock_ramp, 1) + INIT_HIGH_NS
    time = clock.move(time, clock_ramp, 0) + QUIET_NS
    for name, level in (("data_rise_low", 1), ("data_fall_low", 0)):
        end = data.move(time, data_ramp, level) + QUIET_NS
        windows[name] = (time, end)
        time = end

    # Store 0 and raise the data, then store 1 and lower it
    time = clock.move(time, clock_ramp, 1) + QUIET_NS
    end = data.move(time, data_ramp, 1) + QUIET_NS
    windows["data_rise_high"] = (time, end)
    time = clock.move(end, clock_ramp, 0) + QUIET_NS
    time = clock.move(time, clock_ramp, 1) + settle_ns(NOMINAL_LOAD_PF)
    end = data.move(time, data_ramp, 0) + QUIET_NS
    windows["data_fall_high"] = (time, end)
    return clock.points, data.points, windows


def leakage_sequence(vdd):
    """Clock and data waveforms that visit every leakage state, and each state's averaging window."""
    ramp = ramp_ns(NOMINAL_SLEW_NS)
    clock = Waveform(vdd, 0)
    data = Waveform(vdd, 0)
    time = clock.move(START_NS, ramp, 1) + INIT_HIGH_NS
    time = clock.move(time, ramp, 0) + GAP_NS
    windows = []
    previous = (0, 0, 0)
    for state in LEAKAGE_STATES:
        if state[0] != previous[0]:
            time = clock.move(time, ramp, state[0]) + GAP_NS
        if state[1] != previous[1]:
            time = data.move(time, ramp, state[1]) + GAP_NS
        time += DWELL_NS
        windows.append((time - AVERAGE_NS, time))
        previous = state
    return clock.points, data.points, windows


def flip_flop_deck(cell, corner, netlist, title, runs):
    """A batch deck with one transient for each table point.

    runs holds (clock points, data points, load in pF, stop in ns, measurements), and each measurement is
    (row, column, name, the text of its meas command after the name).
    """
    clock, data = cell.flip_flop["clocked_on"], cell.flip_flop["next_state"]
    output, = cell.outputs
    clock_slots = max(len(run[0]) for run in runs)
    data_slots = max(len(run[1]) for run in runs)
    lines = [header(corner, netlist, f"{cell.name} {title}, {corner.name}")]
    lines += source_lines("ck", clock, clock_slots) + source_lines("d", data, data_slots)
    lines += [instance(cell), ".param load=1f", f"Cload {output} 0 {{load}}", ".control"]
    for clock_points, data_points, load, stop, measurements in runs:
        lines += settings("ck", clock_points, clock_slots) + settings("d", data_points, data_slots)
        lines += [f"alterparam load={load * 1000:.6g}f", "reset", f"tran {TIME_STEP_PS:g}p {stop + 0.05:.6f}n"]
        for row, column, name, command in measurements:
            lines.append(f"meas tran {name}_{row}_{column} {command}")
        for row, column, name, _ in measurements:
            lines.append(f'echo "result {row} {column} {name} $&{name}_{row}_{column}"')
    lines += [f'echo "{END_OF_RESULTS}"', ".endc", ".end", ""]
    return "\n".join(lines)


def clock_deck(cell, corner, netlist):
    """Clock-to-Q delay, transition and energy at every clock slew and load, and the clock pin's own energy
    and charge with Q steady."""
    vdd = corner.vdd
    clock = cell.flip_flop["clocked_on"]
    output, = cell.outputs
    half, low, high = (f"{vdd * share:g}" for share in (DELAY_THRESHOLD, SLEW_LOW, SLEW_HIGH))
    runs = []
    for row, slew in enumerate(SLEWS_NS):
        for column, load in enumerate(cell.loads):
            clock_points, data_points, windows = clock_sequence(vdd, slew, load)
            stop = windows["clock_rise_0"][1]
            measurements = [
                ("delay_rise", f"trig v({clock}) val={half} rise=2 targ v({output}) val={half} rise=LAST"),
                ("delay_fall", f"trig v({clock}) val={half} rise=4 targ v({output}) val={half} fall=LAST"),
                ("low_rise", f"when v({output})={low} rise=LAST"),
                ("high_rise", f"when v({output})={high} rise=LAST"),
                ("low_fall", f"when v({output})={low} fall=LAST"),
                ("high_fall", f"when v({output})={high} fall=LAST"),
            ]
            for name, _ in CLOCK_WINDOWS:
                begin, end = windows[name]
                measurements += [(f"charge_{name}", f"integ i(Vvdd) from={begin:.6f}n to={end:.6f}n"),
                                 (f"settle_{name}", f"find v({output}) at={end:.6f}n")]
            for name in ("clock_rise_1", "clock_fall_1"):
                begin, end = windows[name]
                measurements.append((f"input_{name}", f"integ i(Vck) from={begin:.6f}n to={end:.6f}n"))
            runs.append((clock_points, data_points, load, stop,
                         [(row, column, name, command) for name, command in measurements]))
    return flip_flop_deck(cell, corner, netlist, f"{clock} to {output}", runs)


def data_deck(cell, corner, netlist):
    """Data pin energy and charge at every data slew, with the clock low and high."""
    vdd = corner.vdd
    output, = cell.outputs
    runs = []
    for row, slew in enumerate(SLEWS_NS):
        clock_points, data_points, windows = data_sequence(vdd, slew)
        measurements = []
        for name, _ in DATA_WINDOWS:
            begin, end = windows[name]
            measurements += [(f"charge_{name}", f"integ i(Vvdd) from={begin:.6f}n to={end:.6f}n"),
                             (f"input_{name}", f"integ i(Vd) from={begin:.6f}n to={end:.6f}n"),
                             (f"settle_{name}", f"find v({output}) at={end:.6f}n")]
        stop = windows[DATA_WINDOWS[-1][0]][1]
        runs.append((clock_points, data_points, NOMINAL_LOAD_PF, stop,
                     [(row, 0, name, command) for name, command in measurements]))
    return flip_flop_deck(cell, corner, netlist, f"{cell.flip_flop['next_state']} energy", runs)


def flip_flop_leakage_deck(cell, corner, netlist):
    """One transient through every clock, data and stored state, averaging each state's supply currents."""
    output, = cell.outputs
    clock_points, data_points, windows = leakage_sequence(corner.vdd)
    measurements = []
    for row, (begin, end) in enumerate(windows):
        measurements += [(row, 0, "supply", f"avg i(Vvdd) from={begin:.6f}n to={end:.6f}n"),
                         (row, 0, "input_clock", f"avg i(Vck) from={begin:.6f}n to={end:.6f}n"),
                         (row, 0, "input_data", f"avg i(Vd) from={begin:.6f}n to={end:.6f}n"),
                         (row, 0, "level", f"find v({output}) at={end:.6f}n")]
    run = (clock_points, data_points, NOMINAL_LOAD_PF, windows[-1][1], measurements)
    return flip_flop_deck(cell, corner, netlist, "leakage", [run])


def plan_flip_flop(cell, corner, netlist, workspace):
    """The ngspice runs of a flip-flop: a session for each constraint table, then the batch decks."""
    jobs = []
    for kind, edges in (("setup", ("rise", "fall")), ("hold", ("rise", "fall")), ("width", ("high", "low"))):
        for edge in edges:
            jobs.append(((kind, edge), workspace / f"{kind}_{edge}", ConstraintArc(cell, corner, netlist, kind, edge)))
    jobs += [(("clock",), workspace / "clock", clock_deck(cell, corner, netlist)),
             (("data",), workspace / "data", data_deck(cell, corner, netlist)),
             (("leakage",), workspace / "leakage", flip_flop_leakage_deck(cell, corner, netlist))]
    return jobs


def window_energy(values, point, name, window, supply, vdd, charged_load=0.0):
    """Energy in pJ from VDD over one window, less the DC supply current of the state it ends in and less the
    C V^2 of a load that it charges."""
    begin, end = window
    delivered = -(values[(*point, f"charge_{name}")] - supply * (end - begin) * 1e-9) * vdd
    return (delivered - charged_load * 1e-12 * vdd * vdd) * 1e12


def check_level(value, bit, corner, source, what):
    if abs(value - bit * corner.vdd) > SETTLE_SHARE * corner.vdd:
        raise CharacteriseError(f"{source}: Q was {value:.4g} V {what}, not within {SETTLE_SHARE:.0%} of "
                                f"{bit * corner.vdd:g} V")


def collect_flip_flop(cell, corner, jobs, outputs):
    """Tables, constraints, pin energy, capacitance and leakage of a flip-flop from its finished runs."""
    vdd = corner.vdd
    clock, data = cell.flip_flop["clocked_on"], cell.flip_flop["next_state"]
    output, = cell.outputs
    found = {key: (folder, result) for (key, folder, _), result in zip(jobs, outputs)}
    for key in (("leakage",), ("clock",), ("data",)):
        if key not in found:
            raise CharacteriseError(f"{cell.name}: no {key[0]} run")

    # Leakage by state first, because energy is measured beyond it
    folder, text = found[("leakage",)]
    source = str(folder / "ngspice.out")
    values = parse_results(text, LEAKAGE_RESULTS, len(LEAKAGE_STATES), 1, source)
    leakage = []
    supply = {}
    for row, (clock_level, data_level, stored) in enumerate(LEAKAGE_STATES):
        check_level(values[(row, 0, "level")], stored, corner, source, f"in leakage state {row}")
        power = -values[(row, 0, "supply")] * vdd
        power -= values[(row, 0, "input_clock")] * vdd * clock_level + values[(row, 0, "input_data")] * vdd * data_level
        leakage.append(({clock: clock_level, data: data_level, output: stored}, power * 1e12))
        supply[(clock_level, data_level, stored)] = values[(row, 0, "supply")]
    ends = dict(CLOCK_WINDOWS + DATA_WINDOWS)

    # Clock to Q, and the clock pin with Q steady
    folder, text = found[("clock",)]
    source = str(folder / "ngspice.out")
    values = parse_results(text, CLOCK_RESULTS, len(SLEWS_NS), len(cell.loads), source)
    tables = {edge: {kind: [[0.0] * len(cell.loads) for _ in SLEWS_NS] for kind in ("delay", "transition", "energy")}
              for edge in ("rise", "fall")}
    clock_energy = {name: [0.0] * len(SLEWS_NS) for name, _ in CLOCK_WINDOWS}
    nominal_column = cell.loads.index(NOMINAL_LOAD_PF)
    for row, slew in enumerate(SLEWS_NS):
        for column, load in enumerate(cell.loads):
            point = (row, column)
            where = f"{source}: slew {slew} ns, load {load} pF"
            windows = clock_sequence(vdd, slew, load)[2]
            for name, state in CLOCK_WINDOWS:
                check_level(values[(*point, f"settle_{name}")], state[2], corner, where, f"at the end of {name}")
            for edge, low, high, sign in (("rise", "low_rise", "high_rise", 1), ("fall", "high_fall", "low_fall", -1)):
                delay = values[(*point, f"delay_{edge}")] * 1e9
                transition = (values[(*point, high)] - values[(*point, low)]) * 1e9
                if delay <= 0 or transition <= 0:
                    raise CharacteriseError(f"{where}: {edge} delay {delay:g} ns or transition {transition:g} ns "
                                            f"is not positive")
                window = f"q_{edge}"
                tables[edge]["delay"][row][column] = delay
                tables[edge]["transition"][row][column] = transition
                tables[edge]["energy"][row][column] = window_energy(
                    values, point, window, windows[window], supply[ends[window]], vdd, load if edge == "rise" else 0.0)
            if column == nominal_column:
                for name, state in CLOCK_WINDOWS[1:3] + CLOCK_WINDOWS[4:]:
                    clock_energy[name][row] = window_energy(values, point, name, windows[name], supply[state], vdd)
    arc = Arc(output, clock, "non_unate", tables)
    nominal = (SLEWS_NS.index(NOMINAL_SLEW_NS), nominal_column)
    capacitance = {clock: (-values[(*nominal, "input_clock_rise_1")] / vdd * 1e12,
                           values[(*nominal, "input_clock_fall_1")] / vdd * 1e12)}

    # Data pin with the clock high and low
    folder, text = found[("data",)]
    source = str(folder / "ngspice.out")
    values = parse_results(text, DATA_RESULTS, len(SLEWS_NS), 1, source)
    data_energy = {name: [0.0] * len(SLEWS_NS) for name, _ in DATA_WINDOWS}
    for row, slew in enumerate(SLEWS_NS):
        windows = data_sequence(vdd, slew)[2]
        for name, state in DATA_WINDOWS:
            check_level(values[(row, 0, f"settle_{name}")], state[2], corner, f"{source}: slew {slew} ns",
                        f"at the end of {name}")
            data_energy[name][row] = window_energy(values, (row, 0), name, windows[name], supply[state], vdd)
    row = SLEWS_NS.index(NOMINAL_SLEW_NS)
    capacitance[data] = (
        greatest([-values[(row, 0, f"input_data_rise_{level}")] / vdd * 1e12 for level in ("low", "high")],
                 f"{cell.name} {data} rise capacitance"),
        greatest([values[(row, 0, f"input_data_fall_{level}")] / vdd * 1e12 for level in ("low", "high")],
                 f"{cell.name} {data} fall capacitance"))
    for pin, (rise, fall) in capacitance.items():
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{cell.name}: capacitance of {pin} is not positive ({rise:g}, {fall:g} pF): "
                                    f"input source sense?")

    # Default groups first, the state that the kit's own flip-flops give as their default
    pin_energy = {
        clock: [({data: 1, output: 1}, clock_energy["clock_rise_1"], clock_energy["clock_fall_1"]),
                ({data: 0, output: 0}, clock_energy["clock_rise_0"], clock_energy["clock_fall_0"])],
        data: [({clock: 1}, data_energy["data_rise_high"], data_energy["data_fall_high"]),
               ({clock: 0}, data_energy["data_rise_low"], data_energy["data_fall_low"])],
    }

    # Constraint tables
    constraints = {}
    transients = 0
    for key in (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
                ("width", "high"), ("width", "low")):
        if key not in found:
            raise CharacteriseError(f"{cell.name}: no {' '.join(key)} run")
        constraints[key] = found[key][1]["values"]
        transients += found[key][1]["transients"]
    return Result(cell, corner, [arc], capacitance, leakage, constraints, pin_energy, transients)

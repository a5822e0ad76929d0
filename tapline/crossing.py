# Crossing stress decks and peaks
import math
import re
from dataclasses import dataclass
from pathlib import Path

from tapline.receiver import MeasureError

# Human-body network (the CDM dissertation, Section 1.1, Figure 1.1)
HBM_CAPACITANCE_PF = 100
HBM_RESISTANCE_OHM = 1500

# Stress levels, polarities, rises into a short and driver input states
LEVELS_V = (250, 500, 1000, 2000)
POLARITIES = (1, -1)
RISES_NS = (2, 10)
DRIVER_STATES = ("low", "high")

# Digital domain: its own supply capacitance and a rail clamp, so VDDD follows VSSD. The clamp is the
# crossing study's ideal diode, whose saturation current is held over temperature (n = 0.2 overflows at 125 C).
DOMAIN_CAPACITANCE_PF = 100
RAIL_DIODE = ".model rail_diode d(is=1e-9 n=0.2 rs=0.1 xti=0 eg=0.01)"

# Ground bus resistances of Equation 2.1 (the CDM dissertation, Section 2.5). The VSSD bus from the
# stressed pin to the link takes the 0.5 ohm that one tap location added in Section 2.5; the VSSQ bus
# from the link to the grounded pin takes the 0.75 ohm of separated ground routing in Section 3.5.
VSSD_BUS_OHM = 0.5
VSSQ_BUS_OHM = 0.75

# Load on the receiver output
LOAD_FF = 4

# Two transients from the same start. The discharge window resolves the first 100 ns in steps of 50 ps.
# The aftermath window runs to 20 us in steps of up to 5 ns and counts only what comes after 100 ns,
# because a negative stress with the driver input low charges the digital domain through the receiver,
# and the receiver gate then climbs for microseconds as VSSD returns (design review, clamp gate oxide).
TIME_STEP_PS = 50
DISCHARGE_NS = 100
AFTERMATH_NS = 20000
AFTERMATH_MAX_STEP_NS = 5
WINDOWS = {"discharge": f"tran {TIME_STEP_PS}p {DISCHARGE_NS}n uic",
           "aftermath": f"tran {TIME_STEP_PS}p {AFTERMATH_NS}n 0 {AFTERMATH_MAX_STEP_NS}n uic"}

# By the end of the aftermath window the discharge current must have fallen below this share of its peak
ENDED_SHARE = 1e-4

# The receiver's own NMOS: the first stage's, from the gate node to VSS
RECEIVER_NMOS = "MN1"

# Receiver ports and the case nodes that they meet; the unpowered quiet supply sits on VSSQ
RECEIVER_WIRING = {"a": "a", "y": "y", "vdd": "0", "vss": "0", "vssd": "vssd_pin"}

THIN_OXIDE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
OXIDE_KINDS = (("gate-source", 2), ("gate-drain", 0), ("gate-bulk", 3))
FIXED_PROBES = 3
PEAK = re.compile(r"^(discharge|aftermath) (\S+) (\d+) (\S+) (\S+) (\S+)$")
END_OF_PEAKS = "end of peaks"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Point:
    """One simulated stress: receiver cell, rise, driver input state, level and polarity."""
    cell: str
    rise_ns: float
    driver: str
    level: int
    polarity: int

    @property
    def case(self):
        return case_name(self.level, self.polarity)


def case_name(level, polarity):
    return f"x{'p' if polarity > 0 else 'n'}{level}"


def hbm_rise_ns(inductance_uh):
    """10% to 90% rise of the human-body network's current into a short with a series inductance.

    The charged capacitor, resistor and inductor form an overdamped series RLC, whose current is
    proportional to exp(s1 t) - exp(s2 t) and peaks at ln(s2 / s1) / (s1 - s2).
    """
    resistance, capacitance, inductance = HBM_RESISTANCE_OHM, HBM_CAPACITANCE_PF * 1e-12, inductance_uh * 1e-6
    damping = resistance / (2 * inductance)
    if inductance <= 0 or damping ** 2 <= 1 / (inductance * capacitance):
        raise MeasureError(f"{inductance_uh:g} uH does not give an overdamped human-body discharge")
    # Take the slow root from the product of the roots, 1 / LC, which does not cancel at small L
    spread = math.sqrt(damping ** 2 - 1 / (inductance * capacitance))
    fast = -damping - spread
    slow = 1 / (inductance * capacitance * fast)
    peak = math.log(fast / slow) / (slow - fast)

    def shape(time):
        return math.exp(slow * time) - math.exp(fast * time)

    def reach(share):
        low, high = 0.0, peak
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if shape(middle) < share * shape(peak) else (low, middle)
        return (low + high) / 2

    return (reach(0.9) - reach(0.1)) * 1e9


def inductance_uh(rise_ns):
    """Series inductance that gives a 10% to 90% current rise of rise_ns into a short, found by bisection
    on hbm_rise_ns. Without the capacitor's decay the rise would be ln(9) L / R."""
    if rise_ns <= 0:
        raise MeasureError(f"rise of {rise_ns} ns is not positive")
    low, high = 1e-3, HBM_RESISTANCE_OHM ** 2 * HBM_CAPACITANCE_PF * 1e-12 / 4 * 1e6 * 0.999
    if not hbm_rise_ns(low) <= rise_ns <= hbm_rise_ns(high):
        raise MeasureError(f"no overdamped human-body network rises in {rise_ns} ns")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if hbm_rise_ns(middle) < rise_ns else (low, middle)
    return (low + high) / 2


def hbm_lines(charge, rise_ns, into):
    """The charged human-body network, discharged through a current sense into node into."""
    return [
        f"Chbm store 0 {HBM_CAPACITANCE_PF}p ic={charge}",
        f"Rhbm store series {HBM_RESISTANCE_OHM}",
        f"Lhbm series sense {inductance_uh(rise_ns):.6g}u ic=0",
        f"Vsense sense {into} 0",
    ]


# Netlists

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"netlist starts with a continuation line: {stripped!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_body(text, cell, source):
    """Lines inside the cell's .subckt, and its ports."""
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and keyword == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    if ports is None:
        raise MeasureError(f"{source} has no .subckt {cell}")
    raise MeasureError(f"{source}: .subckt {cell} has no .ends")


def read_devices(text, cell, source):
    """MOS devices of a cell: M lines (CDL) and X lines of a kit MOS model (extracted netlists)."""
    _, body = subckt_body(text, cell, source)
    devices = []
    for words in body:
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if name[0] in "Mm" and len(positional) >= 5:
            model = positional[4]
        elif name[0] in "Xx" and len(positional) >= 5 and "mos" in positional[4].lower():
            model = positional[4]
        else:
            continue
        if model.lower() not in THIN_OXIDE_MODELS:
            raise MeasureError(f"{source}: {name} is a {model}, which is not a thin-oxide device of the kit")
        devices.append(Device(name, model.lower(), *positional[:4]))
    if not devices:
        raise MeasureError(f"{source}: .subckt {cell} holds no MOS device")
    return devices


def receiver_nodes(text, cell, source):
    """Case node of each of the receiver's ports, in the order of its .subckt line."""
    ports, _ = subckt_body(text, cell, source)
    names = [port.lower() for port in ports]
    if sorted(names) != sorted(RECEIVER_WIRING):
        raise MeasureError(f"{source}: {cell} has ports {' '.join(ports)}, not {' '.join(RECEIVER_WIRING).upper()}")
    return {name: RECEIVER_WIRING[name] for name in names}


def base_net(net):
    """The schematic net of an extracted net piece: Magic names the pieces NET__suffix."""
    return net.split("__")[0].lower()


def role_key(device):
    return device.model, base_net(device.gate), frozenset((base_net(device.drain), base_net(device.source)))


def match_roles(extracted, schematic, source):
    """The schematic device behind each extracted device, matched by model, gate net and channel nets."""
    keys = {}
    for device in schematic:
        key = role_key(device)
        if key in keys:
            raise MeasureError(f"{source}: {keys[key]} and {device.name} share model, gate and channel nets, "
                               "so extracted fingers cannot be told apart")
        keys[key] = device.name
    roles = {}
    for device in extracted:
        key = role_key(device)
        if key not in keys:
            raise MeasureError(f"{source}: extracted {device.name} ({device.model}, gate {base_net(device.gate)}, "
                               f"channel {' and '.join(sorted(key[2]))}) matches no schematic device")
        roles[device.name] = keys[key]
    missing = sorted(set(keys.values()) - set(roles.values()))
    if missing:
        raise MeasureError(f"{source}: schematic devices {', '.join(missing)} have no extracted finger")
    return roles


def case_node(net, ports):
    """A receiver net as a node of its case: a port becomes the case node it meets, any other net lies
    inside the receiver instance."""
    net = net.lower()
    return ports[net] if net in ports else f"xrx.{net}"


@dataclass
class Oxides:
    """Node pairs to probe in one receiver, as nodes of its case, and the oxide quantities that each pair
    bears on."""
    pairs: list
    uses: dict
    wiring: dict = None

    @classmethod
    def of(cls, devices, roles, ports):
        pairs, index, uses = [], {}, {}
        for device in devices:
            for kind, terminal in OXIDE_KINDS:
                gate, other = case_node(device.gate, ports), case_node(device.terminals()[terminal], ports)
                if gate == other:
                    continue
                pair = (gate, other)
                if pair not in index:
                    index[pair] = len(pairs)
                    pairs.append(pair)
                uses.setdefault(index[pair], set()).add(f"{roles[device.name]} {kind}")
        return cls(pairs, uses, dict(ports))


# Decks

def difference(case, first, second):
    """ngspice's expression for the voltage between two nodes of a case."""
    if first == second:
        raise MeasureError(f"{case}: a probe from {first} to itself measures nothing")
    if first == "0":
        return f"-v({case}.{second})"
    return f"v({case}.{first})" if second == "0" else f"v({case}.{first})-v({case}.{second})"


def probe_lines(case, oxides, window):
    """Control lines that echo each probed quantity's highest, lowest and last value: the VSSD pin, the
    discharge current, the driver output against its ground, then the receiver's oxide pairs. In the
    aftermath window each quantity counts only after the discharge window's end.

    Each probe has vectors of its own name, so a probe that ngspice cannot evaluate echoes no number
    instead of the last probe's."""
    probes = [difference(case, "vssd_pin", "0"), f"v.{case}.vsense#branch", difference(case, "a", "vssd_pin")]
    probes += [difference(case, first, second) for first, second in oxides.pairs]
    after = f" * (time ge {DISCHARGE_NS}e-9)" if window == "aftermath" else ""
    lines = []
    for number, expression in enumerate(probes):
        name = f"{case}_{number}"
        lines += [f"let {name} = ({expression}){after}",
                  f"let {name}_high = vecmax({name})",
                  f"let {name}_low = vecmin({name})",
                  f"let {name}_last = {name}[length({name}) - 1]",
                  f'echo "{window} {case} {number} $&{name}_high $&{name}_low $&{name}_last"',
                  f"unlet {name}"]
    return lines


def crossing_deck(cell, netlist, header, stdcell, rise_ns, driver, oxides, levels=LEVELS_V, polarities=POLARITIES,
                  waves=()):
    """One deck: the receiver cell under every level and polarity at one rise and one driver state.

    Each case is an unpowered chip: the human-body network discharges into the VSSD pin, the bus runs to
    the link of one diodevdd_4kv and one diodevss_4kv, and the VSSQ bus runs from the link to the grounded
    VSSQ pin. The driver's ground taps VSSD at the stressed pin and the receiver's ground and supply tap
    VSSQ at the grounded pin, so every bus drop adds to the receiver's gate-source voltage. The quiet supply
    is unpowered and held to VSSQ by the macro's decoupling.

    Nodes named in waves (case nodes, such as a or xrx.gate) are also written in the discharge window,
    one file a case.
    """
    if driver not in DRIVER_STATES:
        raise MeasureError(f"driver state {driver!r} is neither low nor high")
    driver_input = "vddd" if driver == "high" else "vssd_pin"
    lines = [
        f"* Crossing stress, {cell}, {rise_ns:g} ns rise, driver input {driver}",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcell}",
        RAIL_DIODE,
        "",
        ".subckt crossing_case charge=0",
        *hbm_lines("{charge}", rise_ns, "vssd_pin"),
        f"Rvssd_bus vssd_pin vssd_link {VSSD_BUS_OHM:g}",
        "Xlink_up vssq_link vssd_link vssq_link diodevdd_4kv",
        "Xlink_down vssq_link vssd_link vssq_link diodevss_4kv",
        f"Rvssq_bus vssq_link 0 {VSSQ_BUS_OHM:g}",
        f"Cdomain vddd vssd_pin {DOMAIN_CAPACITANCE_PF}p",
        "Drail vssd_pin vddd rail_diode",
        f"Xdriver a {driver_input} vddd vssd_pin sg13g2_inv_1",
        f"Xrx {' '.join((oxides.wiring or RECEIVER_WIRING).values())} {cell}",
        f"Cload y 0 {LOAD_FF}f",
        ".ends",
        "",
    ]
    cases = [(level, polarity) for level in levels for polarity in polarities]
    lines += [f"{case_name(level, polarity)} crossing_case charge={level * polarity}" for level, polarity in cases]
    lines += ["", ".control"]
    for window, analysis in WINDOWS.items():
        lines.append(analysis)
        for level, polarity in cases:
            lines += probe_lines(case_name(level, polarity), oxides, window)
        if waves and window == "discharge":
            lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
            for level, polarity in cases:
                case = case_name(level, polarity)
                lines.append(f"wrdata waves_{case}.txt {' '.join(f'v({case}.{node})' for node in waves)}")
    lines += [f'echo "{END_OF_PEAKS}"', ".endc", ".end", ""]
    return "\n".join(lines)


# Peaks

def signed_peak(high, low):
    """The extreme of a quantity that lies furthest from zero, with its sign."""
    return high if high >= -low else low


def read_peaks(output, cases, count, source):
    """Highest, lowest and last value of each probed quantity of each case in each window, as the deck
    echoed them, keyed by (window, case, probe)."""
    found = {}
    ended = False
    for line in output.splitlines():
        line = line.strip()
        lowered = line.lower()
        if lowered.startswith("error") or "too small" in lowered or "aborted" in lowered:
            raise MeasureError(f"{source}: ngspice reported {line!r}")
        if line == END_OF_PEAKS:
            ended = True
            continue
        if not line.startswith(tuple(f"{window} " for window in WINDOWS)):
            continue
        match = PEAK.match(line)
        if not match:
            raise MeasureError(f"{source}: cannot read {line!r}")
        window, case, number = match.group(1), match.group(2), int(match.group(3))
        try:
            values = tuple(float(word) for word in match.group(4, 5, 6))
        except ValueError:
            raise MeasureError(f"{source}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{source}: a value is not finite in {line!r}")
        if case not in cases or number >= count:
            raise MeasureError(f"{source}: {line!r} names no probe of the deck")
        if (window, case, number) in found:
            raise MeasureError(f"{source}: probe {number} of {case} printed twice in the {window} window")
        found[(window, case, number)] = values
    if not ended:
        raise MeasureError(f"{source}: ngspice did not reach the end of the peaks (did a transient fail?)")
    missing = [f"{window} {case} {number}" for window in WINDOWS for case in cases for number in range(count)
               if (window, case, number) not in found]
    if missing:
        raise MeasureError(f"{source}: no peak for {len(missing)} probes, first {missing[0]}")
    return found


@dataclass
class CasePeaks:
    """Signed peaks of one case over both windows: the stressed ground at the VSSD pin, the discharge
    current, the driver's output against its own ground (the V_A - V_B term of Equation 2.1), and each
    oxide quantity of the receiver (the worst of its extracted fingers). late names the oxide quantities
    whose peak came after the discharge window."""
    ground: float
    current: float
    driver: float
    oxides: dict
    late: frozenset = frozenset()


def case_peaks(found, case, oxides, source):
    """One case's peaks from what read_peaks returned, after checking that the discharge had ended."""
    def peak(number):
        """The signed peak over both windows, and whether the aftermath set it."""
        early = signed_peak(*found[("discharge", case, number)][:2])
        later = signed_peak(*found[("aftermath", case, number)][:2])
        return (later, True) if abs(later) > abs(early) else (early, False)

    current, _ = peak(1)
    last = found[("aftermath", case, 1)][2]
    if abs(last) > ENDED_SHARE * abs(current):
        raise MeasureError(f"{source}: in {case} the discharge current ends at {last:.4g} A against a peak of "
                           f"{current:.4g} A, so the aftermath window of {AFTERMATH_NS} ns did not see it end")
    quantities, late = {}, set()
    for number in range(len(oxides.pairs)):
        value, after = peak(number + FIXED_PROBES)
        for quantity in oxides.uses[number]:
            if quantity not in quantities or abs(value) > abs(quantities[quantity]):
                quantities[quantity] = value
                late.discard(quantity)
                if after:
                    late.add(quantity)
    return CasePeaks(peak(0)[0], current, peak(2)[0], quantities, frozenset(late))


def worst(values, what):
    """The entry of largest magnitude among (value, label) pairs; the first of equal ones."""
    values = list(values)
    if not values:
        raise MeasureError(f"no {what} to pick the worst of")
    best = values[0]
    for entry in values[1:]:
        if abs(entry[0]) > abs(best[0]):
            best = entry
    return best


def ratio(clamped, bare, where):
    """With-clamp over without-clamp peak magnitude."""
    if bare == 0:
        raise MeasureError(f"{where}: the receiver without clamp saw no stress, so the ratio is undefined")
    return abs(clamped) / abs(bare)


# Second estimates

def kit_models(corner):
    """Model lines of one corner, as signoff's header gives them, with the kit's diodes for the link."""
    return "\n".join([
        f"* {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".lib cornerDIO.lib dio_{corner.process}",
        f".temp {corner.temp:g}",
        ""])


def short_deck(header, rise_ns, charge, stop_ns=DISCHARGE_NS):
    """The human-body network alone, discharged into a short, for its peak current and rise."""
    return "\n".join([
        f"* Human-body network into a short, {rise_ns:g} ns rise, {charge:g} V",
        f".include {header}",
        *hbm_lines(f"{charge:g}", rise_ns, "0"),
        ".control",
        f"tran {TIME_STEP_PS / 10:g}p {stop_ns}n uic",
        "let current = vsense#branch",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "wrdata short.txt current",
        ".endc",
        ".end",
        ""])


def link_deck(header, current):
    """The link of one diodevdd_4kv and one diodevss_4kv with a DC current pushed into its VSSD side."""
    return "\n".join([
        f"* Link drop at {current:g} A",
        f".include {header}",
        f"Ilink 0 vssd_link dc {current:g}",
        "Xlink_up 0 vssd_link 0 diodevdd_4kv",
        "Xlink_down 0 vssd_link 0 diodevss_4kv",
        ".control",
        "op",
        'echo "link $&v(vssd_link)"',
        ".endc",
        ".end",
        ""])


def bus_drop(current):
    """Drop across both ground buses of Equation 2.1 at a current."""
    return current * (VSSD_BUS_OHM + VSSQ_BUS_OHM)


def disagreement(simulated, estimate, tolerance, what):
    """Why a simulated figure and its second estimate disagree, or None when they agree within the
    tolerance, a share of the estimate. Opposite signs never agree."""
    if estimate == 0:
        return f"{what}: the estimate is zero"
    if (simulated > 0) != (estimate > 0):
        return f"{what}: simulated {simulated:+.4g} against an estimate of {estimate:+.4g}, of opposite sign"
    error = abs(simulated - estimate) / abs(estimate)
    if error > tolerance:
        return (f"{what}: simulated {simulated:+.4g} against an estimate of {estimate:+.4g}, "
                f"{error * 100:.1f}% apart, more than {tolerance * 100:g}%")
    return None

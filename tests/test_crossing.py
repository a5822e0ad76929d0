# Crossing bench tests
import importlib.util
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline.characterise import read_corners, run_deck, schematic_spice  # noqa: E402
from tapline.crossing import (DRIVER_STATES, END_OF_PEAKS, FIXED_PROBES, LEVELS_V, POLARITIES,  # noqa: E402
                              RECEIVER_NMOS, RISES_NS, WINDOWS, CasePeaks, Device, Oxides, Point, bus_drop, case_name,
                              case_peaks, crossing_deck, disagreement, hbm_rise_ns, inductance_uh, kit_models,
                              link_deck, match_roles, ratio, read_devices, read_peaks, receiver_nodes, short_deck,
                              signed_peak, worst)
from tapline.receiver import MeasureError, Waveforms, at, crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "crossing_extracted.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCHEMATIC = ROOT / "cells" / "tapline_rx_1" / "tapline_rx_1.cdl"
BARE_SCHEMATIC = ROOT / "cells" / "tapline_rx_bare" / "tapline_rx_bare.cdl"


def load_bench():
    spec = importlib.util.spec_from_file_location("crossing_bench", ROOT / "benches" / "crossing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def limit(row, bound):
    """A bound of a crossing row, read from the limits file so that no test restates it."""
    rows = tomllib.loads((ROOT / "signoff" / "macro.limits.toml").read_text())["spec"]
    return next(entry[bound] for entry in rows if entry["name"] == row)


# Human-body network

@pytest.mark.parametrize("rise_ns", RISES_NS)
def test_the_inductance_gives_the_rise(rise_ns):
    inductance = inductance_uh(rise_ns)
    print(f"{rise_ns} ns: {inductance:.3f} uH")
    assert hbm_rise_ns(inductance) == pytest.approx(rise_ns, rel=1e-6)

    # The capacitor's decay shortens the rise, so L lies above the series RL's rise R / ln 9
    assert rise_ns * 1.5 / math.log(9) < inductance < 1.4 * rise_ns * 1.5 / math.log(9)


def test_a_rise_that_no_network_gives_fails():
    with pytest.raises(MeasureError, match="not positive"):
        inductance_uh(0)
    with pytest.raises(MeasureError, match="no overdamped"):
        inductance_uh(1000)
    with pytest.raises(MeasureError, match="no overdamped"):
        inductance_uh(0.0001)
    with pytest.raises(MeasureError, match="not give an overdamped"):
        hbm_rise_ns(100)


# Devices and their roles

def test_extracted_fingers_take_their_schematic_names():
    print("matching the extracted case netlist to the receiver's schematic")
    extracted = read_devices(EXTRACTED.read_text(), "tapline_rx_1", "case")
    roles = match_roles(extracted, read_devices(SCHEMATIC.read_text(), "tapline_rx_1", "schematic"), "case")
    assert roles["X17"] == "MCLAMP" and roles["X22"] == "MCLAMP"
    assert roles["X34"] == "MN1" and roles["X0"] == "MUP1" and roles["X6"] == "MREVERSE"
    assert len(set(roles.values())) == 14


def test_the_continuation_of_a_device_line_is_read():
    text = ".subckt cell A B\nX1 A\n+ B B B sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    assert read_devices(text, "cell", "case")[0].source == "B"


@pytest.mark.parametrize("text, message", [
    (".subckt other A\nM1 A A A A sg13_lv_nmos\n.ends\n", "no .subckt cell"),
    (".subckt cell A\nM1 A A A A sg13_lv_nmos\n", "no .ends"),
    (".subckt cell A\nR1 A 0 1k\n.ends\n", "no MOS"),
    (".subckt cell A\nM1 A A A A sg13_hv_nmos\n.ends\n", "not a thin-oxide"),
    ("+ B\n.subckt cell A\n.ends\n", "continuation"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        read_devices(text, "cell", "case")


@pytest.mark.parametrize("ports", ["A Y VDD VSS", "A Y VDD VSS VSSD EXTRA", "A Y VDD VSSQ VSSD"])
def test_a_receiver_with_other_ports_fails(ports):
    text = f".subckt tapline_rx_1 {ports}\nM1 Y A VSS VSS sg13_lv_nmos\n.ends\n"
    with pytest.raises(MeasureError, match="has ports"):
        receiver_nodes(text, "tapline_rx_1", "case")


def test_the_receiver_is_wired_in_the_order_of_its_ports():
    nodes = receiver_nodes(".subckt tapline_rx_1 VSSD A VSS Y VDD\n.ends\n", "tapline_rx_1", "case")
    assert list(nodes.values()) == ["vssd_pin", "a", "0", "y", "0"]


def test_an_extracted_device_without_a_schematic_twin_fails():
    schematic = read_devices(SCHEMATIC.read_text(), "tapline_rx_1", "schematic")
    extracted = read_devices(EXTRACTED.read_text(), "tapline_rx_1", "case")
    stray = extracted + [Device("X99", "sg13_lv_nmos", "gate", "mid", "vss__1", "vss__2")]
    with pytest.raises(MeasureError, match="X99 .* matches no schematic device"):
        match_roles(stray, schematic, "case")
    with pytest.raises(MeasureError, match="MN1 have no extracted finger"):
        match_roles([device for device in extracted if device.name != "X34"], schematic, "case")
    first = schematic[0]
    twin = schematic + [Device("MTWIN", first.model, first.drain, first.gate, first.source, first.bulk)]
    with pytest.raises(MeasureError, match="cannot be told apart"):
        match_roles(extracted, twin, "case")


def test_each_oxide_pair_is_probed_once():
    extracted = read_devices(EXTRACTED.read_text(), "tapline_rx_1", "case")
    roles = match_roles(extracted, read_devices(SCHEMATIC.read_text(), "tapline_rx_1", "schematic"), "case")
    oxides = Oxides.of(extracted, roles, receiver_nodes(EXTRACTED.read_text(), "tapline_rx_1", "case"))
    assert len(oxides.pairs) == len(set(oxides.pairs))
    assert all(first != second for first, second in oxides.pairs)
    named = set().union(*oxides.uses.values())
    assert {"MCLAMP gate-source", "MCLAMP gate-drain", "MN1 gate-source", "MP1 gate-source"} <= named
    # the extracted diode-connected device has its gate and drain on two pieces of one net
    assert "MUP2 gate-drain" in named


def test_a_diode_connected_schematic_device_has_no_gate_drain_oxide():
    devices = read_devices(SCHEMATIC.read_text(), "tapline_rx_1", "schematic")
    oxides = Oxides.of(devices, match_roles(devices, devices, "schematic"),
                       receiver_nodes(SCHEMATIC.read_text(), "tapline_rx_1", "schematic"))
    named = set().union(*oxides.uses.values())
    assert "MUP2 gate-source" in named and "MUP2 gate-drain" not in named
    # a port is probed where the case wires it: VSS on ground, A on the driver output
    assert ("xrx.gate", "0") in oxides.pairs and ("xrx.mid", "y") in oxides.pairs
    assert ("0", "xrx.down_mid") in oxides.pairs
    deck = crossing_deck("tapline_rx_1", "cells.spice", "header.spice", "stdcell.spice", 2, "high", oxides,
                         levels=(500,), polarities=(1,))
    assert "(v(xp500.xrx.gate))\n" in deck
    assert "(-v(xp500.xrx.down_mid))" in deck
    with pytest.raises(MeasureError, match="to itself"):
        crossing_deck("tapline_rx_1", "a", "b", "c", 2, "low", Oxides([("0", "0")], {0: {"M gate-source"}}))


# Peaks from ngspice's output

def peak_lines(cases, count, value=lambda window, case, number: (1.0, -0.5, 0.1)):
    lines = ["Note: some ngspice chatter"]
    for window in WINDOWS:
        for case in cases:
            for number in range(count):
                high, low, last = value(window, case, number)
                lines.append(f"{window} {case} {number} {high:g} {low:g} {last:g}")
    return "\n".join(lines + [END_OF_PEAKS, ""])


def test_peaks_are_read_for_every_probe():
    found = read_peaks(peak_lines(["xp250", "xn250"], 4), {"xp250", "xn250"}, 4, "case")
    assert len(found) == 16 and found[("aftermath", "xn250", 3)] == (1.0, -0.5, 0.1)


@pytest.mark.parametrize("output, message", [
    ("", "did not reach the end"),
    (peak_lines(["xp250"], 4).replace(END_OF_PEAKS, ""), "did not reach the end"),
    (peak_lines(["xp250"], 3), "no peak for 2 probes"),
    ("\n".join(line for line in peak_lines(["xp250"], 4).splitlines() if not line.startswith("aftermath")),
     "no peak for 4 probes, first aftermath"),
    (peak_lines(["xp250"], 4).replace("discharge xp250 2 1", "discharge xp250 2 one"), "not a number"),
    (peak_lines(["xp250"], 4).replace("discharge xp250 2 1 -0.5 0.1", "discharge xp250 2 1 -0.5"), "cannot read"),
    (peak_lines(["xp250"], 4).replace("discharge xp250 2 1", "discharge xp250 2 nan"), "not finite"),
    (peak_lines(["xp250"], 4) + "aftermath xp250 2 1 1 1\n", "printed twice"),
    (peak_lines(["xp250"], 4).replace("discharge xp250 2", "discharge xp999 2"), "names no probe"),
    (peak_lines(["xp250"], 4).replace("discharge xp250 2", "discharge xp250 7"), "names no probe"),
    ("Error: no such vector v(xp250.xrx.vss)\n" + peak_lines(["xp250"], 4), "ngspice reported"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n" + peak_lines(["xp250"], 4), "ngspice reported"),
    ("tran simulation(s) aborted\n" + peak_lines(["xp250"], 4), "ngspice reported"),
])
def test_a_garbled_or_missing_output_fails(output, message):
    with pytest.raises(MeasureError, match=re.escape(message) if "(" in message else message):
        read_peaks(output, {"xp250"}, 4, "case")


@pytest.mark.parametrize("high, low, expected", [(1.2, -1.3, -1.3), (1.3, -1.2, 1.3), (0.0, -0.1, -0.1)])
def test_the_signed_peak_is_the_extreme_furthest_from_zero(high, low, expected):
    assert signed_peak(high, low) == expected


@pytest.mark.parametrize("order", [(1.2, -1.3), (-1.3, 1.2)])
def test_the_worst_of_unequal_peaks_is_picked_in_either_order(order):
    entries = [(value, label) for value, label in zip(order, ("first", "second"))]
    assert worst(entries, "case")[0] == -1.3
    with pytest.raises(MeasureError, match="no case"):
        worst([], "case")


def oxides_of_two_fingers():
    """Two fingers of one device on separate pieces, so the worst must be taken across them."""
    return Oxides([("xrx.g", "xrx.s__1"), ("xrx.g", "xrx.s__2")],
                  {0: {"MCLAMP gate-source"}, 1: {"MCLAMP gate-source"}})


def found_of(values, aftermath=None):
    """read_peaks' answer for one case, with the aftermath window the same as the discharge one unless
    given."""
    aftermath = {**values, **(aftermath or {})}
    found = {("discharge", "xp500", number): value for number, value in values.items()}
    found.update({("aftermath", "xp500", number): value for number, value in aftermath.items()})
    return found


FIXED = {0: (5.0, 0.0, 2.0), 1: (0.3, 0.0, 0.0), 2: (0.1, -0.2, 0.0)}


@pytest.mark.parametrize("fingers", [((1.4, -0.2), (1.6, -0.1)), ((1.6, -0.1), (1.4, -0.2))])
def test_the_worst_finger_sets_the_oxide_peak_in_either_order(fingers):
    values = dict(FIXED)
    values.update({FIXED_PROBES + index: (*finger, 0.0) for index, finger in enumerate(fingers)})
    peaks = case_peaks(found_of(values), "xp500", oxides_of_two_fingers(), "case")
    assert peaks.oxides["MCLAMP gate-source"] == 1.6
    assert (peaks.ground, peaks.current, peaks.driver) == (5.0, 0.3, -0.2)
    assert not peaks.late


@pytest.mark.parametrize("late, expected, after", [(1.7, 1.7, True), (1.5, 1.6, False), (-1.7, -1.7, True)])
def test_the_later_window_counts_where_it_is_worse(late, expected, after):
    values = dict(FIXED)
    values.update({FIXED_PROBES: (1.6, 0.0, 0.0), FIXED_PROBES + 1: (0.1, 0.0, 0.0)})
    changed = {FIXED_PROBES + 1: (max(late, 0.0), min(late, 0.0), late)}
    peaks = case_peaks(found_of(values, changed), "xp500", oxides_of_two_fingers(), "case")
    assert peaks.oxides["MCLAMP gate-source"] == expected
    assert ("MCLAMP gate-source" in peaks.late) == after


@pytest.mark.parametrize("share, fails", [(1.01e-4, True), (0.99e-4, False)])
def test_a_run_that_ends_before_the_discharge_has_fails(share, fails):
    values = dict(FIXED)
    values.update({FIXED_PROBES: (1.0, 0.0, 0.0), FIXED_PROBES + 1: (1.0, 0.0, 0.0)})
    found = found_of(values, {1: (0.3, 0.0, share * 0.3)})
    if fails:
        with pytest.raises(MeasureError, match="did not see it end"):
            case_peaks(found, "xp500", oxides_of_two_fingers(), "case")
    else:
        case_peaks(found, "xp500", oxides_of_two_fingers(), "case")


def test_a_ratio_without_stress_fails():
    assert ratio(-0.5, 2.0, "case") == 0.25
    with pytest.raises(MeasureError, match="no stress"):
        ratio(0.5, 0.0, "case")


# Figures against the rows' bounds

def synthetic_peaks(clamped=lambda level, polarity: 0.3 * polarity, bare=lambda level, polarity: 2.0 * polarity,
                    oxide=lambda level, polarity: 1.0 * polarity):
    peaks = {}
    for rise_ns in RISES_NS:
        for driver in DRIVER_STATES:
            for level in LEVELS_V:
                for polarity in POLARITIES:
                    nmos = f"{RECEIVER_NMOS} gate-source"
                    peaks[Point("tapline_rx_1", rise_ns, driver, level, polarity)] = CasePeaks(
                        3.0 * polarity, 0.3 * polarity, -0.2 * polarity,
                        {nmos: clamped(level, polarity), "MCLAMP gate-drain": oxide(level, polarity)})
                    peaks[Point("tapline_rx_bare", rise_ns, driver, level, polarity)] = CasePeaks(
                        3.0 * polarity, 0.3 * polarity, -0.2 * polarity, {nmos: bare(level, polarity)})
    return peaks


def figure_values(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.startswith(f"{name} = ")]


@pytest.mark.parametrize("polarity", POLARITIES)
@pytest.mark.parametrize("step, over", [(0.0005, True), (-0.0005, False)])
def test_a_ratio_just_past_its_bound_is_printed_past_it(polarity, step, over):
    bound = limit("crossing_ratio", "max")
    print(f"ratio {bound + step:.4f} at {polarity:+d} polarity against the bound {bound}")
    peaks = synthetic_peaks(clamped=lambda level, sign: sign * 2.0 * (bound + step if sign == polarity else 0.3))
    values = figure_values(load_bench().figures(peaks), "clamp_ratio")
    assert len(values) == 32
    assert (max(values) > bound) == over
    assert max(values) == pytest.approx(bound + step)


@pytest.mark.parametrize("polarity", POLARITIES)
@pytest.mark.parametrize("step, over", [(0.001, True), (-0.001, False)])
def test_an_oxide_just_past_its_bound_is_printed_past_it(polarity, step, over):
    bound = limit("crossing_oxide", "max")
    print(f"oxide {polarity * (bound + step):+.3f} V against the bound {bound} V")
    peaks = synthetic_peaks(oxide=lambda level, sign: sign * (bound + step if sign == polarity else 1.0))
    values = figure_values(load_bench().figures(peaks), "oxide_peak")
    assert (max(values) > bound) == over
    assert max(values) == pytest.approx(bound + step)


@pytest.mark.parametrize("polarity", POLARITIES)
@pytest.mark.parametrize("step, under", [(-0.001, True), (0.001, False)])
def test_a_stress_just_short_of_its_bound_is_printed_short_of_it(polarity, step, under):
    bound = limit("crossing_stress", "min")
    print(f"bare peak {polarity * (bound + step):+.3f} V at 500 V against the bound {bound} V")

    # Only levels from 500 V count, so a weak 250 V stress is left out
    def bare(level, sign):
        if level == 250:
            return sign * 0.2
        return sign * (bound + step if (level, sign) == (500, polarity) else 2.0)
    values = figure_values(load_bench().figures(synthetic_peaks(clamped=lambda level, sign: sign * 0.1, bare=bare)),
                           "bare_peak_stress")
    assert len(values) == 24
    assert (min(values) < bound) == under
    assert min(values) == pytest.approx(bound + step)


@pytest.mark.parametrize("polarity", POLARITIES)
@pytest.mark.parametrize("step, over", [(0.001, True), (-0.001, False)])
def test_a_stretch_peak_just_past_its_bound_is_printed_past_it(polarity, step, over):
    bound = limit("crossing_stretch", "max")
    peaks = synthetic_peaks(clamped=lambda level, sign: sign * (bound + step if (level, sign) == (2000, polarity) else
                                                                0.3), bare=lambda level, sign: sign * 8.0)
    values = figure_values(load_bench().figures(peaks), "clamp_peak_2000")
    assert (max(values) > bound) == over
    assert max(values) == pytest.approx(bound + step)


@pytest.mark.parametrize("step, below", [(0.0005, True), (-0.0005, False)])
def test_a_clamped_peak_just_above_the_bare_one_is_printed_below_zero(step, below):
    bound = limit("crossing_lower", "min")
    peaks = synthetic_peaks(clamped=lambda level, sign: sign * (2.0 + step if level == 1000 else 0.3))
    values = figure_values(load_bench().figures(peaks), "clamp_below_bare")
    assert (min(values) < bound) == below
    assert min(values) == pytest.approx(-step)


def test_the_worst_oxide_may_be_the_receiver_nmos():
    peaks = synthetic_peaks(clamped=lambda level, sign: sign * 1.7, oxide=lambda level, sign: sign * 1.0)
    assert max(figure_values(load_bench().figures(peaks), "oxide_peak")) == pytest.approx(1.7)


def test_a_clamped_peak_above_the_bare_one_gives_a_negative_margin():
    peaks = synthetic_peaks(clamped=lambda level, sign: sign * (2.1 if level == 1000 else 0.3))
    lines = load_bench().figures(peaks)
    assert min(figure_values(lines, "clamp_below_bare")) == pytest.approx(-0.1)
    assert len(figure_values(lines, "bare_peak_stress")) == 24
    assert len(figure_values(lines, "clamp_peak_2000")) == 8


def test_a_bench_outside_signoff_fails(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    with pytest.raises(SystemExit, match="not set"):
        load_bench().main()


# Second estimates, on the schematic at tt

def kit_header(folder):
    """The kit's models at the typical corner of signoff/macro.limits.toml."""
    path = folder / "header.spice"
    path.write_text(kit_models(read_corners(ROOT / "signoff" / "macro.limits.toml")["tt"]))
    return path


def test_comparison_catches_a_factor_of_two_and_a_swapped_sign():
    assert disagreement(0.31, 0.333, 0.10, "case") is None
    assert "apart" in disagreement(2 * 0.31, 0.333, 0.10, "case")
    assert "apart" in disagreement(0.31 / 2, 0.333, 0.10, "case")
    assert "opposite sign" in disagreement(-0.31, 0.333, 0.10, "case")
    assert "zero" in disagreement(0.31, 0.0, 0.10, "case")


@pytest.mark.parametrize("rise_ns", RISES_NS)
@pytest.mark.parametrize("charge", [500, -500])
def test_the_peak_current_into_a_short_is_500_v_over_1500_ohm(tmp_path, rise_ns, charge):
    estimate = charge / 1500
    output = run_deck(tmp_path / "run", short_deck(kit_header(tmp_path), rise_ns, charge))
    waves = Waveforms(tmp_path / "run" / "short.txt")
    current = waves["current"]
    peak = signed_peak(max(current), min(current))
    print(f"{charge:+d} V, {rise_ns} ns: peak {peak * 1000:+.1f} mA against {estimate * 1000:+.1f} mA")
    # The capacitor loses about 9% of its charge during a 10 ns rise, so the peak falls short of V over R
    assert disagreement(peak, estimate, 0.15, "peak current") is None, output[-500:]

    # The rise from 10% to 90% of the peak is the one that the inductance was chosen for
    sense = "rise" if peak > 0 else "fall"
    early = crossings(current, 0.1 * peak, sense)[0]
    late = crossings(current, 0.9 * peak, sense)[0]
    rise = (at(waves.scale, late) - at(waves.scale, early)) * 1e9
    print(f"  10% to 90% rise {rise:.2f} ns")
    assert disagreement(rise, rise_ns, 0.05, "rise") is None


@pytest.fixture(scope="module")
def bare_stress(tmp_path_factory):
    """The crossing deck on the bare receiver's schematic at 500 V of both polarities, 2 ns rise."""
    folder = tmp_path_factory.mktemp("bare")
    netlist = folder / "cells.spice"
    netlist.write_text(schematic_spice(BARE_SCHEMATIC.read_text()))
    devices = read_devices(netlist.read_text(), "tapline_rx_bare", "schematic")
    schematic = read_devices(BARE_SCHEMATIC.read_text(), "tapline_rx_bare", "schematic")
    oxides = Oxides.of(devices, match_roles(devices, schematic, "schematic"),
                       receiver_nodes(netlist.read_text(), "tapline_rx_bare", "schematic"))
    deck = crossing_deck("tapline_rx_bare", netlist, kit_header(folder), STDCELL, 2, "high", oxides,
                         levels=(500,), waves=("vssd_pin", "a"))
    output = run_deck(folder / "run", deck)
    found = read_peaks(output, {"xp500", "xn500"}, len(oxides.pairs) + FIXED_PROBES, "schematic run")
    return {polarity: (case_peaks(found, case_name(500, polarity), oxides, "schematic run"),
                       Waveforms(folder / "run" / f"waves_{case_name(500, polarity)}.txt"))
            for polarity in POLARITIES}


def link_estimate(tmp_path, current):
    """VSSD minus VSSQ from the link's DC drop at the current plus the bus drops of Equation 2.1."""
    output = run_deck(tmp_path / "run", link_deck(kit_header(tmp_path), current))
    found = re.findall(r"^link (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, output[-500:]
    return float(found[0]) + bus_drop(current)


@pytest.mark.parametrize("polarity", POLARITIES)
def test_the_ground_difference_is_the_link_drop_plus_the_bus_drops(tmp_path, bare_stress, polarity):
    peaks, _ = bare_stress[polarity]
    estimate = link_estimate(tmp_path, peaks.current)
    print(f"{polarity * 500:+d} V: VSSD-VSSQ peak {peaks.ground:+.3f} V at {peaks.current * 1000:+.1f} mA, "
          f"link and buses {estimate:+.3f} V")
    assert disagreement(peaks.ground, estimate, 0.10, "VSSD-VSSQ") is None


@pytest.mark.parametrize("polarity", POLARITIES)
def test_the_bare_peak_is_the_ground_difference_less_the_driver_drop(tmp_path, bare_stress, polarity):
    peaks, waves = bare_stress[polarity]
    case = case_name(500, polarity)

    # Take the driver's own drop (V_A - V_B) at the moment that the stressed ground peaks
    ground = waves[f"v({case}.vssd_pin)"]
    moment = max(range(len(ground)), key=lambda index: abs(ground[index]))
    drop = waves[f"v({case}.a)"][moment] - ground[moment]
    estimate = link_estimate(tmp_path, peaks.current) + drop
    bare = peaks.oxides[f"{RECEIVER_NMOS} gate-source"]
    print(f"{polarity * 500:+d} V: bare {RECEIVER_NMOS} gate-source {bare:+.3f} V; link and buses less the driver's "
          f"own {drop:+.3f} V at {waves.scale[moment] * 1e9:.2f} ns give {estimate:+.3f} V")
    assert disagreement(bare, estimate, 0.10, "bare peak") is None


def test_the_crossing_deck_covers_every_case():
    deck = crossing_deck("tapline_rx_1", "cells.spice", "header.spice", "stdcell.spice", 10, "low",
                         Oxides([("xrx.gate", "0")], {0: {"MN1 gate-source"}}))
    for level in LEVELS_V:
        for polarity in POLARITIES:
            assert f"{case_name(level, polarity)} crossing_case charge={level * polarity}\n" in deck
    assert "Xdriver a vssd_pin vddd vssd_pin sg13g2_inv_1" in deck
    assert "let xn2000_3 = (v(xn2000.xrx.gate))\n" in deck
    assert "tran 50p 100n uic\n" in deck and "tran 50p 20000n 0 5n uic\n" in deck
    assert deck.count("echo \"aftermath xn2000 3 ") == 1
    assert "let xn2000_3 = (v(xn2000.xrx.gate)) * (time ge 100e-9)\n" in deck
    assert math.isclose(float(re.search(r"Lhbm series sense (\S+)u", deck).group(1)), inductance_uh(10), rel_tol=1e-5)
    with pytest.raises(MeasureError, match="neither low nor high"):
        crossing_deck("tapline_rx_1", "a", "b", "c", 2, "open", Oxides([], {}))


# Peaks table of the documents

def load_table():
    spec = importlib.util.spec_from_file_location("crossing_table", ROOT / "scripts" / "crossing_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_peaks(folder, corner, value=lambda cell, rise, driver, level, quantity: 0.5):
    """A crossing_peaks.csv of one corner with every row that the table reads."""
    path = folder / corner / "crossing_peaks.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["cell,rise_ns,driver,level_v,quantity,peak_v,window"]
    for cell in ("tapline_rx_1", "tapline_rx_bare"):
        for rise in ("2", "10"):
            for driver in DRIVER_STATES:
                for level in (500, -500, 2000, -2000):
                    lines.append(f"{cell},{rise},{driver},{level},VSSD-VSSQ,{value(cell, rise, driver, level, 'ground')},")
                    nmos = f"{RECEIVER_NMOS} gate-source"
                    lines.append(f"{cell},{rise},{driver},{level},{nmos},{value(cell, rise, driver, level, nmos)},discharge")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("worse", DRIVER_STATES)
def test_the_table_takes_the_worse_driver_state(tmp_path, worse):
    def value(cell, rise, driver, level, quantity):
        if quantity == "ground":
            return 3.0
        if cell == "tapline_rx_bare":
            return 2.0
        return -0.9 if driver == worse else 0.4
    for corner in ("tt", "ss", "ff"):
        write_peaks(tmp_path, corner, value)
    lines = load_table().table(tmp_path)
    assert len(lines) == 2 + 24
    assert "| tt | +500 V | 2 | +3.00 | +2.00 | -0.90 | 0.45 | 0.90 (MN1 gate-source, driver " + worse + ") |" in lines


def test_the_table_refuses_a_missing_or_garbled_file(tmp_path):
    table = load_table()
    with pytest.raises(table.TableError, match="does not exist"):
        table.table(tmp_path)
    for corner in ("tt", "ss", "ff"):
        write_peaks(tmp_path, corner)
    path = tmp_path / "ss" / "crossing_peaks.csv"
    path.write_text(path.read_text().replace(",-2000,VSSD-VSSQ,0.5", ",-2000,VSSD-VSSQ,half", 1))
    with pytest.raises(table.TableError, match="cannot read"):
        table.table(tmp_path)
    write_peaks(tmp_path, "ss")
    path.write_text(path.read_text().replace(",-2000,VSSD-VSSQ,0.5", ",-2000,VSSD-VSSQ,nan", 1))
    with pytest.raises(table.TableError, match="not finite"):
        table.table(tmp_path)
    write_peaks(tmp_path, "ss")
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    with pytest.raises(table.TableError, match="stands twice"):
        table.table(tmp_path)
    write_peaks(tmp_path, "ss", lambda cell, rise, driver, level, quantity: 0.0 if cell == "tapline_rx_bare" else 0.5)
    with pytest.raises(table.TableError, match="saw no stress"):
        table.table(tmp_path)
    write_peaks(tmp_path, "ss")
    path.write_text(path.read_text().replace(",discharge", ","))
    with pytest.raises(table.TableError, match="no oxide peak"):
        table.table(tmp_path)
    path.write_text("cell,rise_ns,driver,level_v,quantity,peak_v,window\n")
    with pytest.raises(table.TableError, match="holds no peaks"):
        table.table(tmp_path)
    write_peaks(tmp_path, "ss")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if ",high,2000," not in line))
    with pytest.raises(table.TableError, match="no .* at 2000 V"):
        table.table(tmp_path)


def test_the_report_names_the_driver_state_and_window(capsys):
    peaks = synthetic_peaks(clamped=lambda level, sign: sign * 0.3)
    point = Point("tapline_rx_1", 2, "high", 2000, -1)
    peaks[point] = CasePeaks(-6.0, -1.3, 0.6, {f"{RECEIVER_NMOS} gate-source": 1.9, "MCLAMP gate-drain": -1.95},
                             frozenset({f"{RECEIVER_NMOS} gate-source", "MCLAMP gate-drain"}))
    load_bench().report(peaks, "tt at 25 C")
    log = capsys.readouterr().err
    assert "tt at 25 C, -2000 V, 2 ns rise: VSSD-VSSQ -6.000 V (high)" in log
    assert f"{RECEIVER_NMOS} gate-source without clamps -2.000 V (low), with clamps +1.900 V (high, aftermath)" in log
    assert "MCLAMP   gate-drain -1.950 V (high, aftermath)" in log


def test_the_table_reads_what_the_bench_writes(tmp_path):
    bench = load_bench()
    peaks = synthetic_peaks(clamped=lambda level, sign: sign * (0.25 if level == 2000 else 0.3))
    for corner in ("tt", "ss", "ff"):
        (tmp_path / corner).mkdir()
        bench.write_table(peaks, tmp_path / corner / "crossing_peaks.csv")
    lines = load_table().table(tmp_path)
    assert "| ff | -2000 V | 10 | -3.00 | -2.00 | -0.25 | 0.12 | 1.00 (MCLAMP gate-drain, driver low) |" in lines

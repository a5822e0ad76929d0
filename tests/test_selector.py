# Selector and line bench tests
import dataclasses
import importlib.util
import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline import liberty  # noqa: E402
from tapline.characterise import read_corners, run_jobs, schematic_spice  # noqa: E402
from tapline.crossing import disagreement, kit_models  # noqa: E402
from tapline.receiver import MeasureError  # noqa: E402
from tapline.selector import (DELAY_CELL, EDGES, END_OF_RESULTS, METAL2_FF_PER_UM, MUX2, MUX4,  # noqa: E402
                              SLEW_PS, UNBOUNDED_RATIO, StepError, code_levels, delays_ps, lef_macro, line_deck,
                              line_loads, pin_centre, ramp_ns, selector_deck, spread, step_ratio, steps)

SPEC = ROOT / "signoff" / "tapline.spec.toml"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY_TT = ROOT / "lib" / "tapline_tt_1p20V_25C.lib"
VDD = 1.2


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def limit(row, bound):
    """A bound of one of the library's own rows, read from its spec file so that no test restates it."""
    assert SPEC.is_file(), f"{SPEC} does not exist, and it holds the bounds of the selector and line rows"
    rows = tomllib.loads(SPEC.read_text())["spec"]
    return next(entry[bound] for entry in rows if entry["name"] == row)


def figure_values(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.split("=")[0].strip() == name]


def schematic_netlist(folder, cells):
    path = folder / "cells.spice"
    path.write_text("\n".join(schematic_spice((ROOT / "cells" / cell / f"{cell}.cdl").read_text()) for cell in cells))
    return path


# Spread and steps

@pytest.mark.parametrize("delays", [[100.0, 104.0], [104.0, 100.0], [102.0, 104.0, 100.0, 102.0]])
def test_spread_is_greatest_minus_least_over_the_mean_in_any_order(delays):
    expected = 4 / (sum(delays) / len(delays))
    print(f"{delays}: spread {spread(delays, 'case'):.5f}")
    assert spread(delays, "case") == pytest.approx(expected)


@pytest.mark.parametrize("found", [[70.0, 77.0], [77.0, 70.0], [72.0, 77.0, 70.0]])
def test_step_ratio_is_greatest_over_least_in_any_order(found):
    print(f"{found}: ratio {step_ratio(found, 'case'):.4f}")
    assert step_ratio(found, "case") == pytest.approx(1.1)


def test_steps_follow_the_code():
    assert steps([300.0, 375.0, 449.0, 530.0]) == [75.0, 74.0, 81.0]


@pytest.mark.parametrize("found", [[75.0, 0.0, 74.0], [75.0, -0.5, 74.0]])
def test_a_step_that_is_not_above_0_has_no_ratio(found):
    with pytest.raises(StepError, match="step 2 is .* not above 0"):
        step_ratio(found, "case")


def test_a_spread_needs_two_positive_delays():
    with pytest.raises(MeasureError, match="at least two"):
        spread([100.0], "case")
    with pytest.raises(MeasureError, match="not above 0"):
        spread([100.0, -1.0], "case")


# Printed figures against the rows' bounds

def selector_delays(label, edge, target, mean=130.0):
    """Balanced delays, except for one edge of one selector whose spread is the target."""
    unit = {"rise": 75.0, "fall": 79.0}
    delays = {}
    for selector in (MUX4, MUX2):
        inputs = [pin.lower() for pin in selector.data]
        delays[selector.name] = {pin: {each: mean for each in EDGES} for pin in inputs}
        if selector.label == label:
            # Put the greatest after the least, so that a swapped pair prints a negative spread
            delays[selector.name][inputs[0]][edge] = mean - target * mean / 2
            delays[selector.name][inputs[-1]][edge] = mean + target * mean / 2
    return unit, delays


@pytest.mark.parametrize("label", ["mux4", "mux2"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("step, over", [(0.0001, True), (-0.0001, False)])
def test_a_spread_just_past_its_bound_is_printed_past_it(label, edge, step, over):
    bound = limit(f"{label}_input_spread", "max")
    print(f"{label} {edge} spread {bound + step:.4f} against the bound {bound}")
    lines = load_bench("selector").figures(*selector_delays(label, edge, bound + step))
    values = figure_values(lines, f"{label}_spread")
    assert len(values) == 2
    printed = values[EDGES.index(edge)]
    assert printed == pytest.approx(bound + step, abs=1e-6)
    assert (printed > bound) == over
    assert values[1 - EDGES.index(edge)] == 0


def line_delays(found, edge):
    """Delays of codes 0 to 7 with the given steps on one edge and steps of 75 ps on the other."""
    delays = {code: {} for code in range(8)}
    for this in EDGES:
        total = 300.0
        for code, step in enumerate([0.0, *(found if this == edge else [75.0] * 7)]):
            total += step
            delays[code][this] = total
    return delays


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("step, over", [(0.001, True), (-0.001, False)])
def test_a_step_spread_just_past_its_bound_is_printed_past_it(edge, step, over):
    bound = limit("line_step_spread", "max")
    found = [72.0, 70.0, 72.0, 70.0 * (bound + step), 72.0, 71.0, 72.0]
    print(f"{edge} steps {found} against the bound {bound}")
    lines, problems = load_bench("line").figures(line_delays(found, edge))
    values = figure_values(lines, "step_spread")
    assert len(values) == 2 and not problems
    assert values[EDGES.index(edge)] == pytest.approx(bound + step, abs=1e-5)
    assert (values[EDGES.index(edge)] > bound) == over


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("step, below", [(-0.001, True), (0.001, False)])
def test_a_step_just_past_0_is_printed_past_it(edge, step, below):
    bound = limit("line_step_least", "min")
    ratio_bound = limit("line_step_spread", "max")
    found = [75.0, 75.0, bound + step, 75.0, 75.0, 75.0, 75.0]
    print(f"{edge} step 3 of {bound + step:+.3f} ps against the bound {bound}")
    lines, problems = load_bench("line").figures(line_delays(found, edge))
    least = figure_values(lines, "least_step")
    ratios = figure_values(lines, "step_spread")
    assert least == [pytest.approx(bound + step)]
    assert (least[0] < bound) == below
    assert len(ratios) == 2 and ratios[EDGES.index(edge)] > ratio_bound
    if below:
        print(f"  step_spread printed as {ratios[EDGES.index(edge)]:g}: {problems[0]}")
        assert ratios[EDGES.index(edge)] == UNBOUNDED_RATIO
        assert len(problems) == 1 and "step 3" in problems[0] and edge in problems[0]
    else:
        assert not problems


def test_a_step_of_exactly_0_fails_the_step_spread():
    lines, problems = load_bench("line").figures(line_delays([75.0, 0.0, 75.0, 75.0, 75.0, 75.0, 75.0], "rise"))
    assert figure_values(lines, "least_step") == [0]
    assert figure_values(lines, "step_spread")[0] == UNBOUNDED_RATIO
    assert problems


def test_every_delay_and_step_is_printed():
    lines, _ = load_bench("line").figures(line_delays([75.0] * 7, "rise"))
    for edge in EDGES:
        assert [len(figure_values(lines, f"code{code}_{edge}")) for code in range(8)] == [1] * 8
        assert [len(figure_values(lines, f"step{code}_{edge}")) for code in range(1, 8)] == [1] * 7


# ngspice output

NAMES = ["d0_rise", "d0_fall", "d0_start", "d0_high", "d0_end"]
GOOD = {"d0_rise": "1.2791E-10", "d0_fall": "1.3282E-10", "d0_start": "1.2E-05", "d0_high": "1.19999",
        "d0_end": "-3.1E-06"}


def ngspice_output(values=GOOD, before=(), after=(), end=True):
    lines = ["Circuit: * tapline_mux4_1 input balance", *before]
    lines += [f"result {name} {value}".rstrip() for name, value in values.items()]
    lines += [*after, END_OF_RESULTS] if end else list(after)
    return "\n".join(lines) + "\n"


def test_a_good_output_is_read():
    delays = delays_ps(ngspice_output(), ["d0"], VDD, "case")
    assert delays == {"d0": {"rise": pytest.approx(127.91), "fall": pytest.approx(132.82)}}


@pytest.mark.parametrize("output, message", [
    (ngspice_output({**GOOD, "d0_fall": ""}), "measurement d0_fall failed"),
    (ngspice_output({name: value for name, value in GOOD.items() if name != "d0_fall"}), "no value .* d0_fall"),
    (ngspice_output({**GOOD, "d0_rise": "1.27.91E-10"}), "not a number"),
    (ngspice_output({**GOOD, "d0_rise": "nan"}), "not finite"),
    (ngspice_output({**GOOD, "d0_rise": "1.2791E-10 extra"}), "not a number"),
    (ngspice_output(end=False), "truncated"),
    (ngspice_output(after=["result d0_rise 1.2791E-10"]), "printed twice"),
    (ngspice_output(after=["result d9_rise 1.2791E-10"]), "unexpected result"),
    (ngspice_output() + "result d0_rise 1.2791E-10\n", "after the end"),
    (ngspice_output(before=["Error: measure  d0_fall  trig : out of interval"]), "ngspice reported"),
    (ngspice_output(before=["doAnalyses: TRAN:  Timestep too small; time = 2.3e-10"]), "too small"),
    (ngspice_output(before=["tran simulation(s) aborted"]), "aborted"),
    ("", "no value"),
])
def test_a_missing_or_garbled_output_fails(output, message):
    with pytest.raises(MeasureError, match=message):
        delays_ps(output, ["d0"], VDD, "case")


@pytest.mark.parametrize("name, value, message", [
    ("d0_start", "0.6", "start check, not settled low"),
    ("d0_high", "1.1", "high check, not settled high"),
    ("d0_end", "0.03", "end check, not settled low"),
    ("d0_fall", "-2E-12", "fall delay is -2.00 ps"),
])
def test_an_output_that_did_not_settle_or_moved_early_fails(name, value, message):
    with pytest.raises(MeasureError, match=message):
        delays_ps(ngspice_output({**GOOD, name: value}), ["d0"], VDD, "case")


# Decks

def pwl_points(deck, node):
    """Times (ns) and levels of the pwl source that drives a node."""
    match = re.search(rf"^V\S+ {node} 0 pwl\((.*)\)$", deck, re.MULTILINE)
    assert match, f"no pwl source drives {node}"
    words = match.group(1).split()
    return [(float(words[index].rstrip("n")), float(words[index + 1])) for index in range(0, len(words), 2)]


@pytest.mark.parametrize("selector", [MUX4, MUX2], ids=["mux4", "mux2"])
def test_data_inputs_are_staggered_one_unit_stage_apart(tmp_path, selector):
    # Unequal rise and fall stages, so a stagger by the wrong edge shows
    unit = {"rise": 75.4, "fall": 79.1}
    netlist = schematic_netlist(tmp_path, [selector.name])
    deck = selector_deck(selector, "header.spice", netlist, VDD, unit)
    rises, falls = [], []
    for index, pin in enumerate(selector.data):
        points = pwl_points(deck, pin.lower())
        levels = [level for _, level in points]
        assert levels == [0, 0, VDD, VDD, 0], f"{pin} is not one pulse to VDD"
        assert points[2][0] - points[1][0] == pytest.approx(ramp_ns())
        assert points[4][0] - points[3][0] == pytest.approx(ramp_ns())
        rises.append(points[1][0])
        falls.append(points[3][0])

        # Instance k selects input k and is measured from it
        instance = re.search(rf"^X{index} (.*) {selector.name}$", deck, re.MULTILINE).group(1).split()
        assert instance[len(selector.data):len(selector.data) + len(selector.select)] == selector.levels(index)
        assert f"trig v({pin.lower()}) val=0.6 rise=1 targ v(y{index}) val=0.6 rise=1" in deck
    print(f"{selector.name}: rises at {rises} ns, falls at {falls} ns")
    assert ramp_ns() == pytest.approx(SLEW_PS / 0.6 / 1000)
    for edge, starts in (("rise", rises), ("fall", falls)):
        assert [later - earlier for earlier, later in zip(starts, starts[1:])] == \
            [pytest.approx(unit[edge] / 1000)] * (len(starts) - 1)
    assert max(rises) < min(falls)


def test_select_levels_follow_the_code():
    assert [MUX4.levels(code) for code in range(4)] == [["0", "0"], ["vdd", "0"], ["0", "vdd"], ["vdd", "vdd"]]
    assert code_levels(5) == (["vdd", "0"], ["vdd"])
    assert code_levels(2) == (["0", "vdd"], ["0"])
    with pytest.raises(MeasureError):
        code_levels(8)


def test_the_line_is_wired_tap_by_tap(tmp_path):
    netlist = schematic_netlist(tmp_path, [DELAY_CELL, MUX4.name, MUX2.name])
    loads, _ = line_loads(ROOT)
    deck = line_deck("header.spice", [netlist], VDD, [6], loads)
    stages = [re.search(rf"^Xc6_d{stage} (.*) {DELAY_CELL}$", deck, re.MULTILINE).group(1).split()
              for stage in range(8)]
    assert [stage[0] for stage in stages] == ["in", *(stage[4] for stage in stages[:-1])]
    first = re.search(rf"^Xc6_m0 (.*) {MUX4.name}$", deck, re.MULTILINE).group(1).split()
    second = re.search(rf"^Xc6_m1 (.*) {MUX4.name}$", deck, re.MULTILINE).group(1).split()
    top = re.search(rf"^Xc6_s (.*) {MUX2.name}$", deck, re.MULTILINE).group(1).split()
    assert first[:4] == [stage[1] for stage in stages[:4]] and second[:4] == [stage[1] for stage in stages[4:]]
    assert first[4:6] == second[4:6] == ["0", "vdd"] and top[:3] == ["c6_m0", "c6_m1", "vdd"]
    for node, load in [*((stage[4], loads.hop_ff) for stage in stages), *((stage[1], loads.tap_ff) for stage in stages),
                       ("c6_m0", loads.mux_output_ff), ("c6_m1", loads.mux_output_ff), ("c6_out", 4)]:
        assert re.search(rf"^C\S+ {node} 0 {load:.6g}f$", deck, re.MULTILINE), f"{node} lacks its {load:.3f} fF"


def test_a_netlist_in_another_port_order_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tapline_mux2_1 D1 D0 S VDD VSS Y\n.ends\n")
    with pytest.raises(MeasureError, match="has ports D1 D0"):
        selector_deck(MUX2, "header.spice", netlist, VDD, {"rise": 75.0, "fall": 79.0})


# Wire loads

LEF = """MACRO cell_a
  SIZE 9.000 BY 3.780 ;
END cell_a
MACRO tapline_dly_1
  SIZE 4.320 BY 3.780 ;
  PIN A
    PORT
      LAYER GatPoly ;
        RECT 0.000 0.000 4.000 0.100 ;
      LAYER Metal1 ;
        RECT 1.500 2.200 2.600 2.400 ;
        RECT 1.600 1.100 1.700 2.200 ;
    END
  END A
  PIN Y
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.800 0.500 2.600 ;
    END
  END Y
END tapline_dly_1
"""


def test_pins_and_size_are_read_from_the_lef():
    size, pins = lef_macro(LEF, "tapline_dly_1", "case")
    assert size == (4.32, 3.78)
    assert pin_centre(pins, "A", "case") == pytest.approx((2.05, 1.75))
    assert pin_centre(pins, "Y", "case") == pytest.approx((0.4, 1.7))
    with pytest.raises(MeasureError, match="no macro"):
        lef_macro(LEF, "tapline_mux4_1", "case")
    with pytest.raises(MeasureError, match="no Metal1"):
        pin_centre(pins, "T", "case")


def test_metal2_capacitance_is_the_flow_platforms():
    table = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "setRC.tcl"
    match = re.search(r"set_layer_rc -layer Metal2 .*-capacitance (\S+)", table.read_text())
    print(f"Metal2 in {table}: {match.group(1)} pF/um")
    assert METAL2_FF_PER_UM == pytest.approx(float(match.group(1)) * 1000)


def test_line_loads_from_the_lefs():
    loads, width = line_loads(ROOT)
    print(f"hop {loads.hop_um:.2f} um {loads.hop_ff:.3f} fF, tap {loads.tap_um:.2f} um {loads.tap_ff:.3f} fF "
          f"for a mux4 {width:.2f} um wide, mux output {loads.mux_output_um:.2f} um {loads.mux_output_ff:.3f} fF")
    assert 2 * 3.78 < loads.hop_um < 2 * 3.78 + 4.32
    assert loads.tap_um == pytest.approx(2 * 3.78 + width / 2)
    assert loads.mux_output_um == pytest.approx(37.8)


# Benches outside signoff

@pytest.mark.parametrize("name", ["selector", "line"])
def test_a_bench_outside_signoff_fails(monkeypatch, name):
    for variable in list(os.environ):
        if variable.startswith("SIGNOFF_"):
            monkeypatch.delenv(variable)
    with pytest.raises(SystemExit, match="not set"):
        load_bench(name).main()


# Second estimate of the unit step

# At the drawn hop the Liberty estimate is 75.0 ps rising and 74.4 ps falling, too close to tell a swapped
# edge. A hop of 180 um (30 fF) gives 215 ps and 188 ps, which a swap misses by 13% or more.
LONG_HOP_UM = 180

# The falling step at the drawn hop ran 4% under its estimate on the extracted tapline_dly_1
TOLERANCE = 0.08


def liberty_step(hop_ff):
    """Rise and fall A to Y delay (ps) of tapline_dly_1 in the tt Liberty, at the hop wire plus the A pin
    capacitance and at the slew of Y that this load gives from a 60 ps input.

    Tap 1 lies one stage further than tap 0, so the code 1 step is stage 0's A to Y at the hop load plus the
    difference of stage 1's and stage 0's A to T delays. Those two differ only in their input slews (Y of
    stage 0 against the 60 ps of IN), and both outputs share the first inverter, so the step is about one A to
    Y delay whose input slew is Y's own."""
    cell = liberty.read(LIBERTY_TT).child("cell", DELAY_CELL)
    timing = liberty.timing(cell, "Y", "A")
    load = hop_ff / 1000 + cell.child("pin", "A").number("capacitance")
    found = {}
    for edge in EDGES:
        slew = liberty.Table.from_group(timing.child(f"{edge}_transition")).lookup(SLEW_PS / 1000, load)
        found[edge] = liberty.Table.from_group(timing.child(f"cell_{edge}")).lookup(slew, load) * 1000
    return found


def code_1_steps(folder, netlists):
    """Code 1 minus code 0 delay (ps) of the line at tt, at the drawn hop and at the long one, with the
    Liberty estimate of each."""
    corner = read_corners(ROOT / "signoff" / "tapline.limits.toml")["tt"]
    header = folder / "header.spice"
    header.write_text(kit_models(corner))
    drawn, _ = line_loads(ROOT)
    settings = {"drawn": drawn, "long": dataclasses.replace(drawn, hop_um=LONG_HOP_UM)}
    jobs = [(name, folder / name, line_deck(header, netlists, corner.vdd, [0, 1], loads))
            for name, loads in settings.items()]
    print(f"running codes 0 and 1 of the line at tt with hops of {drawn.hop_um:.2f} um and {LONG_HOP_UM} um")
    found = {}
    for (name, run, _), output in zip(jobs, run_jobs(jobs, workers=2)):
        delays = delays_ps(output, ["code0", "code1"], corner.vdd, str(run / "ngspice.out"))
        simulated = {edge: delays["code1"][edge] - delays["code0"][edge] for edge in EDGES}
        found[name] = (simulated, liberty_step(settings[name].hop_ff))
    return found


def step_problems(found):
    """Each edge's step against its own estimate, and at the long hop the swapped estimate too, which must
    disagree."""
    problems = []
    for name, (simulated, estimate) in found.items():
        for edge in EDGES:
            print(f"{name} hop, {edge}: step {simulated[edge]:.1f} ps, Liberty {estimate[edge]:.1f} ps")
            problem = disagreement(simulated[edge], estimate[edge], TOLERANCE, f"{name} hop {edge} step")
            if problem:
                problems.append(problem)
    simulated, estimate = found["long"]
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        if not disagreement(simulated[edge], estimate[other], TOLERANCE, "swapped"):
            problems.append(f"long hop: the {edge} step also meets the {other} estimate, so a swap would pass")
    return problems


def test_the_code_1_step_is_one_liberty_unit_stage(tmp_path):
    netlists = [EXTRACTED / f"{cell}.spice" for cell in (DELAY_CELL, MUX4.name, MUX2.name)]
    missing = [str(netlist) for netlist in netlists if not netlist.is_file()]
    assert not missing, f"{', '.join(missing)} missing: run make extract first"
    assert step_problems(code_1_steps(tmp_path, netlists)) == []

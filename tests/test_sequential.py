# Flip-flop characterisation tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline import characterise  # noqa: E402
from tapline.characterise import (PUSH_OUT_SHARE, SEARCH_TOLERANCE_NS, CharacteriseError, ConstraintArc,  # noqa: E402
                                  Corner, Session, Waveform, boundary, greatest, neighbour_guess, read_cell,
                                  read_measures, settings)

CASES = ROOT / "tests" / "cases"
TT = Corner("tt", "tt", 1.2, 25, "typ", "typ")
NETLIST = ".subckt tapline_sdff_1 CK D Q VDD VSS\n.ends\n"
GOOD = """description = "Flip-flop"
inputs = ["CK", "D"]
loads_pf = [0.001, 0.004, 0.3]
[flip_flop]
clocked_on = "CK"
next_state = "D"
[outputs]
Q = "IQ"
"""


def push_out(edge, reach=0.004):
    """Excess of a latch that fails outright below edge and slows as 1/x above it: it reaches the 10% limit
    at edge + reach."""
    def evaluate(x):
        if x <= edge:
            return None
        return PUSH_OUT_SHARE * reach / (x - edge) - PUSH_OUT_SHARE
    return evaluate


def counted(evaluate):
    calls = []

    def run(x):
        calls.append(x)
        return evaluate(x)
    return run, calls


# Search

@pytest.mark.parametrize("edge", [-0.150, -0.0123, 0.0, 0.0457, 0.4])
def test_search_closes_on_the_limit(edge):
    print(f"searching a latch that fails below {edge * 1000:g} ps")
    evaluate, calls = counted(push_out(edge))
    found = boundary(evaluate, -1.0, 1.0)
    limit = edge + 0.004
    assert limit <= found <= limit + SEARCH_TOLERANCE_NS
    assert push_out(edge)(found) <= 0
    print(f"found {found * 1000:.3f} ps in {len(calls)} runs")


def test_search_steps_by_secant_where_fails_have_an_excess():
    # Every point measures, so the secant alone closes the bracket, faster than bisection's 11 runs
    evaluate, calls = counted(lambda x: 0.05 - x)
    found = boundary(evaluate, -0.5, 0.5)
    assert 0.05 - SEARCH_TOLERANCE_NS <= found <= 0.05 + SEARCH_TOLERANCE_NS
    assert len(calls) < 8


def test_search_from_a_guess_takes_fewer_runs():
    wide, wide_calls = counted(push_out(0.040))
    near, near_calls = counted(push_out(0.040))
    assert boundary(wide, -1.0, 1.0) == pytest.approx(boundary(near, -1.0, 1.0, guess=0.046, spread=0.005),
                                                      abs=SEARCH_TOLERANCE_NS)
    print(f"{len(wide_calls)} runs from the window, {len(near_calls)} from a guess")
    assert len(near_calls) < len(wide_calls)


@pytest.mark.parametrize("guess", [-0.5, 0.0, 0.043, 0.3])
def test_search_from_a_wrong_guess_still_closes(guess):
    evaluate, calls = counted(push_out(0.040))
    found = boundary(evaluate, -1.0, 1.0, guess=guess, spread=0.005)
    assert 0.044 <= found <= 0.044 + SEARCH_TOLERANCE_NS
    assert len(calls) < 30


def test_search_fails_where_the_top_fails():
    with pytest.raises(CharacteriseError, match="fails at 1000.0 ps, the top of its window, so it never resolves"):
        boundary(lambda x: None, -1.0, 1.0)
    with pytest.raises(CharacteriseError, match="the top of its window"):
        boundary(lambda x: 0.01, -1.0, 1.0)


def test_search_fails_where_the_bottom_passes():
    with pytest.raises(CharacteriseError, match="passes at -1000.0 ps, the bottom of its window, so it never resolves"):
        boundary(lambda x: -0.1, -1.0, 1.0)


def test_search_fails_where_the_bracket_stays_open():
    # Bisection alone: fails have no excess and passes are flat, so 1 ns takes 2 + 10 runs to close to 0.98 ps
    def step(x):
        return -0.1 if x > 0.3 else None
    assert 0.3 < boundary(step, -0.5, 0.5, runs=12) <= 0.3 + SEARCH_TOLERANCE_NS
    with pytest.raises(CharacteriseError, match="still 1.95 ps wide after 11 runs, so it never resolves"):
        boundary(step, -0.5, 0.5, runs=11)


def test_search_passes_the_top_excess_through():
    evaluate, calls = counted(push_out(0.040))
    boundary(evaluate, -1.0, 1.0, top=-PUSH_OUT_SHARE)
    assert 1.0 not in calls


@pytest.mark.parametrize("values", [(0.044, 0.052), (0.052, 0.044)])
def test_greatest_takes_the_greater_in_both_orders(values):
    assert greatest(list(values), "width") == 0.052


def test_greatest_needs_a_value():
    with pytest.raises(CharacteriseError, match="no value"):
        greatest([], "width")


def test_guess_shifts_the_row_above():
    found = {(0, 0): 0.064, (0, 1): 0.048, (1, 0): 0.081}
    guess, spread = neighbour_guess(found, 1, 1, (0.02, 0.06), (0.02, 0.06))
    assert guess == pytest.approx(0.065)
    assert spread == characterise.PROBE_NS
    assert neighbour_guess(found, 0, 0, (0.02, 0.06), (0.02, 0.06)) is None
    guess, spread = neighbour_guess({(0, 0): 0.064}, 1, 0, (0.02, 0.06), (0.02, 0.06))
    assert (guess, spread) == (0.064, pytest.approx(characterise.PROBE_NS + 0.004))


# Waveforms

def crossings(points, level, rising):
    """Times of a waveform's crossings of a level in one direction, in ns."""
    return [t0 + (level - v0) * (t1 - t0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(points, points[1:])
            if ((v0 < level <= v1) if rising else (v0 > level >= v1))]


def crossing(points, level, rising, count=1):
    """Time of a waveform's count-th crossing of a level, in ns."""
    found = crossings(points, level, rising)
    if len(found) < count:
        raise AssertionError(f"no crossing {count} of {level} V")
    return found[count - 1]


@pytest.mark.parametrize("width", [0.3, 0.1, 0.0334, 0.01])
def test_pulse_width_is_taken_at_half_swing(width):
    wave = Waveform(1.2, 0)
    wave.pulse(1.0, 0.1, width)
    assert crossing(wave.points, 0.6, False) - crossing(wave.points, 0.6, True) == pytest.approx(width)
    peak = max(level for _, level in wave.points)
    assert peak == pytest.approx(1.2 if width >= 0.1 else 1.2 * (width + 0.1) / 0.2)
    times = [time for time, _ in wave.points]
    assert times == sorted(set(times))


def test_waveform_refuses_overlapping_edges():
    wave = Waveform(1.2, 0)
    wave.move(1.0, 0.5, 1)
    with pytest.raises(CharacteriseError, match="does not follow"):
        wave.move(1.4, 0.1, 0)


def test_settings_pad_and_refuse_too_many_points():
    lines = settings("ck", [(0.0, 0.0), (1.0, 0.0), (1.1, 1.2)], 5)
    assert lines[0] == "alterparam ck_v0=0"
    assert "alterparam ck_t4=1.102000n" in lines
    assert lines[-1] == "alterparam ck_v4=1.2"
    with pytest.raises(CharacteriseError, match="6 points for 5 slots"):
        settings("ck", [(float(index), 0.0) for index in range(6)], 5)


def level_at(points, time):
    """A waveform's level at a time, in V."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (time - t0) * (v1 - v0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("sequence", ["clock", "data"])
@pytest.mark.parametrize("slew", characterise.SLEWS_NS)
def test_energy_windows_start_after_every_earlier_edge_settled(sequence, slew):
    # A data edge 0.2 ns before a clock edge put 6 fJ of the master's settling into Q's energy at ss
    if sequence == "clock":
        clock, data, windows = characterise.clock_sequence(1.2, slew, 0.001)
    else:
        clock, data, windows = characterise.data_sequence(1.2, slew)
    for name, (start, end) in windows.items():
        earlier = [time for time, _ in clock + data if time < start - 1e-9]
        assert max(earlier) <= start - characterise.QUIET_NS + 1e-9, name
        assert end > start


def test_data_edges_with_the_clock_high_move_away_from_the_stored_bit():
    clock, data, windows = characterise.data_sequence(1.2, 0.06)
    for name, (clock_level, data_level, stored) in characterise.DATA_WINDOWS:
        start, end = windows[name]
        assert level_at(clock, start) == pytest.approx(1.2 * clock_level)
        assert level_at(data, end) == pytest.approx(1.2 * data_level)
        if clock_level:
            # The bit stored is the data at the last rising clock edge before the window
            edge = [time for time in crossings(clock, 0.6, True) if time < start][-1]
            assert level_at(data, edge) == pytest.approx(1.2 * stored)
            assert data_level != stored, name


def flip_flop(tmp_path, text=GOOD):
    (tmp_path / "tapline_sdff_1.toml").write_text(text)
    (tmp_path / "tapline_sdff_1.spice").write_text(NETLIST)
    return read_cell(tmp_path / "tapline_sdff_1.toml", tmp_path / "tapline_sdff_1.spice")


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
@pytest.mark.parametrize("x", [-0.2, -0.03, 0.0, 0.05, 0.4])
def test_data_edge_sits_at_the_searched_offset(tmp_path, kind, edge, x):
    arc = ConstraintArc(flip_flop(tmp_path), TT, tmp_path / "tapline_sdff_1.spice", kind, edge)
    clock, data, stop, stored = arc.stimulus(x, 0.15, 0.06, 0)
    clock_edge = crossing(clock, 0.6, True, 2)
    data_rises = edge == "rise"
    if kind == "setup":
        assert clock_edge - crossing(data, 0.6, data_rises) == pytest.approx(x)
        assert stored == (1 if data_rises else 0)
    else:
        assert crossing(data, 0.6, data_rises) - clock_edge == pytest.approx(x)
        assert stored == (0 if data_rises else 1)
    assert stop > max(time for time, _ in clock + data)

    # The first pulse stores the other bit: data sits at it through the first clock edge
    first = crossing(clock, 0.6, True)
    assert [level for time, level in data if time <= first + 0.2] == [(1 - stored) * 1.2] * len(
        [time for time, _ in data if time <= first + 0.2])


@pytest.mark.parametrize("level", ["high", "low"])
@pytest.mark.parametrize("x", [0.02, 0.09, 1.2])
def test_clock_pulse_has_the_searched_width(tmp_path, level, x):
    arc = ConstraintArc(flip_flop(tmp_path), TT, tmp_path / "tapline_sdff_1.spice", "width", level)
    clock, data, stop, stored = arc.stimulus(x, 0.06, 0.15, 1)
    if level == "high":
        width = crossing(clock, 0.6, False, 2) - crossing(clock, 0.6, True, 2)
    else:
        width = crossing(clock, 0.6, True, 2) - crossing(clock, 0.6, False, 1)
    assert width == pytest.approx(x)
    assert stored == 1
    assert crossing(data, 0.6, True) < crossing(clock, 0.6, True, 2) - 0.2


def test_width_table_takes_the_greater_stored_bit_in_both_orders(tmp_path, monkeypatch):
    arc = ConstraintArc(flip_flop(tmp_path), TT, tmp_path / "tapline_sdff_1.spice", "width", "high")
    for widths in ({0: 0.09, 1: 0.12}, {0: 0.12, 1: 0.09}):
        monkeypatch.setattr(arc, "search", lambda session, data_slew, clock_slew, stored, guess: widths[stored])
        assert arc.table(None) == [0.12] * len(characterise.SLEWS_NS)


class FakeSession:
    """Answers each transient with a delay and a final level."""

    def __init__(self, delay, final):
        self.answer = {"delay": delay, "final": final}
        self.commands = []

    def measure(self, lines, required, optional=()):
        self.commands.append(lines)
        return dict(self.answer)


@pytest.mark.parametrize("delay, final, expected", [
    (2.1e-10, 1.2, 0.21), (2.1e-10, 1.2 - 0.023, 0.21), (2.1e-10, 1.2 - 0.025, None), (2.1e-10, 0.0, None),
    (None, 1.2, None), (-1e-11, 1.2, None)])
def test_transient_fails_where_q_ends_wrong_or_never_crosses(tmp_path, delay, final, expected):
    arc = ConstraintArc(flip_flop(tmp_path), TT, tmp_path / "tapline_sdff_1.spice", "setup", "rise")
    session = FakeSession(delay, final)
    found = arc.transient(session, 0.05, 0.06, 0.06)
    assert found == (pytest.approx(expected) if expected else None)
    assert any(line.startswith("meas tran delay trig v(CK) val=0.6 rise=2 targ v(Q) val=0.6 rise=LAST")
               for line in session.commands[0])


def test_search_of_a_point_uses_the_settled_delay(tmp_path):
    # The cell slows by 1/x below 100 ps of setup, reaches 10% at 60 ps and stores the wrong bit below 40 ps
    arc = ConstraintArc(flip_flop(tmp_path), TT, tmp_path / "tapline_sdff_1.spice", "setup", "rise")

    def transient(session, x, data_slew, clock_slew, stored=0):
        if x <= 0.040:
            return None
        return 0.2 * (1 + 0.002 / (x - 0.040)) if x < 0.1 else 0.2
    arc.transient = transient
    found = arc.search(None, 0.06, 0.06)
    assert 0.060 <= found <= 0.060 + SEARCH_TOLERANCE_NS


# Descriptions

def test_flip_flop_description_is_read(tmp_path):
    cell = flip_flop(tmp_path)
    assert cell.flip_flop == {"clocked_on": "CK", "next_state": "D"}
    assert cell.loads == (0.001, 0.004, 0.3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('Q = "IQ"', 'Q = "IQN"'), "one output whose function is IQ"),
    (lambda text: text.replace('next_state = "D"', 'next_state = "CK"'), "must be exactly the clock"),
    (lambda text: text.replace('next_state = "D"\n', ''), "exactly clocked_on and next_state"),
    (lambda text: text.replace("[0.001, 0.004, 0.3]", "[0.001, 0.3, 0.004]"), "rising order"),
    (lambda text: text.replace("[0.001, 0.004, 0.3]", "[0.001, 0.3]"), "nominal load"),
    (lambda text: text.replace("[0.001, 0.004, 0.3]", '["small", 0.004]'), "not a list of numbers"),
    (lambda text: text.replace("[0.001, 0.004, 0.3]", "[0.0, 0.004]"), "positive"),
])
def test_flip_flop_description_refuses_bad_input(tmp_path, change, message):
    with pytest.raises(CharacteriseError, match=message):
        flip_flop(tmp_path, change(GOOD))


def test_flip_flop_bias_must_be_zero(tmp_path):
    biased = GOOD.replace("[flip_flop]", "bias = {VSSD = 0.0}\n[flip_flop]")
    (tmp_path / "tapline_sdff_1.toml").write_text(biased)
    (tmp_path / "tapline_sdff_1.spice").write_text(NETLIST.replace(" VSS\n", " VSS VSSD\n"))
    cell = read_cell(tmp_path / "tapline_sdff_1.toml", tmp_path / "tapline_sdff_1.spice")
    assert cell.bias == {"VSSD": 0.0}
    assert "Vbias_VSSD VSSD 0 0" in ConstraintArc(cell, TT, tmp_path / "tapline_sdff_1.spice", "setup", "rise").deck()
    (tmp_path / "tapline_sdff_1.toml").write_text(biased.replace("VSSD = 0.0", "VSSD = 0.2"))
    with pytest.raises(CharacteriseError, match="counts no bias power, so hold its bias ports at 0 V"):
        read_cell(tmp_path / "tapline_sdff_1.toml", tmp_path / "tapline_sdff_1.spice")


def test_the_committed_description_is_read():
    cell = read_cell(ROOT / "cells" / "tapline_sdff_1" / "tapline_sdff_1.toml",
                     ROOT / "cells" / "tapline_sdff_1" / "tapline_sdff_1.cdl")
    assert cell.loads[-1] >= 0.25
    assert cell.flip_flop["clocked_on"] == "CK"


# ngspice output

def test_measures_read_names_and_failed_crossings():
    values = read_measures(["ngspice 3 -> echo", "result delay 2.1E-10", "result final 1.2", "result late "],
                           ("final",), ("delay", "late"))
    assert values == {"delay": 2.1e-10, "final": 1.2, "late": None}


@pytest.mark.parametrize("lines, message", [
    (["result delay 2.1E-10"], "no value for final"),
    (["result delay 2.1E-10", "result final "], "measurement final failed"),
    (["result delay 2.1E-1O", "result final 1.2"], "delay is not a number"),
    (["result delay 2.1E-10", "result final 1.2", "result final 1.2"], "final printed twice"),
    (["result delay 2.1E-10", "result final 1.2", "result 0 0 delay 1e-10"], "unexpected result"),
    (["result delay 2.1E-10", "result final 1.2", "result-delay"], "cannot read line"),
    ([], "no value for final, delay"),
])
def test_measures_refuse_garbled_output(lines, message):
    with pytest.raises(CharacteriseError, match=message):
        read_measures(lines, ("final",), ("delay",))


def fake_session(tmp_path, mode):
    return Session(tmp_path / "run", "* fake deck\n.end\n", command=(sys.executable, str(CASES / "fake_ngspice.py"), mode))


@pytest.mark.parametrize("mode", ["good", "noise"])
def test_session_reads_each_batch_to_its_marker(tmp_path, mode):
    session = fake_session(tmp_path, mode)
    for _ in range(2):
        values = session.measure(["tran 5p 1n"], ("final",), ("delay", "nothing"))
        assert values == {"final": 1.2, "delay": 2.1e-10, "nothing": None}
    assert session.close() == 0
    assert "end of batch 3" in (tmp_path / "run" / "ngspice.out").read_text()


@pytest.mark.parametrize("mode, message", [
    ("crash", "ngspice ended \\(exit 3\\) before the end of batch 2"),
    ("garbled", "delay is not a number: '2.1E-1O'"),
    ("truncated", "no value for final"),
])
def test_session_fails_on_a_broken_run(tmp_path, mode, message):
    session = fake_session(tmp_path, mode)
    try:
        with pytest.raises(CharacteriseError, match=message):
            session.measure(["tran 5p 1n"], ("final",), ("delay",))
    finally:
        session.close()


def test_session_fails_where_ngspice_is_missing(tmp_path):
    with pytest.raises(CharacteriseError, match="ended .* before the end of batch 1"):
        Session(tmp_path / "run", "* fake deck\n.end\n", command=(sys.executable, "-c", "import sys; sys.exit(1)"))


# Liberty

def flip_flop_result():
    """A made-up flip-flop result on the library's slews and its own loads."""
    from tapline.characterise import Arc, Cell, Result, SLEWS_NS
    from tapline.logic import Function
    loads = (0.001, 0.004, 0.01, 0.025, 0.06, 0.15, 0.3)
    cell = Cell("tapline_sdff_1", ["CK", "D", "Q", "VDD", "VSS"], ["CK", "D"], {"Q": Function("IQ")},
                "Flip-flop", False, loads, {"clocked_on": "CK", "next_state": "D"})
    grid = [[0.18 + 0.1 * row + load for load in loads] for row in range(len(SLEWS_NS))]
    arc = Arc("Q", "CK", "non_unate", {edge: {"delay": grid, "transition": grid, "energy": grid}
                                       for edge in ("rise", "fall")})
    square = [[0.06 - 0.02 * column + 0.1 * row for column in range(5)] for row in range(5)]
    constraints = {("setup", "rise"): square, ("setup", "fall"): square,
                   ("hold", "rise"): [[-value for value in row] for row in square],
                   ("hold", "fall"): [[-value for value in row] for row in square],
                   ("width", "high"): [0.08, 0.1, 0.15, 0.24, 0.36], ("width", "low"): [0.13] * 5}
    energy = [0.01] * 5
    pin_energy = {"CK": [({"D": 1, "Q": 1}, energy, energy), ({"D": 0, "Q": 0}, energy, energy)],
                  "D": [({"CK": 1}, energy, energy), ({"CK": 0}, energy, energy)]}
    leakage = [({"CK": clock, "D": data, "Q": stored}, 600.0 + 10 * clock + 20 * data + 40 * stored)
               for clock, data, stored in characterise.LEAKAGE_STATES]
    return Result(cell, TT, [arc], {"CK": (0.004, 0.0041), "D": (0.0039, 0.004)}, leakage, constraints,
                  pin_energy, 100)


def write_flip_flop(tmp_path, result=None):
    from tapline.library import write_library
    return write_library(tmp_path / "tapline_tt_1p20V_25C.lib", TT, [result or flip_flop_result()],
                         {"tapline_sdff_1": 70.7616}, "tests/test_sequential.py")


def test_liberty_of_a_flip_flop(tmp_path):
    from tapline import liberty
    print("writing the Liberty of a made-up flip-flop")
    cell = liberty.read(write_flip_flop(tmp_path)).child("cell", "tapline_sdff_1")
    ff = cell.child("ff")
    assert ff.arguments == ["IQ", "IQN"]
    assert (ff.attributes["clocked_on"], ff.attributes["next_state"]) == ("CK", "D")
    assert cell.child("pin", "CK").attributes["clock"] == "true"
    assert cell.child("pin", "Q").number("max_capacitance") == 0.3
    timing = liberty.related_groups(cell, "Q", "timing", "CK")[0]
    assert timing.attributes["timing_type"] == "rising_edge"
    assert liberty.Table.from_group(timing.child("cell_rise")).loads[-1] == 0.3
    for kind in ("setup_rising", "hold_rising"):
        group = liberty.constraint(cell, "D", kind, "CK")
        table = liberty.Table.from_group(group.child("fall_constraint"), liberty.CONSTRAINT_AXES)
        assert len(table.values) == 5 and len(table.values[0]) == 5
    width = liberty.constraint(cell, "CK", "min_pulse_width", "CK")
    assert liberty.Curve.from_group(width.child("rise_constraint")).lookup(0.06) == pytest.approx(0.1)

    # Pin energy: a group for each state, then the default, which repeats the first
    groups = cell.child("pin", "D").children("internal_power")
    assert [group.attributes.get("when") for group in groups] == ["CK", "!CK", None]
    assert [group.attributes.get("when") for group in cell.child("pin", "CK").children("internal_power")] == [
        "D&Q", "!D&!Q", None]
    assert len(cell.children("leakage_power")) == 8


def test_opensta_and_yosys_read_a_flip_flop(tmp_path):
    import shutil
    import subprocess
    path = write_flip_flop(tmp_path)
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not installed"
    print("reading the flip-flop Liberty with OpenSTA")
    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "read.tcl")],
                         capture_output=True, text=True)
    assert sta.returncode == 0 and not (sta.stdout + sta.stderr).strip(), sta.stdout + sta.stderr
    print("reading the flip-flop Liberty with Yosys")
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0 and not (yosys.stdout + yosys.stderr).strip(), yosys.stdout + yosys.stderr


def test_liberty_needs_every_constraint_table(tmp_path):
    result = flip_flop_result()
    del result.constraints[("hold", "fall")]
    with pytest.raises(CharacteriseError, match="tapline_sdff_1 has no hold fall table"):
        write_flip_flop(tmp_path, result)
    result = flip_flop_result()
    del result.pin_energy["D"]
    with pytest.raises(CharacteriseError, match="input D of tapline_sdff_1 has no internal energy"):
        write_flip_flop(tmp_path, result)


# Collecting a recorded run

def recorded(tmp_path, change=None, drop=None):
    """The jobs of tapline_sdff_1 at tt with the result lines of a recorded run of its batch decks (on the
    extraction of the first drawn layout) and made-up constraint tables."""
    cell = read_cell(ROOT / "cells" / "tapline_sdff_1" / "tapline_sdff_1.toml",
                     ROOT / "cells" / "tapline_sdff_1" / "tapline_sdff_1.cdl")
    jobs = characterise.plan(cell, TT, ROOT / "cells" / "tapline_sdff_1" / "tapline_sdff_1.cdl", tmp_path)
    outputs = []
    for key, _, _ in jobs:
        if key[0] in ("clock", "data", "leakage"):
            text = (CASES / f"sdff_{key[0]}_tt.out").read_text()
            outputs.append(change(key[0], text) if change else text)
        elif key[0] == "width":
            outputs.append({"values": [0.1] * 5, "transients": 10})
        else:
            outputs.append({"values": [[0.05] * 5] * 5, "transients": 30})
    if drop:
        index = next(index for index, job in enumerate(jobs) if job[0] == drop)
        del jobs[index], outputs[index]
    return cell, jobs, outputs


def test_collect_reads_a_recorded_flip_flop(tmp_path):
    cell, jobs, outputs = recorded(tmp_path)
    assert [job[0] for job in jobs][:6] == [("setup", "rise"), ("setup", "fall"), ("hold", "rise"),
                                            ("hold", "fall"), ("width", "high"), ("width", "low")]
    result = characterise.collect(cell, TT, jobs, outputs)
    arc, = result.arcs
    assert (arc.output, arc.related, arc.sense) == ("Q", "CK", "non_unate")
    assert arc.tables["rise"]["delay"][1][1] == pytest.approx(0.194057)
    assert arc.tables["fall"]["delay"][1][1] == pytest.approx(0.226734)
    assert len(arc.tables["rise"]["delay"][0]) == len(cell.loads)

    # Figures that signoff's arcs check matched on the same extraction: energy at 20 ps and 1 fF, capacitance
    # and leakage
    assert arc.tables["rise"]["energy"][0][0] + arc.tables["fall"]["energy"][0][0] == pytest.approx(0.07264, rel=2e-3)
    (_, rise, fall), _ = result.pin_energy["CK"]
    assert rise[0] + fall[0] == pytest.approx(0.03556, rel=2e-3)
    (state, rise, fall), _ = result.pin_energy["D"]
    assert state == {"CK": 1}
    assert rise[0] + fall[0] == pytest.approx(0.009629, rel=2e-3)
    assert result.capacitance["CK"][0] == pytest.approx(0.00345, rel=5e-3)
    assert dict((tuple(sorted(state.items())), power) for state, power in result.leakage)[
        (("CK", 0), ("D", 1), ("Q", 0))] == pytest.approx(767.0, rel=1e-3)
    assert result.transients == 4 * 30 + 2 * 10


def test_collect_divides_the_clock_charge_by_the_supply(tmp_path):
    # The recorded run puts 4.13953 fC into CK on its rise and draws 4.14058 fC on its fall at 60 ps and 4 fF
    print("reading the clock pin capacitance of the recorded run at 1.2 V")
    cell, jobs, outputs = recorded(tmp_path)
    rise, fall = characterise.collect(cell, TT, jobs, outputs).capacitance["CK"]
    assert TT.vdd == 1.2
    assert rise == pytest.approx(0.0034496, rel=1e-4)
    assert fall == pytest.approx(0.0034505, rel=1e-4)


def test_collect_fails_where_the_clock_charge_has_the_wrong_sign(tmp_path):
    def flipped(kind, text):
        if kind != "clock":
            return text
        return text.replace("result 1 1 input_clock_fall_1 4.14058E-15", "result 1 1 input_clock_fall_1 -4.14058E-15")
    cell, jobs, outputs = recorded(tmp_path, flipped)
    with pytest.raises(CharacteriseError, match="capacitance of CK is not positive"):
        characterise.collect(cell, TT, jobs, outputs)


def test_collect_fails_where_q_ends_wrong(tmp_path):
    def halfway(kind, text):
        return text.replace("result 2 3 settle_q_rise 1.2", "result 2 3 settle_q_rise 0.6") if kind == "clock" else text
    cell, jobs, outputs = recorded(tmp_path, halfway)
    with pytest.raises(CharacteriseError, match="slew 0.15 ns, load 0.025 pF: Q was 0.6 V at the end of q_rise"):
        characterise.collect(cell, TT, jobs, outputs)


def test_collect_fails_on_a_cut_or_missing_run(tmp_path):
    def cut(kind, text):
        return text[:len(text) // 2] if kind == "data" else text
    cell, jobs, outputs = recorded(tmp_path, cut)
    with pytest.raises(CharacteriseError, match="results missing"):
        characterise.collect(cell, TT, jobs, outputs)
    cell, jobs, outputs = recorded(tmp_path, drop=("leakage",))
    with pytest.raises(CharacteriseError, match="no leakage run"):
        characterise.collect(cell, TT, jobs, outputs)
    cell, jobs, outputs = recorded(tmp_path, drop=("hold", "fall"))
    with pytest.raises(CharacteriseError, match="no hold fall run"):
        characterise.collect(cell, TT, jobs, outputs)

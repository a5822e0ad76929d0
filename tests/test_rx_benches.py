# Receiver bench tests
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline.receiver import MeasureError, Waveforms, at, bench_environment, crossings, one_crossing, thresholds  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_waves(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(tmp_path, name, inputs, outputs, scale="v-sweep"):
    return Waveforms(write_waves(tmp_path / name, [scale, "v(a)", "v(y)"],
                                 [(a, a, y) for a, y in zip(inputs, outputs)]))


# Waveform files

def test_reads_a_sweep_that_ngspice_wrote():
    print("reading the committed DC sweeps of the schematic at tt")
    rising = Waveforms(CASES / "rx_sweep_up_tt.txt")
    falling = Waveforms(CASES / "rx_sweep_down_tt.txt")
    assert rising.names == ["v-sweep", "v(a)", "v(y)"]
    assert len(rising.scale) == 25 and rising.scale[0] == 0.0 and falling.scale[0] == pytest.approx(1.2)
    lower, upper = thresholds(rising, falling, "v(a)", "v(y)", VDD, 0.1, "fixture")
    print(f"thresholds {lower:.3f} V and {upper:.3f} V")
    assert 0.35 < lower < 0.45 < 0.75 < upper < 0.85


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("time v(y)\n0 0\n", "too few"),
    ("0 0\n1 1\n2 2\n", "header"),
    ("time v(y)\n0 0\n1 1 1\n2 2\n", "3 values for 2 vectors"),
    ("time v(y)\n0 0\n1 nan?\n2 2\n", "not a number"),
    ("time v(y)\n0 0\n2 1\n1 2\n", "one way"),
    ("time v(y)\n1 0\n1 1\n1 2\n", "one way"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        Waveforms(path)


def test_a_repeated_time_is_read(tmp_path):
    waves = Waveforms(write_waves(tmp_path / "waves.txt", ["time", "v(y)"], [(0, 0), (1, 0.2), (1, 0.4), (2, 1)]))
    assert waves["V(Y)"] == [0, 0.2, 0.4, 1]
    with pytest.raises(MeasureError, match="no vector v\\(x\\)"):
        waves["v(x)"]


# Crossings

def test_crossings_interpolate_and_skip_touches():
    values = [0.0, 1.0, 0.5, 0.6, 0.5, 0.0, 1.2]
    assert crossings(values, 0.6, "rise") == pytest.approx([0.6, 5.5])
    assert crossings(values, 0.6, "fall") == pytest.approx([1.8])
    assert crossings([0, 0.6, 0.6, 0], 0.6, "rise") == []
    with pytest.raises(MeasureError, match="neither rise nor fall"):
        crossings(values, 0.6, "up")


def test_one_crossing_refuses_none_and_two():
    assert one_crossing([0, 1], 0.6, "rise", "case") == pytest.approx(0.6)
    with pytest.raises(MeasureError, match="case: expected one rise through 0.6 V, found 0"):
        one_crossing([0, 0.59, 0.5], 0.6, "rise", "case")
    with pytest.raises(MeasureError, match="found 2"):
        one_crossing([0, 0.61, 0.5, 0.7], 0.6, "rise", "case")


def test_at_interpolates_inside_the_rows_only():
    assert at([0.0, 2.0, 4.0], 1.25) == pytest.approx(2.5)
    assert at([0.0, 2.0, 4.0], 2.0) == pytest.approx(4.0)
    for position in (-0.01, 2.01):
        with pytest.raises(MeasureError, match="outside"):
            at([0.0, 2.0, 4.0], position)


# Thresholds

def steps(levels, switch, high_first=False):
    """An output that jumps at the given input level."""
    if high_first:
        return [VDD if level > switch else 0.0 for level in levels]
    return [VDD if level >= switch else 0.0 for level in levels]


@pytest.mark.parametrize("lower, upper", [(0.40, 0.75), (0.75, 0.40)])
def test_thresholds_keep_each_sweep_to_its_own_edge(tmp_path, lower, upper):
    print(f"switching up at {upper} V and down at {lower} V")
    up = [index / 100 for index in range(121)]
    down = up[::-1]
    rising = sweep(tmp_path, "up.txt", up, steps(up, upper + 0.005))
    falling = sweep(tmp_path, "down.txt", down, steps(down, lower - 0.005, high_first=True))
    if upper < lower:
        with pytest.raises(MeasureError, match="above it by more than"):
            thresholds(rising, falling, "v(a)", "v(y)", VDD, 0.002, "swapped")
        return
    found = thresholds(rising, falling, "v(a)", "v(y)", VDD, 0.002, "case")
    assert found == pytest.approx((lower, upper), abs=0.006)


@pytest.mark.parametrize("gap, fails", [(0.002, False), (0.0021, True)])
def test_thresholds_allow_equal_ones_within_the_step(tmp_path, gap, fails):
    up = [0.0, 0.5, 0.7, 1.2]
    rising = sweep(tmp_path, "up.txt", up, [0.0, 0.0, VDD, VDD])
    lower = 0.6 + gap
    falling = sweep(tmp_path, "down.txt", [1.2, lower + 0.1, lower - 0.1, 0.0], [VDD, VDD, 0.0, 0.0])
    if fails:
        with pytest.raises(MeasureError, match="above it"):
            thresholds(rising, falling, "v(a)", "v(y)", VDD, 0.002, "edge")
    else:
        assert thresholds(rising, falling, "v(a)", "v(y)", VDD, 0.002, "edge") == pytest.approx((lower, 0.6))


def test_thresholds_need_one_switch_each_way(tmp_path):
    up = [0.0, 0.4, 0.8, 1.2]
    never = sweep(tmp_path, "never.txt", up, [0.0] * 4)
    twice = sweep(tmp_path, "twice.txt", up, [0.0, VDD, 0.0, VDD])
    falling = sweep(tmp_path, "down.txt", up[::-1], [VDD, VDD, 0.0, 0.0])
    with pytest.raises(MeasureError, match="sweep up: expected one rise through 0.6 V, found 0"):
        thresholds(never, falling, "v(a)", "v(y)", VDD, 0.002, "case")
    with pytest.raises(MeasureError, match="found 2"):
        thresholds(twice, falling, "v(a)", "v(y)", VDD, 0.002, "case")
    once = sweep(tmp_path, "once.txt", up, [0.0, 0.0, VDD, VDD])
    with pytest.raises(MeasureError, match="sweep down: expected one fall"):
        thresholds(once, never, "v(a)", "v(y)", VDD, 0.002, "case")


# Command benches

def test_a_bench_outside_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="not set; run this bench through signoff"):
        bench_environment()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST names .* which does not exist"):
        bench_environment()
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is not a number"):
        bench_environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench_environment()["SIGNOFF_VDD"] == 1.2


class FakeSession:
    """Stands in for ngspice: each run writes a first stage that switches at a fixed moment, and a Y that
    rises once, or twice for steps that start in a window just after that moment."""

    def __init__(self, folder, moment, window=0.0, direction="rise", stuck=False, error=None):
        self.folder, self.moment, self.window = folder, moment, window
        self.direction, self.stuck, self.error = direction, stuck, error
        self.start = None
        self.runs = 0

    def send(self, lines):
        for line in lines:
            if line.startswith("alterparam start="):
                self.start = float(line.split("=")[1].rstrip("n"))
            if line.startswith("wrdata"):
                self.runs += 1
                self.write(self.folder / line.split()[1])
        return [self.error] if self.error else []

    def write(self, path):
        times = [index * 0.005 for index in range(2000)]
        after = self.direction == "rise"
        mid = [VDD if (time < self.moment) == after else 0.0 for time in times]
        extra = self.moment < self.start < self.moment + self.window
        if after:
            output = [VDD if time > self.moment + 0.05 else 0.0 for time in times]
            if extra:
                output = [0.0 if self.start + 0.1 < time < self.start + 0.3 else value for value, time
                          in zip(output, times)]
        else:
            output = [0.0 if time > self.moment + 0.05 else VDD for time in times]
            if extra:
                output = [VDD if self.start + 0.1 < time < self.start + 0.3 else value for value, time
                          in zip(output, times)]
        if self.stuck:
            output = [output[0]] * len(times)
        write_waves(path, ["time", "v(y)", "v(xdut.mid)"], [(time * 1e-9, y, m) for time, y, m in
                                                             zip(times, output, mid)])


@pytest.fixture
def ground_step():
    return load_bench("rx_ground_step")


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_the_search_closes_on_the_switching_moment(tmp_path, ground_step, direction):
    print(f"searching a {direction} edge whose first stage switches at 2.123 ns")
    session = FakeSession(tmp_path, 2.123, direction=direction)
    search = ground_step.Search(session, tmp_path, VDD, 2.4, direction, "fake")
    counts = search.sweep()
    expected = 1 if direction == "rise" else 0
    assert counts == [expected] * session.runs
    assert ground_step.GRID_POINTS < session.runs <= ground_step.GRID_POINTS + 6
    print(f"{session.runs} runs")


def test_the_search_finds_a_double_shift_in_a_narrow_window(tmp_path, ground_step):
    session = FakeSession(tmp_path, 2.123, window=0.012)
    counts = ground_step.Search(session, tmp_path, VDD, 2.4, "rise", "fake").sweep()
    assert min(counts) == 1 and max(counts) == 2


@pytest.mark.parametrize("session_options, message", [
    ({"moment": 9.0}, "did not switch inside the edge"),
    ({"moment": 2.0, "stuck": True}, "Y ends low after a rise edge"),
    ({"moment": 2.0, "error": "doAnalyses: TRAN:  Timestep too small"}, "ngspice reported"),
])
def test_the_search_refuses_a_run_it_cannot_read(tmp_path, ground_step, session_options, message):
    session = FakeSession(tmp_path, **session_options)
    with pytest.raises(MeasureError, match=message):
        ground_step.Search(session, tmp_path, VDD, 2.4, "rise", "fake").sweep()


@pytest.mark.parametrize("counts", [[1, 2, 1], [2, 1, 1]])
def test_the_bench_prints_the_fewest_and_the_most_edges(monkeypatch, tmp_path, capsys, ground_step, counts):
    class Found:
        def __init__(self, session, folder, vdd, edge_ns, direction, where):
            self.direction = direction

        def sweep(self):
            return list(counts) if self.direction == "rise" else [0, 0]

    class Quiet:
        def __init__(self, folder, deck):
            pass

        def close(self):
            return 0

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(ground_step, "Search", Found)
    monkeypatch.setattr(ground_step, "Session", Quiet)
    ground_step.main()
    printed = capsys.readouterr().out.splitlines()
    assert printed.count("rising_edge_shifts = 1") == 2
    assert printed.count("rising_edge_shifts = 2") == 2
    assert printed.count("falling_edge_shifts = 0") == 4


def test_the_hysteresis_deck_sweeps_both_ways_at_each_offset():
    deck = load_bench("rx_hysteresis").deck("header.spice", "cells.spice", 1.08)
    assert deck.count("dc Vin 0 1.08 1m") == 3 and deck.count("dc Vin 1.08 0 -1m") == 3
    assert "alterparam offset=-0.2" in deck and "alterparam offset=0.2" in deck

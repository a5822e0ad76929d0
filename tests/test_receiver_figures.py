# Receiver thresholds, clamp leakage and their second estimates
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline.characterise import CharacteriseError, Corner, read_cell, read_corners, schematic_spice  # noqa: E402
from tapline.receiver import Waveforms  # noqa: E402
from tapline.receiver_figures import (RAMP_NS, read_figures, receiver_corners,  # noqa: E402
                                      receiver_deck, receiver_figures, thresholds, write_figures)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SCHEMATIC = ROOT / "cells" / "tapline_rx_1" / "tapline_rx_1.cdl"
DESCRIPTION = ROOT / "cells" / "tapline_rx_1" / "tapline_rx_1.toml"
DATASHEET = ROOT / "doc" / "datasheets" / "tapline_rx_1.md"
TT = Corner("tt", "tt", 1.2, 25, "typ", "typ")
WHERE = "tapline_rx_1 at tt"

# Made-up triangle of 10 ns points, the input up and back down in RAMP_NS each way
STEP_NS = 10.0
UPPER_NS = 0.623 * RAMP_NS
LOWER_NS = (2 - 0.396) * RAMP_NS


def triangle(events, edge_ns=STEP_NS, top=None):
    """Rows of time (s), input and output. events holds (time in ns, +1 or -1), each an output edge that crosses
    VDD/2 at that time and takes 2 edge_ns from rail to rail."""
    rows = []
    for index in range(int(2 * RAMP_NS / STEP_NS) + 1):
        at = index * STEP_NS
        source = 1.2 * (at if at <= RAMP_NS else 2 * RAMP_NS - at) / RAMP_NS
        output = sum(sign * 1.2 * min(max((at - time + edge_ns) / (2 * edge_ns), 0.0), 1.0) for time, sign in events)
        rows.append([at * 1e-9, top.get(at, source) if top else source, output])
    return rows


def write_waves(path, rows, names=("time", "v(A)", "v(Y)")):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(tmp_path, rows):
    return thresholds(Waveforms(write_waves(tmp_path / "triangle.txt", rows), scale="time"), "v(A)", "v(Y)", 1.2, WHERE)


GOOD = [(UPPER_NS, 1), (LOWER_NS, -1)]


# Crossings

def test_thresholds_of_a_clean_triangle(tmp_path):
    lower, upper = measure(tmp_path, triangle(GOOD))
    print(f"made-up triangle: lower {lower:.5f} V, upper {upper:.5f} V")
    assert lower == pytest.approx(1.2 * 0.396)
    assert upper == pytest.approx(1.2 * 0.623)


def test_names_are_read_in_either_case(tmp_path):
    path = write_waves(tmp_path / "triangle.txt", triangle(GOOD), ("time", "v(a)", "v(y)"))
    assert thresholds(Waveforms(path, scale="time"), "v(A)", "v(Y)", 1.2, WHERE)[1] == pytest.approx(0.7476)


@pytest.mark.parametrize("events, message", [
    ([], "never crossed 0.6 V rising"),
    ([(UPPER_NS, 1)], "never crossed 0.6 V falling"),
    ([(0.3 * RAMP_NS, 1), (0.4 * RAMP_NS, -1), (UPPER_NS, 1), (LOWER_NS, -1)], "crossed 0.6 V rising 2 times"),
    ([(UPPER_NS, 1), (1.2 * RAMP_NS, -1), (1.3 * RAMP_NS, 1), (LOWER_NS, -1)], "crossed 0.6 V rising 2 times"),
])
def test_crossings_must_come_once_each_way(tmp_path, events, message):
    with pytest.raises(CharacteriseError, match=f"{WHERE}: v\\(Y\\) {message}"):
        measure(tmp_path, triangle(events))


@pytest.mark.parametrize("rise_ns, fails", [(RAMP_NS - 10, False), (RAMP_NS + 10, True)])
def test_rising_crossing_just_either_side_of_the_apex(tmp_path, rise_ns, fails):
    rows = triangle([(rise_ns, 1), (LOWER_NS, -1)])
    if fails:
        with pytest.raises(CharacteriseError, match=f"after the input's apex at {RAMP_NS:.3f} ns"):
            measure(tmp_path, rows)
    else:
        measure(tmp_path, rows)


@pytest.mark.parametrize("fall_ns, fails", [(RAMP_NS + 10, False), (RAMP_NS - 10, True)])
def test_falling_crossing_just_either_side_of_the_apex(tmp_path, fall_ns, fails):
    rows = triangle([(UPPER_NS, 1), (fall_ns, -1)])
    if fails:
        with pytest.raises(CharacteriseError, match=f"before the input turned down at {RAMP_NS:.3f} ns"):
            measure(tmp_path, rows)
    else:
        measure(tmp_path, rows)


@pytest.mark.parametrize("row, place, target", [(0, "the start", 0.0), (-1, "the end", 0.0),
                                                 (int(RAMP_NS / STEP_NS), "the apex", 1.2)])
@pytest.mark.parametrize("error, fails", [(0.119, False), (0.121, True)])
def test_rails_just_either_side_of_their_limit(tmp_path, row, place, target, error, fails):
    rows = triangle(GOOD)
    rows[row][2] = error if target == 0 else target - error
    if fails:
        with pytest.raises(CharacteriseError, match=f"V at {place}, not within 10% of {target:g} V"):
            measure(tmp_path, rows)
    else:
        measure(tmp_path, rows)


@pytest.mark.parametrize("first, second, fails", [(1.2, 1.1999, True), (1.1999, 1.2, False)])
def test_apex_is_the_greatest_input_in_both_orders(tmp_path, first, second, fails):
    # The output rises between the two top points, so it rises after the apex only where the first is greater
    rows = triangle([(RAMP_NS - 5, 1), (LOWER_NS, -1)], edge_ns=5, top={RAMP_NS - 10: first, RAMP_NS: second})
    if fails:
        with pytest.raises(CharacteriseError, match=f"after the input's apex at {RAMP_NS - 10:.3f} ns"):
            measure(tmp_path, rows)
    else:
        measure(tmp_path, rows)


# Waveform files

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("1.00000000e-08", "1.0000000Oe-08", 1), "not a number"),
    (lambda text: "\n".join(text.splitlines()[:500] + [text.splitlines()[500][:20]]), "2 values for 3 vectors"),
    (lambda text: text.splitlines()[0] + "\n", "holds 0 points"),
    (lambda text: "", "holds 0 points"),
    (lambda text: text.replace("time", "v(B)", 1), "does not start with time"),
    (lambda text: text.replace("2.00000000e-08", "0.50000000e-08", 1), "does not move one way"),
    (lambda text: text.replace("1.00000000e-08", "nan", 1), "not finite"),
])
def test_damaged_waveform_file_fails(tmp_path, change, message):
    path = write_waves(tmp_path / "triangle.txt", triangle(GOOD))
    path.write_text(change(path.read_text()))
    with pytest.raises(CharacteriseError, match=message):
        thresholds(Waveforms(path, scale="time"), "v(A)", "v(Y)", 1.2, WHERE)


def test_missing_waveform_file_and_vector(tmp_path):
    with pytest.raises(CharacteriseError, match="does not exist"):
        Waveforms(tmp_path / "none.txt")
    waves = Waveforms(write_waves(tmp_path / "triangle.txt", triangle(GOOD)))
    with pytest.raises(CharacteriseError, match=r"has no vector v\(Z\)"):
        thresholds(waves, "v(A)", "v(Z)", 1.2, WHERE)


# Receiver runs

def receiver_cell(tmp_path):
    netlist = tmp_path / "tapline_rx_1.spice"
    netlist.write_text(".subckt tapline_rx_1 A Y VDD VSS VSSD\n.ends\n")
    return read_cell(DESCRIPTION, netlist), netlist


OUTPUT = """Circuit: tapline_rx_1 thresholds and clamp leakage, tt
No. of Data Rows : 20051
result current_high 1.98448E-09
result current_low -8.38481E-11
end of results
"""


def test_deck_drives_a_triangle_and_holds_the_bias(tmp_path):
    cell, netlist = receiver_cell(tmp_path)
    deck = receiver_deck(cell, TT, netlist)
    print(deck)
    assert f"Vin A 0 dc {{level}} pwl(0 0 {RAMP_NS:g}n {{vdd}} {2 * RAMP_NS:g}n 0)" in deck
    assert deck.index("Vbias_VSSD VSSD 0 0") < deck.index("Xcell A Y VDD VSS VSSD tapline_rx_1")
    assert "wrdata triangle.txt v(A) v(Y)" in deck
    assert deck.index("alterparam level=1.2") < deck.index("alterparam level=0")


def test_deck_needs_a_receiver(tmp_path):
    netlist = tmp_path / "tapline_dly_1.spice"
    netlist.write_text(".subckt tapline_dly_1 A T VDD VSS Y\n.ends\n")
    cell = read_cell(ROOT / "cells" / "tapline_dly_1" / "tapline_dly_1.toml", netlist)
    with pytest.raises(CharacteriseError, match="not described as a receiver"):
        receiver_deck(cell, TT, netlist)


def test_figures_of_a_run(tmp_path):
    cell, _ = receiver_cell(tmp_path)
    write_waves(tmp_path / "triangle.txt", triangle(GOOD))
    figures = receiver_figures(cell, TT, tmp_path, OUTPUT)
    assert figures["hysteresis"] == pytest.approx(1.2 * (0.623 - 0.396))
    assert figures["current_high"] == pytest.approx(1.98448e-9)
    assert figures["current_low"] == pytest.approx(-8.38481e-11)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("end of results\n", ""), "no 'end of results' line"),
    (lambda text: text.replace("result current_low -8.38481E-11\n", ""), "no value for current_low"),
    (lambda text: text.replace("-8.38481E-11", "-8.3848lE-11"), "current_low is not a number"),
    (lambda text: text.replace("1.98448E-09", ""), "measurement current_high failed"),
    (lambda text: text + "result current_low 1e-12\n", "a result after the end of results"),
    (lambda text: "", "no 'end of results' line"),
])
def test_damaged_run_output_fails(tmp_path, change, message):
    cell, _ = receiver_cell(tmp_path)
    write_waves(tmp_path / "triangle.txt", triangle(GOOD))
    with pytest.raises(CharacteriseError, match=f"tapline_rx_1 receiver run at tt .*{message}"):
        receiver_figures(cell, TT, tmp_path, change(OUTPUT))


def test_run_without_its_waveform_fails(tmp_path):
    cell, _ = receiver_cell(tmp_path)
    with pytest.raises(CharacteriseError, match="triangle.txt does not exist"):
        receiver_figures(cell, TT, tmp_path, OUTPUT)


def test_figures_file_round_trip(tmp_path):
    figures = {"tt": {"vdd": 1.2, "temp": 25, "lower_threshold": 0.475, "upper_threshold": 0.748,
                      "hysteresis": 0.273, "current_high": 2e-9, "current_low": -8e-11}}
    path = write_figures(tmp_path / "tapline_rx_1.receiver.toml", "tapline_rx_1", "signoff/macro.limits.toml",
                         figures)
    data = read_figures(path, "tapline_rx_1")
    assert data["corner"]["tt"]["upper_threshold"] == 0.748 and data["ramp_ns"] == RAMP_NS
    with pytest.raises(CharacteriseError, match="are of 'tapline_rx_1', not tapline_rx_2"):
        read_figures(path, "tapline_rx_2")
    path.write_text(path.read_text().replace("hysteresis = 0.273\n", ""))
    with pytest.raises(CharacteriseError, match="corner tt: no number for hysteresis"):
        read_figures(path, "tapline_rx_1")


def test_receiver_corners_agree_with_the_locked_ones(tmp_path):
    locked = read_corners(ROOT / "signoff" / "tapline.limits.toml")
    corners = receiver_corners(ROOT / "signoff" / "macro.limits.toml", locked)
    assert list(corners) == ["tt", "ss", "ff"]
    assert (corners["ff"].vdd, corners["ff"].temp, corners["ff"].res) == (1.32, -40, "bcs")
    changed = tmp_path / "macro.limits.toml"
    changed.write_text((ROOT / "signoff" / "macro.limits.toml").read_text().replace("temp = 125", "temp = 120"))
    with pytest.raises(CharacteriseError, match="corner ss differs"):
        receiver_corners(changed, locked)


# Second estimates on the schematic

def schematic_netlist(folder):
    """The CDL with its MOS lines as instances of the kit's model subcircuits, as ngspice needs."""
    path = folder / "tapline_rx_1.cir"
    path.write_text(schematic_spice(SCHEMATIC.read_text()))
    return path


def run_schematic(folder, body, names):
    """Values that a deck on the schematic at tt echoes as 'estimate NAME VALUE'."""
    corner = read_corners(ROOT / "signoff" / "tapline.limits.toml")["tt"]
    deck = "\n".join([
        "* tapline_rx_1 schematic estimate",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".include {schematic_netlist(folder)}",
        f".temp {corner.temp:g}",
        f"Vvdd VDD 0 {corner.vdd:g}",
        "Vvss VSS 0 0",
        "Vvssd VSSD 0 0",
        "X1 A Y VDD VSS VSSD tapline_rx_1",
        body.format(vdd=corner.vdd, half=corner.vdd / 2),
        ".end", ""])
    (folder / "deck.cir").write_text(deck)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with (folder / ".spiceinit").open("a") as spiceinit:
        spiceinit.write("\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    output = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True).stdout
    found = dict(re.findall(r"^estimate (\w+) (\S+)$", output, re.MULTILINE))
    assert set(found) == set(names), f"schematic run printed {sorted(found)}, not {sorted(names)}:\n{output[-2000:]}"
    return {name: float(value) for name, value in found.items()}


def datasheet_row(corner):
    """The receiver figures of the committed datasheet at one corner, by column header."""
    assert DATASHEET.is_file(), f"{DATASHEET} is missing: run make views"
    lines = DATASHEET.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("| Corner | VDD (V) |"))
    header = [cell.strip() for cell in lines[start].strip("|").split("|")]
    for line in lines[start + 2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == corner:
            return {name: float(value) for name, value in zip(header[1:], cells[1:])}
    raise AssertionError(f"{DATASHEET} has no receiver row for {corner}")


def threshold_problems(sheet, schematic, volts=0.015, share=0.10):
    """What is wrong with (lower, upper) thresholds against the schematic's: each within the volts, and the
    hysteresis within the share."""
    problems = [f"{name} {mine:.4f} V against {theirs:.4f} V on the schematic"
                for name, mine, theirs in zip(("lower", "upper"), sheet, schematic) if abs(mine - theirs) > volts]
    mine, theirs = sheet[1] - sheet[0], schematic[1] - schematic[0]
    if abs(mine - theirs) > share * abs(theirs):
        problems.append(f"hysteresis {mine:.4f} V against {theirs:.4f} V on the schematic")
    return problems


def current_problems(sheet, schematic):
    return [f"{name} {mine * 1e12:.1f} pA against {theirs * 1e12:.1f} pA on the schematic"
            for name, mine, theirs in zip(("A high", "A low"), sheet, schematic)
            if mine * theirs <= 0 or not 0.5 <= mine / theirs <= 2]


def test_threshold_comparison_limits():
    schematic = (0.4757, 0.7472)
    assert threshold_problems((0.4757 + 0.014, 0.7472 + 0.014), schematic) == []
    assert threshold_problems((0.4757 - 0.016, 0.7472), schematic)
    assert threshold_problems((0.4757, 0.7472 + 0.016), schematic)

    # Hysteresis at twice and half the schematic's, and the thresholds exchanged
    assert threshold_problems((0.4757 - 0.1357, 0.7472 + 0.1358), schematic)
    assert threshold_problems((0.5436, 0.6793), schematic)
    assert threshold_problems((0.7472, 0.4757), schematic)


def test_current_comparison_limits():
    schematic = (1.98e-9, -8.4e-11)
    assert current_problems((1.98e-9 * 1.9, -8.4e-11 / 1.9), schematic) == []
    assert current_problems((1.98e-9 * 2.1, -8.4e-11), schematic)
    assert current_problems((1.98e-9, -8.4e-11 / 2.1), schematic)
    assert current_problems((1.98e-9, 8.4e-11), schematic)


def test_thresholds_against_a_dc_sweep(tmp_path):
    """A DC sweep holds each point's solution into the next, so up and back down it follows each branch of the
    trigger to its end. The layout adds little in DC, so 15 mV and 10% of the hysteresis are asked."""
    print("sweeping A of the tapline_rx_1 schematic up and down at tt")
    found = run_schematic(tmp_path, "\n".join([
        "Va A 0 0",
        ".control",
        "dc Va 0 {vdd} 0.5m",
        "meas dc upper when v(Y)={half} rise=1",
        'echo "estimate upper $&upper"',
        "dc Va {vdd} 0 -0.5m",
        "meas dc lower when v(Y)={half} fall=1",
        'echo "estimate lower $&lower"',
        ".endc"]), ("lower", "upper"))
    row = datasheet_row("tt")
    sheet = (row["Lower threshold (V)"], row["Upper threshold (V)"])
    schematic = (found["lower"], found["upper"])
    print(f"tt thresholds: datasheet {sheet[0]:.3f}/{sheet[1]:.3f} V, DC sweep {schematic[0]:.4f}/{schematic[1]:.4f} V")
    assert row["Hysteresis (V)"] == pytest.approx(sheet[1] - sheet[0], abs=0.0015)
    assert threshold_problems(sheet, schematic) == []


def test_clamp_leakage_against_an_operating_point(tmp_path):
    print("taking the current into A of the tapline_rx_1 schematic at tt, A at VDD and at 0 V")
    found = run_schematic(tmp_path, "\n".join([
        ".param level={vdd}",
        "Va A 0 {{level}}",
        ".control",
        "op",
        "let high = -i(Va)",
        'echo "estimate high $&high"',
        "alterparam level=0",
        "reset",
        "op",
        "let low = -i(Va)",
        'echo "estimate low $&low"',
        ".endc"]), ("high", "low"))
    row = datasheet_row("tt")
    sheet = (row["Into A, A high (pA)"] * 1e-12, row["Into A, A low (pA)"] * 1e-12)
    schematic = (found["high"], found["low"])
    print(f"tt current into A: datasheet {sheet[0] * 1e12:.0f}/{sheet[1] * 1e12:.0f} pA, operating point "
          f"{schematic[0] * 1e12:.1f}/{schematic[1] * 1e12:.1f} pA (A high/low)")
    assert current_problems(sheet, schematic) == []

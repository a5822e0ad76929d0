# Shift chain slack report
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

from chain_slack import KIT_FILL, ReportError, parse_report, summarise, worst  # noqa: E402
from tapline import liberty  # noqa: E402

SCRIPT = ROOT / "scripts" / "chain_slack.py"
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ["tt", "ss"]
ENDPOINTS = ["bit0/D", "bit1/D", "bit2/D"]
MASTERS = {"sg13g2_fill_1": 8, "sg13g2_fill_2": 75, "tapline_dly_1": 8, "tapline_mux2_1": 1, "tapline_mux4_1": 2,
           "tapline_sdff_1": 3, "tapline_tap_1": 23}


def section(corner, check, slacks):
    lines = [f"chain_timing corner {corner} check {check}"]
    for endpoint, slack in zip(ENDPOINTS, slacks):
        start = "SDI" if endpoint == "bit0/D" else f"bit{int(endpoint[3]) - 1}/Q"
        lines.append(f"chain_timing endpoint {endpoint} slack {slack} from {start}")
    return lines


def report(slacks=None, masters=MASTERS, corners=CORNERS):
    """A whole report with OpenROAD chatter between its lines."""
    slacks = slacks or {}
    lines = ["[INFO ODB-0227] LEF file: tech.lef, created 10 layers", "chain_timing unannotated drivers 0"]
    lines += [f"chain_timing master {name} {count}" for name, count in masters.items()]
    for corner in corners:
        lines += section(corner, "setup", slacks.get((corner, "setup"), ["5.910291", "19.748444", "19.747683"]))
        lines.append("Warning: There is 1 input port missing set_input_delay.")
        lines += section(corner, "hold", slacks.get((corner, "hold"), ["10.469711", "0.131554", "0.132302"]))
    lines.append("chain_timing done")
    return "\n".join(lines) + "\n"


def without(text, pattern):
    return "".join(line for line in text.splitlines(keepends=True) if not re.search(pattern, line))


def drop_section(text, corner, check):
    """The report without one section's header and endpoint lines."""
    kept = []
    dropping = False
    for line in text.splitlines(keepends=True):
        if line.startswith("chain_timing corner") or line.startswith("chain_timing done"):
            dropping = line.strip() == f"chain_timing corner {corner} check {check}"
        if not (dropping and line.startswith("chain_timing")):
            kept.append(line)
    assert len(kept) == len(text.splitlines()) - 4
    return "".join(kept)


def replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def fake_openroad(directory, text, status=0):
    """An openroad stand-in on PATH that prints a canned report."""
    directory.mkdir(exist_ok=True)
    (directory / "report.log").write_text(text)
    tool = directory / "openroad"
    tool.write_text(f"#!/bin/sh\ncat '{directory / 'report.log'}'\nexit {status}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return directory


def chain_slack(tmp_path, *extra, tool_dir=None, corners=None, missing=None):
    for name in ("block.odb", "block.spef", "block.sdc", "tt.lib", "ss.lib"):
        if name != missing:
            (tmp_path / name).write_text("")
    corners = corners if corners is not None else [["tt", "tt.lib"], ["ss", "ss.lib"]]
    command = [sys.executable, str(SCRIPT), "--odb", "block.odb", "--spef", "block.spef", "--sdc", "block.sdc"]
    for values in corners:
        command += ["--corner", *values]
    command += extra
    environment = dict(os.environ)
    path = [str(tool_dir)] if tool_dir else []
    environment["PATH"] = os.pathsep.join(path + [os.path.dirname(sys.executable), "/usr/bin", "/bin"])
    print("running chain_slack.py", " ".join(command[2:]))
    return subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)


# Parser

def test_whole_report_gives_every_endpoint_at_every_corner():
    masters, sections = parse_report(report(), CORNERS)
    assert masters == MASTERS
    assert sorted(sections) == [("ss", "hold"), ("ss", "setup"), ("tt", "hold"), ("tt", "setup")]
    for key, endpoints in sections.items():
        assert sorted(endpoints) == ENDPOINTS
    assert sections[("tt", "setup")]["bit0/D"] == (5.910291, "SDI")
    assert sections[("tt", "hold")]["bit2/D"] == (0.132302, "bit1/Q")


@pytest.mark.parametrize("slacks, endpoint", [
    (["0.300", "0.200", "0.250"], "bit1/D"),
    (["0.250", "0.200", "0.300"], "bit1/D"),
    (["-0.100", "0.200", "-0.050"], "bit0/D"),
    (["-0.050", "0.200", "-0.100"], "bit2/D"),
    (["1e-3", "2e-3", "-1e-3"], "bit2/D"),
])
def test_worst_takes_the_least_slack_in_either_order(slacks, endpoint):
    masters, sections = parse_report(report({("ss", "hold"): slacks}), CORNERS)
    least = worst(sections)
    expected = min(float(slack) for slack in slacks)
    print(f"least of {slacks} is {least[('ss', 'hold')]}")
    assert least[("ss", "hold")][:2] == (expected, endpoint)
    assert least[("tt", "hold")][:2] == (0.131554, "bit1/D")


def test_corners_are_kept_apart():
    text = report({("tt", "setup"): ["0.5", "0.7", "0.9"], ("ss", "setup"): ["0.9", "0.7", "0.4"]})
    least = worst(parse_report(text, CORNERS)[1])
    assert least[("tt", "setup")][:2] == (0.5, "bit0/D")
    assert least[("ss", "setup")][:2] == (0.4, "bit2/D")


@pytest.mark.parametrize("corner, check", [("ss", "hold"), ("tt", "setup"), ("ss", "setup")])
def test_missing_section_fails(corner, check):
    text = drop_section(report(), corner, check)
    with pytest.raises(ReportError, match=f"no {check} section at {corner}"):
        parse_report(text, CORNERS)


@pytest.mark.parametrize("pattern, message", [
    (r"chain_timing endpoint bit2/D slack 0\.132302", "the sections list different endpoints"),
    (r"chain_timing done", "no end line"),
    (r"unannotated", "does not say whether the extraction was annotated"),
    (r"chain_timing master", "counts no instances"),
])
def test_missing_part_fails(pattern, message):
    text = without(report(), pattern)
    with pytest.raises(ReportError, match=message):
        parse_report(text, CORNERS)


def test_absent_corner_fails():
    text = report(corners=["tt"])
    with pytest.raises(ReportError, match="no setup section at ss"):
        parse_report(text, CORNERS)


def test_corner_not_asked_for_fails():
    with pytest.raises(ReportError, match="corner ss was not asked for"):
        parse_report(report(), ["tt"])


def test_empty_section_fails():
    text = without(report(), r"chain_timing endpoint .*")
    with pytest.raises(ReportError, match="the setup section at tt lists no endpoint"):
        parse_report(text, CORNERS)


@pytest.mark.parametrize("old, new", [
    ("slack 0.131554 from", "slack abc from"),
    ("slack 0.131554 from", "slack 0.131.554 from"),
    ("slack 0.131554 from", "slack INF from"),
    ("slack 0.131554 from", "slack nan from"),
    ("slack 0.131554 from bit0/Q", "slack 0.131554"),
    ("slack 0.131554 from bit0/Q", "slack 0.131554 from bit0/Q (VIOLATED)"),
    ("chain_timing corner tt check hold", "chain_timing corner tt check hlod"),
    ("chain_timing corner tt check hold", "chain_timing corner tt hold"),
    ("chain_timing unannotated drivers 0", "chain_timing unannotated drivers none"),
    ("chain_timing master tapline_dly_1 8", "chain_timing master tapline_dly_1 eight"),
    ("chain_timing done", "chain_timing finished"),
    ("chain_timing endpoint bit1/D slack 0.131554", "chain_timingendpoint bit1/D slack 0.131554"),
    ("chain_timing endpoint bit1/D slack 0.131554", "chain_timing  endpoint bit1/D slack 0.131554"),
])
def test_garbled_line_fails(old, new):
    text = replace(report(), old, new)
    with pytest.raises(ReportError, match="unparsed report line"):
        parse_report(text, CORNERS)


@pytest.mark.parametrize("old, new, message", [
    ("chain_timing endpoint bit1/D slack 0.131554 from bit0/Q", "chain_timing endpoint bit1/D unconstrained",
     "bit1/D has no hold check at tt"),
    ("chain_timing unannotated drivers 0", "chain_timing unannotated drivers 1", "1 drivers have no extracted parasitics"),
    ("chain_timing unannotated drivers 0", "chain_timing error no tapline_sdff_1 in the block",
     "stopped: no tapline_sdff_1 in the block"),
    ("chain_timing done", "chain_timing done\nchain_timing endpoint bit0/D slack 1.0 from SDI", "after the end"),
    ("chain_timing corner tt check setup\n", "", "endpoint before the first section"),
    ("chain_timing endpoint bit2/D slack 0.132302", "chain_timing endpoint bit1/D slack 0.132302", "listed twice"),
    ("chain_timing corner ss check setup", "chain_timing corner tt check setup", "second setup section at tt"),
    ("chain_timing master tapline_dly_1 8", "chain_timing master tapline_dly_1 8\nchain_timing master tapline_dly_1 8",
     "counted twice"),
])
def test_inconsistent_report_fails(old, new, message):
    text = replace(report(), old, new)
    with pytest.raises(ReportError, match=message):
        parse_report(text, CORNERS)


@pytest.mark.parametrize("master", ["sg13g2_buf_2", "sg13g2_decap_4", "sg13g2_antennanp"])
def test_kit_cell_other_than_fill_fails(master):
    with pytest.raises(ReportError, match=f"kit cells other than fill: {master}"):
        parse_report(report(masters={**MASTERS, master: 1}), CORNERS)


@pytest.mark.parametrize("count", [2, 4])
def test_flip_flop_count_must_match_endpoints(count):
    with pytest.raises(ReportError, match=f"holds {count} tapline_sdff_1 but the report lists 3 endpoints"):
        parse_report(report(masters={**MASTERS, "tapline_sdff_1": count}), CORNERS)


def test_fill_cells_match_the_flow():
    found = re.findall(r"^export FILL_CELLS\s*=\s*(.*?)\s*$", CONFIG.read_text(), re.M)
    assert found and tuple(found[0].split()) == KIT_FILL


# Limits

@pytest.mark.parametrize("slack, failed", [("0.000", False), ("-0.001", True), ("0.001", False)])
def test_negative_setup_slack_fails(slack, failed):
    text = report({("ss", "setup"): ["5.0", slack, "6.0"]})
    failures, misses = summarise(parse_report(text, CORNERS)[1], CORNERS)
    assert bool(failures) == failed
    assert misses == []
    if failed:
        assert failures == [f"setup slack {float(slack):.3f} ns at ss into bit1/D from bit0/Q"]


@pytest.mark.parametrize("slack, missed", [("0.000", False), ("-0.001", True), ("0.001", False)])
def test_negative_hold_slack_is_a_miss(slack, missed):
    text = report({("tt", "hold"): ["10.0", "0.2", slack]})
    failures, misses = summarise(parse_report(text, CORNERS)[1], CORNERS)
    assert failures == []
    assert bool(misses) == missed


# Command line

def test_command_prints_every_worst_slack(tmp_path):
    tool = fake_openroad(tmp_path / "tool", report({("ss", "hold"): ["9.0", "0.300", "0.250"]}))
    result = chain_slack(tmp_path, "--log", "timing.log", tool_dir=tool)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "chain_slack: tt setup worst slack +5.910 ns at bit0/D from SDI" in result.stdout
    assert "chain_slack: tt hold  worst slack +0.132 ns at bit1/D from bit0/Q" in result.stdout
    assert "chain_slack: ss setup worst slack +5.910 ns at bit0/D from SDI" in result.stdout
    assert "chain_slack: ss hold  worst slack +0.250 ns at bit2/D from bit1/Q" in result.stdout
    assert "chain_slack: 120 instances:" in result.stdout
    assert "chain_slack: no hold miss" in result.stdout
    assert (tmp_path / "timing.log").read_text() == (tool / "report.log").read_text()


def test_command_lists_hold_miss_and_passes(tmp_path):
    tool = fake_openroad(tmp_path / "tool", report({("ss", "hold"): ["9.0", "-0.042", "0.1"]}))
    result = chain_slack(tmp_path, tool_dir=tool)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "chain_slack: hold miss: hold slack -0.042 ns at ss into bit1/D from bit0/Q" in result.stdout


def test_command_fails_on_negative_setup(tmp_path):
    tool = fake_openroad(tmp_path / "tool", report({("tt", "setup"): ["-0.2", "19.0", "19.0"]}))
    result = chain_slack(tmp_path, tool_dir=tool)
    assert result.returncode == 1
    assert "error: setup slack -0.200 ns at tt into bit0/D from SDI" in result.stderr


def test_command_fails_when_openroad_fails(tmp_path):
    tool = fake_openroad(tmp_path / "tool", report(), status=1)
    result = chain_slack(tmp_path, tool_dir=tool)
    assert result.returncode != 0
    assert "openroad exited with 1" in result.stderr


def test_command_fails_on_garbled_report(tmp_path):
    tool = fake_openroad(tmp_path / "tool", replace(report(), "slack 0.131554", "slack 0,131554"))
    result = chain_slack(tmp_path, tool_dir=tool)
    assert result.returncode != 0
    assert "unparsed report line" in result.stderr


def test_command_fails_without_openroad(tmp_path):
    result = chain_slack(tmp_path, tool_dir=tmp_path / "empty")
    assert result.returncode != 0
    assert "openroad is not on PATH" in result.stderr


@pytest.mark.parametrize("missing", ["block.odb", "block.spef", "block.sdc", "ss.lib"])
def test_command_fails_on_missing_file(missing, tmp_path):
    tool = fake_openroad(tmp_path / "tool", report())
    result = chain_slack(tmp_path, tool_dir=tool, missing=missing)
    assert result.returncode != 0
    assert f"{missing} does not exist" in result.stderr


@pytest.mark.parametrize("corners, message", [
    ([["tt"]], "--corner needs a name and at least one Liberty file"),
    ([["tt", "tt.lib"], ["tt", "ss.lib"]], "corner tt given twice"),
    ([["t-t", "tt.lib"]], "--corner needs a name"),
    ([], "the following arguments are required: --corner"),
])
def test_command_refuses_bad_corners(corners, message, tmp_path):
    tool = fake_openroad(tmp_path / "tool", report())
    result = chain_slack(tmp_path, tool_dir=tool, corners=corners)
    assert result.returncode == 2
    assert message in result.stderr


def test_command_fails_on_absent_corner(tmp_path):
    tool = fake_openroad(tmp_path / "tool", report(corners=["tt"]))
    result = chain_slack(tmp_path, tool_dir=tool)
    assert result.returncode != 0
    assert "no setup section at ss" in result.stderr


# Hand estimate of the routed chain's slack

LOG = ROOT / "build" / "block" / "chain_timing.log"
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = {"tt": ROOT / "lib" / "tapline_tt_1p20V_25C.lib", "ss": ROOT / "lib" / "tapline_ss_1p08V_125C.lib"}


def sdc_values():
    text = SDC.read_text()
    period = float(re.search(r"create_clock -name SCK -period ([0-9.]+)", text)[1])
    late = float(re.search(r"set_input_delay -clock SCK -clock_fall -max ([0-9.]+)", text)[1])
    transition = float(re.search(r"set_input_transition ([0-9.]+)", text)[1])
    return period, late, transition


def constraint_value(cell, kind, edge, transition):
    group = liberty.constraint(cell, "D", kind, "CK").child(f"{edge}_constraint")
    return liberty.Table.from_group(group, liberty.CONSTRAINT_AXES).lookup(transition, transition)


def setup_estimate(corner):
    """Period, less SDI's arrival half a period and the input delay after the rising edge, less the greater setup."""
    period, late, transition = sdc_values()
    cell = liberty.read(LIBERTY[corner]).child("cell", "tapline_sdff_1")
    setup = max(constraint_value(cell, "setup_rising", edge, transition) for edge in ("rise", "fall"))
    return period - (period / 2 + late) - setup


def hold_estimate(corner):
    """CK to Q of bit1 into two multiplexer selects and bit2's D, less bit2's hold, for the worse edge."""
    _, _, transition = sdc_values()
    library = liberty.read(LIBERTY[corner])
    cell = library.child("cell", "tapline_sdff_1")
    load = 2 * float(library.child("cell", "tapline_mux4_1").child("pin", "S1").attributes["capacitance"])
    load += float(cell.child("pin", "D").attributes["capacitance"])
    clock_to_q = liberty.timing(cell, "Q", "CK")
    return min(liberty.Table.from_group(clock_to_q.child(f"cell_{edge}")).lookup(transition, load)
               - constraint_value(cell, "hold_rising", edge, transition) for edge in ("rise", "fall"))


def routed_slacks():
    if not LOG.is_file():
        pytest.fail(f"{LOG} does not exist; run make block-timing first")
    return worst(parse_report(LOG.read_text(), CORNERS)[1])


def estimate_problems(reported, estimate, tolerance, relative):
    margin = tolerance * abs(estimate) if relative else tolerance
    if abs(reported - estimate) > margin:
        return f"reported {reported:.3f} ns, estimate {estimate:.3f} ns"
    return None


def test_estimate_comparison_limits():
    print("checking the comparison just inside and past its limits")
    assert estimate_problems(5.949, 5.9, 0.05, False) is None
    assert estimate_problems(5.951, 5.9, 0.05, False)
    assert estimate_problems(0.229, 0.2, 0.15, True) is None
    assert estimate_problems(0.231, 0.2, 0.15, True)
    assert estimate_problems(0.4, 0.2, 0.15, True)


# The setup estimate leaves out the few ps of the port to D wire; the hold estimate leaves out the wire of
# bit1's Q and the skew of the unbuffered SCK net, so it gets a share instead
@pytest.mark.parametrize("check, estimate, tolerance, relative", [
    ("setup", setup_estimate, 0.05, False),
    ("hold", hold_estimate, 0.15, True),
])
@pytest.mark.parametrize("corner", CORNERS)
def test_routed_slack_against_hand_estimate(corner, check, estimate, tolerance, relative):
    reported = routed_slacks()[(corner, check)][0]
    expected = estimate(corner)
    print(f"{corner} {check} slack: reported {reported:.3f} ns, estimate {expected:.3f} ns")
    assert estimate_problems(reported, expected, tolerance, relative) is None

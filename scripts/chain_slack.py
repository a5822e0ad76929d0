#!/usr/bin/env python3
# Shift chain slack on the routed block
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMING_SCRIPT = ROOT / "flow" / "chain_timing.tcl"
CHECKS = ("setup", "hold")
FLIP_FLOP = "tapline_sdff_1"
KIT_FILL = ("sg13g2_fill_1", "sg13g2_fill_2")
PREFIX = "chain_timing"
NUMBER = r"-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
SECTION = re.compile(r"corner (\w+) check (setup|hold)")
ENDPOINT = re.compile(rf"endpoint (\S+) slack ({NUMBER}) from (\S+)")
UNCONSTRAINED = re.compile(r"endpoint (\S+) unconstrained")
ANNOTATION = re.compile(r"unannotated drivers ([0-9]+)")
MASTER = re.compile(r"master (\w+) ([0-9]+)")
FAILURE = re.compile(r"error (.+)")


class ReportError(Exception):
    pass


def parse_report(text, corners):
    """Instance count of each master, and the slack of the worst path into each chain endpoint:
    {master: count}, {(corner, check): {endpoint: (slack, startpoint)}}."""
    masters = {}
    sections = {}
    current = None
    unannotated = None
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        if not line.startswith(PREFIX + " "):
            raise ReportError(f"line {number}: unparsed report line '{line}'")
        body = line[len(PREFIX) + 1:]
        if finished:
            raise ReportError(f"line {number}: report line after the end of the report: '{line}'")

        if match := FAILURE.fullmatch(body):
            raise ReportError(f"line {number}: the timing script stopped: {match[1]}")
        if match := ANNOTATION.fullmatch(body):
            unannotated = int(match[1])
            continue
        if match := MASTER.fullmatch(body):
            if match[1] in masters:
                raise ReportError(f"line {number}: master {match[1]} counted twice")
            masters[match[1]] = int(match[2])
            continue
        if match := SECTION.fullmatch(body):
            key = (match[1], match[2])
            if match[1] not in corners:
                raise ReportError(f"line {number}: corner {match[1]} was not asked for")
            if key in sections:
                raise ReportError(f"line {number}: second {key[1]} section at {key[0]}")
            sections[key] = {}
            current = key
            continue
        if match := ENDPOINT.fullmatch(body) or UNCONSTRAINED.fullmatch(body):
            if current is None:
                raise ReportError(f"line {number}: endpoint before the first section")
            corner, check = current
            if match.re is UNCONSTRAINED:
                raise ReportError(f"line {number}: {match[1]} has no {check} check at {corner}, "
                                  "so tapline_sdff_1 may be missing from that corner's Liberty")
            if match[1] in sections[current]:
                raise ReportError(f"line {number}: {match[1]} listed twice in one section")
            sections[current][match[1]] = (float(match[2]), match[3])
            continue
        if body == "done":
            finished = True
            continue
        raise ReportError(f"line {number}: unparsed report line '{line}'")

    # Check that the report is whole
    if not finished:
        raise ReportError("the report has no end line, so the timing script did not finish")
    if unannotated is None:
        raise ReportError("the report does not say whether the extraction was annotated")
    if unannotated:
        raise ReportError(f"{unannotated} drivers have no extracted parasitics")
    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in sections:
                raise ReportError(f"the report has no {check} section at {corner}")
            if not sections[(corner, check)]:
                raise ReportError(f"the {check} section at {corner} lists no endpoint")
    endpoints = {frozenset(section) for section in sections.values()}
    if len(endpoints) != 1:
        raise ReportError("the sections list different endpoints")

    # Check that the block holds only the library's cells and the kit's fill
    if not masters:
        raise ReportError("the report counts no instances")
    foreign = sorted(name for name in masters if not name.startswith("tapline_") and name not in KIT_FILL)
    if foreign:
        raise ReportError(f"the block holds kit cells other than fill: {', '.join(foreign)}")
    flip_flops = masters.get(FLIP_FLOP, 0)
    if flip_flops != len(next(iter(endpoints))):
        raise ReportError(f"the block holds {flip_flops} {FLIP_FLOP} but the report lists {len(next(iter(endpoints)))} endpoints")
    return masters, sections


def worst(sections):
    """Least slack of each section: {(corner, check): (slack, endpoint, startpoint)}."""
    result = {}
    for key, section in sections.items():
        endpoint = min(sorted(section), key=lambda name: section[name][0])
        result[key] = (section[endpoint][0], endpoint, section[endpoint][1])
    return result


def run_timing(odb, spef, sdc, corners, log):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ReportError("openroad is not on PATH")
    for path in [odb, spef, sdc, *(library for libraries in corners.values() for library in libraries)]:
        if not Path(path).is_file():
            raise ReportError(f"{path} does not exist")

    environment = dict(os.environ)
    environment.update(CHAIN_ODB=str(odb), CHAIN_SPEF=str(spef), CHAIN_SDC=str(sdc), CHAIN_CORNERS=" ".join(corners))
    for corner, libraries in corners.items():
        environment[f"CHAIN_LIBERTY_{corner}"] = " ".join(str(library) for library in libraries)

    # Run OpenSTA inside openroad, which reads the routed database
    command = [openroad, "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)]
    print(f"chain_slack: running {' '.join(command)}", flush=True)
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log is not None:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        Path(log).write_text(text)
        print(f"chain_slack: wrote {log}")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise ReportError(f"openroad exited with {result.returncode}:\n{tail}")
    return text


def summarise(sections, corners):
    """Print the worst slacks and return the failed setup checks and the hold misses."""
    failures = []
    misses = []
    least = worst(sections)
    for corner in corners:
        for check in CHECKS:
            slack, endpoint, startpoint = least[(corner, check)]
            print(f"chain_slack: {corner} {check:5} worst slack {slack:+.3f} ns at {endpoint} from {startpoint}")
            if slack < 0 and check == "setup":
                failures.append(f"setup slack {slack:.3f} ns at {corner} into {endpoint} from {startpoint}")
            if slack < 0 and check == "hold":
                misses.append(f"hold slack {slack:.3f} ns at {corner} into {endpoint} from {startpoint}")
    return failures, misses


def corner_argument(values):
    name, *libraries = values
    if not re.fullmatch(r"\w+", name) or not libraries:
        raise argparse.ArgumentTypeError(f"--corner needs a name and at least one Liberty file, got {' '.join(values)}")
    return name, libraries


def main():
    parser = argparse.ArgumentParser(description="Report the worst setup and hold slack of the shift chain in the routed block.")
    parser.add_argument("--odb", required=True, help="routed database")
    parser.add_argument("--spef", required=True, help="extraction of the routed database")
    parser.add_argument("--sdc", required=True, help="block constraints")
    parser.add_argument("--corner", nargs="+", action="append", required=True, metavar=("NAME", "LIB"),
                        help="corner name and its Liberty files, the project's and the kit's")
    parser.add_argument("--log", help="file for the openroad log")
    arguments = parser.parse_args()

    corners = {}
    for values in arguments.corner:
        try:
            name, libraries = corner_argument(values)
        except argparse.ArgumentTypeError as error:
            parser.error(str(error))
        if name in corners:
            parser.error(f"corner {name} given twice")
        corners[name] = libraries

    try:
        text = run_timing(arguments.odb, arguments.spef, arguments.sdc, corners, arguments.log)
        masters, sections = parse_report(text, list(corners))
    except ReportError as error:
        sys.exit(f"chain_slack: error: {error}")

    counts = ", ".join(f"{count} {name}" for name, count in sorted(masters.items()))
    print(f"chain_slack: {sum(masters.values())} instances: {counts}")
    failures, misses = summarise(sections, list(corners))
    for miss in misses:
        print(f"chain_slack: hold miss: {miss}")
    if not misses:
        print("chain_slack: no hold miss")
    if failures:
        for failure in failures:
            print(f"chain_slack: error: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"chain_slack: setup met at {', '.join(corners)}")


if __name__ == "__main__":
    main()

# Second estimates of the characterised figures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline import liberty  # noqa: E402
from tapline.characterise import read_corners, schematic_spice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SCHEMATIC = ROOT / "cells" / "tapline_dly_1" / "tapline_dly_1.cdl"
FLIP_FLOP = ROOT / "cells" / "tapline_sdff_1" / "tapline_sdff_1.cdl"
LIBRARIES = {"tt": ROOT / "lib" / "tapline_tt_1p20V_25C.lib", "ss": ROOT / "lib" / "tapline_ss_1p08V_125C.lib"}
EPSILON_0 = 8.854e-12


def schematic_netlist(folder, schematic=SCHEMATIC):
    """The CDL with its MOS lines as instances of the kit's model subcircuits, as ngspice needs."""
    path = folder / f"{schematic.stem}.cir"
    path.write_text(schematic_spice(schematic.read_text()))
    return path


def run_estimate(folder, deck):
    """Rise and fall figures that a deck echoes as 'estimate NAME VALUE'."""
    (folder / "deck.cir").write_text(deck)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    output = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True).stdout
    found = dict(re.findall(r"^estimate (\w+) (\S+)$", output, re.MULTILINE))
    assert set(found) == {"rise", "fall"}, f"schematic run printed no delays:\n{output[-2000:]}"
    return float(found["rise"]) * 1e9, float(found["fall"]) * 1e9


def schematic_delays(folder, corner, slew, load):
    """A to Y rise and fall delays (ns) of the schematic, from a deck written apart from the characteriser."""
    netlist = schematic_netlist(folder)
    ramp = slew / 0.6
    deck = f"""* tapline_dly_1 schematic delay
.lib cornerMOSlv.lib mos_{corner.process}
.include {netlist}
.temp {corner.temp:g}
Vvdd VDD 0 {corner.vdd:g}
Vvss VSS 0 0
Va A 0 pwl(0 0 0.2n 0 {0.2 + ramp:.6g}n {corner.vdd:g} 5n {corner.vdd:g} {5 + ramp:.6g}n 0)
X1 A T VDD VSS Y tapline_dly_1
Cy Y 0 {load * 1e3:g}f
.control
tran 1p 10n
meas tran rise trig v(A) val={corner.vdd / 2:g} rise=1 targ v(Y) val={corner.vdd / 2:g} rise=1
meas tran fall trig v(A) val={corner.vdd / 2:g} fall=1 targ v(Y) val={corner.vdd / 2:g} fall=1
echo "estimate rise $&rise"
echo "estimate fall $&fall"
.endc
.end
"""
    return run_estimate(folder, deck)


def schematic_clock_to_q(folder, corner, slew, load):
    """CK to Q rise and fall delays (ns) of the flip-flop's schematic: a clock period of 8 ns, D moved at the
    middle of each low phase, 0 stored by the first edge, Q up at the second and down at the third."""
    netlist = schematic_netlist(folder, FLIP_FLOP)
    ramp = slew / 0.6
    vdd = corner.vdd
    clock = " ".join(f"{start:g}n 0 {start + ramp:.6g}n {vdd:g} {start + 4:g}n {vdd:g} {start + 4 + ramp:.6g}n 0"
                     for start in (1, 9, 17))
    data = f"0 0 6n 0 6.05n {vdd:g} 14n {vdd:g} 14.05n 0"
    deck = f"""* tapline_sdff_1 schematic clock to Q
.lib cornerMOSlv.lib mos_{corner.process}
.include {netlist}
.temp {corner.temp:g}
Vvdd VDD 0 {vdd:g}
Vvss VSS 0 0
Vck CK 0 pwl(0 0 {clock})
Vd D 0 pwl({data})
X1 CK D Q VDD VSS tapline_sdff_1
Cq Q 0 {load * 1e3:g}f
.control
tran 1p 24n
meas tran rise trig v(CK) val={vdd / 2:g} rise=2 targ v(Q) val={vdd / 2:g} rise=1
meas tran fall trig v(CK) val={vdd / 2:g} rise=3 targ v(Q) val={vdd / 2:g} fall=1
echo "estimate rise $&rise"
echo "estimate fall $&fall"
.endc
.end
"""
    return run_estimate(folder, deck)


def gate_capacitance(pin):
    """Hand estimate in fF at tt: oxide capacitance times the area of every gate on the pin, from the kit's
    TOXO (its tt multiplier is 1)."""
    models = (KIT / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    oxide = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", models)
        assert match, f"no toxo for sg13g2_lv_{kind} in the kit's models"
        oxide[kind] = float(match.group(1))
    total = 0.0
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("M") or fields[2] != pin:
            continue
        kind = "nmos" if "nmos" in fields[5] else "pmos"
        sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
        width = float(sizes["w"].rstrip("n")) * 1e-9
        length = float(sizes["l"].rstrip("n")) * 1e-9
        total += 3.9 * EPSILON_0 / oxide[kind] * width * length * float(sizes.get("m", 1))
    return total * 1e15


def delay_problems(table, schematic, tolerance=0.20):
    """What is wrong with table (rise, fall) delays against schematic ones: each edge within the
    tolerance, and rise minus fall of the same sign where the schematic's edges differ by over 10%."""
    problems = []
    for edge, mine, theirs in zip(("rise", "fall"), table, schematic):
        if abs(mine - theirs) > tolerance * theirs:
            problems.append(f"{edge} {mine:.4g} ns against {theirs:.4g} ns on the schematic")
    if abs(schematic[0] - schematic[1]) > 0.10 * max(schematic) and \
            (table[0] - table[1]) * (schematic[0] - schematic[1]) <= 0:
        problems.append("rise and fall are the wrong way round")
    return problems


def capacitance_problems(measured, estimate, tolerance=0.30):
    if abs(measured - estimate) > tolerance * estimate:
        return [f"{measured:.4g} fF against {estimate:.4g} fF from gate area"]
    return []


# Comparisons, on made-up figures

def test_delay_comparison_limits():
    schematic = (0.239, 0.209)
    assert delay_problems((0.239, 0.209), schematic) == []
    assert delay_problems((0.239 * 1.19, 0.209), schematic) == []
    assert delay_problems((0.239 * 1.21, 0.209), schematic)
    assert delay_problems((0.239, 0.209 * 0.79), schematic)
    assert delay_problems((0.239 * 2, 0.209 * 2), schematic)
    assert delay_problems((0.239 / 2, 0.209 / 2), schematic)


def test_delay_comparison_catches_swapped_edges():
    assert delay_problems((0.209, 0.239), (0.239, 0.209)) == ["rise and fall are the wrong way round"]
    assert delay_problems((0.239, 0.209), (0.209, 0.239)) == ["rise and fall are the wrong way round"]


def test_capacitance_comparison_limits():
    assert capacitance_problems(5.42 * 1.29, 5.42) == []
    assert capacitance_problems(5.42 * 1.31, 5.42)
    assert capacitance_problems(5.42 * 0.69, 5.42)
    assert capacitance_problems(5.42 * 2, 5.42)
    assert capacitance_problems(5.42 / 2, 5.42)


# Second estimates of the committed Liberty

@pytest.mark.parametrize("corner_name", ["tt"])
def test_delay_against_schematic(corner_name, tmp_path):
    """At slew 20 ps and load 60 fF rise is 15% slower than fall, so a swap shows as well as a factor of 2."""
    slew, load = 0.02, 0.06
    corner = read_corners(ROOT / "signoff" / "tapline.limits.toml")[corner_name]
    cell = liberty.read(LIBRARIES[corner_name]).child("cell", "tapline_dly_1")
    timing = liberty.timing(cell, "Y", "A")
    table = (liberty.Table.from_group(timing.child("cell_rise")).lookup(slew, load),
             liberty.Table.from_group(timing.child("cell_fall")).lookup(slew, load))
    schematic = schematic_delays(tmp_path, corner, slew, load)
    print(f"A to Y at {corner_name}: Liberty {table[0] * 1e3:.1f}/{table[1] * 1e3:.1f} ps, "
          f"schematic {schematic[0] * 1e3:.1f}/{schematic[1] * 1e3:.1f} ps (rise/fall)")
    assert delay_problems(table, schematic) == []


def test_capacitance_against_gate_area():
    """Overlap, Miller and wiring add to the estimate and a channel that is off for part of the swing takes
    from it, so only a 30% match is asked."""
    estimate = gate_capacitance("A")
    pin = liberty.read(LIBRARIES["tt"]).child("cell", "tapline_dly_1").child("pin", "A")
    measured = pin.number("capacitance") * 1e3
    print(f"A: Liberty {measured:.3f} fF, gate area estimate {estimate:.3f} fF")
    assert capacitance_problems(measured, estimate) == []


@pytest.mark.parametrize("corner_name", ["tt"])
def test_clock_to_q_against_schematic(corner_name, tmp_path):
    """At slew 60 ps and the macro's 150 fF, Q rises about 20% slower than it falls, so a swap shows as well as
    a factor of 2. The extraction adds wire resistance and capacitance, which a 20% match allows."""
    slew, load = 0.06, 0.15
    corner = read_corners(ROOT / "signoff" / "tapline.limits.toml")[corner_name]
    cell = liberty.read(LIBRARIES[corner_name]).child("cell", "tapline_sdff_1")
    timing = liberty.related_groups(cell, "Q", "timing", "CK")
    assert len(timing) == 1 and timing[0].attributes.get("timing_type") == "rising_edge"
    table = (liberty.Table.from_group(timing[0].child("cell_rise")).lookup(slew, load),
             liberty.Table.from_group(timing[0].child("cell_fall")).lookup(slew, load))
    schematic = schematic_clock_to_q(tmp_path, corner, slew, load)
    print(f"CK to Q at {corner_name}: Liberty {table[0] * 1e3:.1f}/{table[1] * 1e3:.1f} ps, "
          f"schematic {schematic[0] * 1e3:.1f}/{schematic[1] * 1e3:.1f} ps (rise/fall)")
    assert delay_problems(table, schematic) == []


# Side inputs that the characteriser holds low

def test_unselected_data_inputs_barely_move_a_multiplexer_delay(tmp_path):
    # The characteriser runs D0 to Y of tapline_mux4_1 with D1 to D3 low only; run them high too
    from tapline import characterise

    netlist = ROOT / "build" / "extracted" / "tapline_mux4_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract first"
    cell = characterise.read_cell(ROOT / "cells" / "tapline_mux4_1" / "tapline_mux4_1.toml", netlist)
    corner = read_corners(ROOT / "signoff" / "tapline.limits.toml")["tt"]
    jobs = []
    for level in (0, 1):
        state = {"D1": level, "D2": level, "D3": level, "S0": 0, "S1": 0}
        deck = characterise.timing_deck(cell, corner, netlist.resolve(), "Y", "D0", state, 1)
        jobs.append((level, tmp_path / f"side_{level}", deck))
    print("running D0 to Y of tapline_mux4_1 at tt with D1 to D3 low and high")
    outputs = characterise.run_jobs(jobs, workers=2)
    delays = []
    for (level, folder, _), output in zip(jobs, outputs):
        values = characterise.parse_results(output, characterise.TIMING_RESULTS, len(characterise.SLEWS_NS),
                                            len(characterise.LOADS_PF), str(folder))
        delays.append([values[(i, j, name)] for i in range(len(characterise.SLEWS_NS))
                       for j in range(len(characterise.LOADS_PF)) for name in ("delay_first", "delay_second")])
    worst = max(abs(high - low) / low for low, high in zip(*delays))
    print(f"largest change over 25 points and both edges: {worst:.2%}")
    assert worst < 0.01

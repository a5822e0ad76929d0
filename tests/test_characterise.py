# Characteriser, Liberty reader and function tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline import characterise, liberty  # noqa: E402
from tapline.characterise import (LOADS_PF, SLEWS_NS, TIMING_RESULTS, CharacteriseError, Corner,  # noqa: E402
                                  check_settled, input_capacitance, parse_results, read_cell, read_corners,
                                  timing_tables, worst)
from tapline.logic import Function, FunctionError, arcs, distinct_states, when  # noqa: E402

CASES = ROOT / "tests" / "cases"
TT = Corner("tt", "tt", 1.2, 25, "typ", "typ")


def result_lines(values):
    lines = [f"result {row} {column} {name} {value}" for (row, column, name), value in values.items()]
    return "\n".join(lines + ["end of results"])


def good_values(rows=2, columns=2):
    values = {}
    for row in range(rows):
        for column in range(columns):
            for name in ("delay", "charge"):
                values[(row, column, name)] = float(f"{1e-11 * (row + 1) + 1e-12 * column:.3g}")
    return values


# ngspice output

def test_parse_reads_every_point():
    values = good_values()
    parsed = parse_results("noise\n" + result_lines(values), ("delay", "charge"), 2, 2)
    assert parsed == pytest.approx(values)


def test_parse_fails_on_failed_measurement():
    text = result_lines(good_values()).replace("result 1 1 delay 2.1e-11", "result 1 1 delay ")
    with pytest.raises(CharacteriseError, match="measurement delay failed at point 1 1"):
        parse_results(text, ("delay", "charge"), 2, 2)


def test_parse_fails_on_truncated_output():
    lines = result_lines(good_values()).splitlines()
    with pytest.raises(CharacteriseError, match="results missing"):
        parse_results("\n".join(lines[:-3]), ("delay", "charge"), 2, 2)
    with pytest.raises(CharacteriseError, match="no 'end of results' line"):
        parse_results("\n".join(lines[:-1]), ("delay", "charge"), 2, 2)


def test_parse_fails_on_empty_output():
    with pytest.raises(CharacteriseError, match="8 results missing"):
        parse_results("", ("delay", "charge"), 2, 2)


def test_parse_fails_on_garbled_number():
    text = result_lines(good_values()).replace("result 0 1 charge 1.1e-11", "result 0 1 charge 1.1e-1#")
    with pytest.raises(CharacteriseError, match="not a number"):
        parse_results(text, ("delay", "charge"), 2, 2)


def test_parse_fails_on_garbled_line():
    text = "result zero one delay 1e-11\n" + result_lines(good_values())
    with pytest.raises(CharacteriseError, match="cannot read line"):
        parse_results(text, ("delay", "charge"), 2, 2)


def test_parse_fails_on_unexpected_point_and_name():
    text = result_lines(good_values()).replace("\nend of results", "")
    with pytest.raises(CharacteriseError, match="unexpected result"):
        parse_results(text + "\nresult 2 0 delay 1e-11", ("delay", "charge"), 2, 2)
    with pytest.raises(CharacteriseError, match="unexpected result"):
        parse_results(text + "\nresult 0 0 slew 1e-11", ("delay", "charge"), 2, 2)


def test_parse_fails_on_repeated_point():
    text = result_lines(good_values()).replace("\nend of results", "")
    with pytest.raises(CharacteriseError, match="printed twice"):
        parse_results(text + "\nresult 0 0 delay 1e-11", ("delay", "charge"), 2, 2)
    with pytest.raises(CharacteriseError, match="after the end of results"):
        parse_results(result_lines(good_values()) + "\nresult 0 0 delay 1e-11", ("delay", "charge"), 2, 2)


def test_parse_reads_a_recorded_run():
    # A run of tapline_dly_1 A to Y at tt, cut to its result lines
    text = (CASES / "dly_a_to_y_tt.out").read_text()
    values = parse_results(text, TIMING_RESULTS, len(SLEWS_NS), len(LOADS_PF), "recorded run")
    tables = timing_tables(values, TT, True, {"first": -1.2e-10, "second": -1.5e-10})
    check_settled(tables, TT, True, "recorded run")
    assert tables["first"]["delay"][0][1] == pytest.approx(0.0578708, rel=1e-4)
    assert tables["second"]["delay"][4][4] == pytest.approx(0.38282, rel=1e-4)


def test_parse_fails_on_recorded_run_cut_short():
    text = (CASES / "dly_a_to_y_tt.out").read_text()
    with pytest.raises(CharacteriseError, match="results missing"):
        lines = text.splitlines()
        parse_results("\n".join(lines[:len(lines) * 2 // 3]), TIMING_RESULTS, len(SLEWS_NS), len(LOADS_PF), "cut run")

    # Cut inside a line
    with pytest.raises(CharacteriseError, match="unexpected result 'result 3 1 charge_'"):
        parse_results(text[:len(text) * 2 // 3], TIMING_RESULTS, len(SLEWS_NS), len(LOADS_PF), "cut run")

    # Cut inside the last number, which still reads as a number
    with pytest.raises(CharacteriseError, match="no 'end of results' line"):
        cut = text.rstrip()[:-len("\nend of results") - len("E-08")]
        parse_results(cut, TIMING_RESULTS, len(SLEWS_NS), len(LOADS_PF), "cut run")


# Tables from measurements

def timing_values(delay=5e-11, low=1.0e-9, high=1.02e-9, settle_first=1.2, settle_second=0.0, first_rises=True):
    if not first_rises:
        low, high = high, low
    values = {}
    for row in range(len(SLEWS_NS)):
        for column in range(len(LOADS_PF)):
            point = {
                "delay_first": delay, "delay_second": delay,
                "low_first": low, "high_first": high, "low_second": 3 * high, "high_second": 3 * low,
                "charge_first": -1e-14, "charge_second": -1e-14,
                "input_first": -5e-15, "input_second": 5e-15,
                "settle_first": settle_first, "settle_second": settle_second,
            }
            for name, value in point.items():
                values[(row, column, name)] = value
    return values


def test_tables_take_energy_beyond_the_load():
    values = timing_values()
    tables = timing_tables(values, TT, True, {"first": 0.0, "second": 0.0})
    for row, slew in enumerate(SLEWS_NS):
        for column, load in enumerate(LOADS_PF):
            # Rise: 12 fJ from VDD less the load's C V^2; fall: all 12 fJ
            assert tables["first"]["energy"][row][column] == pytest.approx(0.012 - load * 1.44)
            assert tables["second"]["energy"][row][column] == pytest.approx(0.012)
    assert tables["first"]["transition"][0][0] == pytest.approx(0.02)


def test_tables_fail_on_wrong_output_sense():
    # The output's 80% point comes before its 20% point, so it fell where the function says it rises
    values = timing_values(low=1.02e-9, high=1.0e-9)
    with pytest.raises(CharacteriseError, match="output edge sense"):
        timing_tables(values, TT, True, {"first": 0.0, "second": 0.0})


def test_tables_fail_on_negative_delay():
    values = timing_values(delay=-1e-12)
    with pytest.raises(CharacteriseError, match="not positive"):
        timing_tables(values, TT, True, {"first": 0.0, "second": 0.0})


@pytest.mark.parametrize("settled, fails", [(1.2 - 0.023, False), (1.2 - 0.025, True), (1.2 + 0.025, True)])
def test_settling_limit(settled, fails):
    tables = timing_tables(timing_values(settle_first=settled), TT, True, {"first": 0.0, "second": 0.0})
    if fails:
        with pytest.raises(CharacteriseError, match="not within 2%"):
            check_settled(tables, TT, True, "run")
    else:
        check_settled(tables, TT, True, "run")


def test_settling_of_a_falling_first_edge():
    tables = timing_tables(timing_values(settle_first=0.0, settle_second=1.2, first_rises=False), TT, False,
                           {"first": 0.0, "second": 0.0})
    check_settled(tables, TT, False, "run")
    with pytest.raises(CharacteriseError, match="first edge"):
        check_settled(tables, TT, True, "run")


def test_capacitance_needs_the_input_source_sense():
    values = timing_values()
    rise, fall = input_capacitance(values, TT, (0, 0))
    assert rise == pytest.approx(5e-15 / 1.2 * 1e12)
    assert fall == pytest.approx(5e-15 / 1.2 * 1e12)
    values[(0, 0, "input_first")] = 5e-15
    with pytest.raises(CharacteriseError, match="rise capacitance is not positive"):
        input_capacitance(values, TT, (0, 0))


# Slowest side state

def grid(value):
    return [[value] * 2 for _ in range(2)]


def test_worst_picks_the_slower_state_in_both_orders():
    slow = ("B0", grid(0.2), grid(0.05), grid(0.01))
    fast = ("B1", grid(0.1), grid(0.09), grid(0.02))
    for candidates in ([slow, fast], [fast, slow]):
        delay, transition, energy, labels = worst(candidates)
        assert delay == grid(0.2)
        assert transition == grid(0.05)
        assert energy == grid(0.01)
        assert labels == [["B0"] * 2] * 2


def test_worst_is_taken_point_by_point():
    first = ("B0", [[0.2, 0.1], [0.1, 0.1]], grid(0.01), grid(0.0))
    second = ("B1", [[0.1, 0.3], [0.1, 0.2]], grid(0.02), grid(0.0))
    for candidates in ([first, second], [second, first]):
        delay, transition, _, labels = worst(candidates)
        assert delay == [[0.2, 0.3], [0.1, 0.2]]
        assert transition[0] == [0.01, 0.02]
        assert labels[0] == ["B0", "B1"]
        assert labels[1][1] == "B1"


def test_worst_needs_a_candidate():
    with pytest.raises(CharacteriseError):
        worst([])


# Table lookup

def kit_like_table():
    return liberty.Table([0.02, 0.06, 0.15], [0.001, 0.004], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])


def test_lookup_interpolates():
    table = kit_like_table()
    assert table.lookup(0.06, 0.004) == 4.0
    assert table.lookup(0.04, 0.0025) == pytest.approx(2.5)
    assert table.lookup(0.15, 0.001) == 5.0


@pytest.mark.parametrize("slew, load, what", [
    (0.0199, 0.002, "slew"), (0.1501, 0.002, "slew"), (0.06, 0.00099, "load"), (0.06, 0.00401, "load")])
def test_lookup_refuses_a_point_just_past_the_range(slew, load, what):
    with pytest.raises(liberty.LibertyError, match=f"{what} .* past the table range"):
        kit_like_table().lookup(slew, load)


def test_table_shape_must_fit():
    with pytest.raises(liberty.LibertyError, match="does not fit"):
        liberty.Table([0.1, 0.2], [0.001, 0.002], [[1.0, 2.0]])
    with pytest.raises(liberty.LibertyError, match="rise strictly"):
        liberty.Table([0.2, 0.1], [0.001, 0.002], [[1.0, 2.0], [3.0, 4.0]])


# Liberty reader

LIBERTY = """library (small) {
  time_unit : "1ns";
  cell (inverter) {
    area : 1.5;
    pin (Y) {
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ("1, 2", \\
                  "3, 4");
        }
      }
    }
  }
}
"""


def test_reader_finds_tables():
    library = liberty.parse(LIBERTY)
    cell = library.child("cell", "inverter")
    assert cell.number("area") == 1.5
    table = liberty.Table.from_group(liberty.timing(cell, "Y", "A").child("cell_rise"))
    assert table.lookup(0.2, 0.002) == 4.0


STATE_ARCS = """library (states) {
  cell (mux) {
    pin (Y) {
      timing () {
        related_pin : "S";
        when : "A&!B";
        timing_sense : positive_unate;
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
      }
      timing () {
        related_pin : "S";
        when : "!A&B";
        timing_sense : negative_unate;
      }
    }
  }
}
"""


def test_reader_takes_the_default_of_state_arcs():
    cell = liberty.parse(STATE_ARCS).child("cell", "mux")
    assert liberty.timing(cell, "Y", "S").attributes["timing_sense"] == "non_unate"


def test_reader_refuses_state_arcs_without_one_default():
    cell = liberty.parse(STATE_ARCS.replace('timing_sense : non_unate;', 'when : "A&B";')).child("cell", "mux")
    with pytest.raises(liberty.LibertyError, match="0 timing groups"):
        liberty.timing(cell, "Y", "S")
    doubled = STATE_ARCS.replace('when : "!A&B";\n', "")
    with pytest.raises(liberty.LibertyError, match="2 timing groups"):
        liberty.timing(liberty.parse(doubled).child("cell", "mux"), "Y", "S")


def test_reader_fails_on_truncated_text():
    with pytest.raises(liberty.LibertyError, match="truncated"):
        liberty.parse(LIBERTY[:len(LIBERTY) // 2])


def test_reader_fails_on_garbled_text():
    with pytest.raises(liberty.LibertyError):
        liberty.parse(LIBERTY.replace("area : 1.5;", "area : 1.5 }"))
    with pytest.raises(liberty.LibertyError, match="empty"):
        liberty.parse("")
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.parse(LIBERTY.replace("area : 1.5;", "area : wide;")).child("cell", "inverter").number("area")


def test_reader_takes_windows_line_ends():
    library = liberty.parse(LIBERTY.replace("\n", "\r\n"))
    table = liberty.Table.from_group(liberty.timing(library.child("cell", "inverter"), "Y", "A").child("cell_rise"))
    assert table.lookup(0.1, 0.001) == 1.0


def test_reader_fails_on_missing_semicolon():
    with pytest.raises(liberty.LibertyError, match="expected ';'"):
        liberty.parse(LIBERTY.replace("area : 1.5;", "area : 1.5\n    cell_leakage_power : 3;"))


def test_table_needs_two_points_an_axis():
    with pytest.raises(liberty.LibertyError, match="at least two"):
        liberty.Table([0.1], [0.001, 0.002], [[1.0, 2.0]])


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        liberty.read(tmp_path / "none.lib")


# Functions and arcs

def test_function_senses():
    assert arcs(Function("A"), ["A"]) == {"A": ("positive_unate", [({}, 1)])}
    assert arcs(Function("!A"), ["A"])["A"][0] == "negative_unate"
    assert arcs(Function("A ^ B"), ["A", "B"])["A"][0] == "non_unate"
    nand = arcs(Function("!(A & B)"), ["A", "B"])
    assert nand["A"] == ("negative_unate", [({"B": 1}, 0)])


def test_function_side_states_of_a_multiplexer():
    found = arcs(Function("(D0 & !S) | (D1 & S)"), ["D0", "D1", "S"])
    assert found["D0"] == ("positive_unate", [({"D1": 0, "S": 0}, 1), ({"D1": 1, "S": 0}, 1)])
    sense, states = found["S"]
    assert sense == "non_unate"
    assert [state for state, _ in states] == [{"D0": 0, "D1": 1}, {"D0": 1, "D1": 0}]


def test_distinct_states_hold_ignored_inputs_low():
    mux = Function("(D0&!S1&!S0)|(D1&!S1&S0)|(D2&S1&!S0)|(D3&S1&S0)")
    found = arcs(mux, ["D0", "D1", "D2", "D3", "S0", "S1"])
    assert distinct_states(mux, "D0", found["D0"][1]) == [({"D1": 0, "D2": 0, "D3": 0, "S0": 0, "S1": 0}, 1)]
    selects = distinct_states(mux, "S0", found["S0"][1])
    assert len(selects) == 4
    assert ({"D0": 1, "D1": 0, "D2": 0, "D3": 0, "S1": 0}, 0) in selects


def test_distinct_states_keep_inputs_that_matter_together():
    # B and C each look ignored in B=C=1, but lowering both would block A
    function = Function("A & (B | C)")
    found = distinct_states(function, "A", arcs(function, ["A", "B", "C"])["A"][1])
    assert found == [({"B": 0, "C": 1}, 1), ({"B": 1, "C": 0}, 1)]


def test_function_binds_xor_before_and():
    function = Function("A&B^C")
    assert function({"A": 1, "B": 0, "C": 1}) == 1
    assert function.verilog() == "A & (B ^ C)"


def test_function_forms_and_verilog():
    function = Function("A' B + C*!D")
    assert function({"A": 0, "B": 1, "C": 0, "D": 0}) == 1
    assert function({"A": 1, "B": 1, "C": 1, "D": 1}) == 0
    assert Function("!(A & B)").verilog() == "~(A & B)"
    assert when({"B": 1, "A": 0}) == "!A&B"


@pytest.mark.parametrize("text, table", [
    ("A'B", (0, 1, 0, 0)),
    ("A' & B", (0, 1, 0, 0)),
    ("(A'+B)", (1, 1, 0, 1)),
    ("A'B' + A B", (1, 0, 0, 1)),
])
def test_postfix_complement_before_another_term(text, table):
    print(f"parsing {text!r}")
    function = Function(text)
    assert function.inputs == ["A", "B"]
    assert tuple(function({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)) == table, text


def test_postfix_complement_needs_a_term_before_it():
    with pytest.raises(FunctionError, match="unexpected '''"):
        Function("'A")


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A | | B"])
def test_function_refuses_bad_text(text):
    with pytest.raises(FunctionError):
        Function(text)


# Cell descriptions and corners

NETLIST = ".subckt tapline_dly_1 A T VDD VSS Y\n.ends\n"


def describe(tmp_path, text, netlist=NETLIST):
    (tmp_path / "tapline_dly_1.toml").write_text(text)
    (tmp_path / "tapline_dly_1.spice").write_text(netlist)
    return read_cell(tmp_path / "tapline_dly_1.toml", tmp_path / "tapline_dly_1.spice")


GOOD = 'inputs = ["A"]\n[outputs]\nY = "A"\nT = "A"\n'


def test_description_is_read(tmp_path):
    cell = describe(tmp_path, GOOD)
    assert cell.ports == ["A", "T", "VDD", "VSS", "Y"]
    assert list(cell.outputs) == ["Y", "T"]


@pytest.mark.parametrize("text, message", [
    ('inputs = ["A"]\n[outputs]\nY = "A"\n', "neither an input"),
    ('inputs = ["A", "B"]\n[outputs]\nY = "A"\nT = "A"\n', "not a port"),
    ('inputs = ["A"]\n[outputs]\nY = "A & C"\nT = "A"\n', "not an input"),
    ('inputs = ["A"]\nspeed = 2\n[outputs]\nY = "A"\nT = "A"\n', "unknown keys: speed"),
    ('inputs = ["A"\n', "not valid TOML"),
    ('inputs = ["A"]\n', "has no outputs"),
])
def test_description_refuses_bad_input(tmp_path, text, message):
    with pytest.raises(CharacteriseError, match=message):
        describe(tmp_path, text)


# Bias ports

RECEIVER = ".subckt tapline_rx_1 A Y VDD VSS VSSD\n.ends\n"
BIASED = 'inputs = ["A"]\nbias = {VSSD = 0.0}\n[outputs]\nY = "A"\n'


def describe_receiver(tmp_path, text, netlist=RECEIVER):
    (tmp_path / "tapline_rx_1.toml").write_text(text)
    (tmp_path / "tapline_rx_1.spice").write_text(netlist)
    return read_cell(tmp_path / "tapline_rx_1.toml", tmp_path / "tapline_rx_1.spice")


def test_bias_is_read(tmp_path):
    cell = describe_receiver(tmp_path, BIASED)
    assert cell.bias == {"VSSD": 0.0}
    assert describe_receiver(tmp_path, BIASED.replace("0.0", "-1")).bias == {"VSSD": -1.0}


@pytest.mark.parametrize("bias, message", [
    ("{VSSD = 0.0, VSSX = 0.0}", "bias VSSX in .* is not a port of the netlist"),
    ("{VSSD = 0.0, A = 0.0}", "bias A in .* names an input"),
    ("{VSSD = 0.0, Y = 0.0}", "bias Y in .* names an output"),
    ("{VSSD = 0.0, VSS = 0.0}", "bias VSS in .* names a supply"),
    ('{VSSD = "0"}', "bias VSSD in .* is '0', not a number of volts"),
    ("{VSSD = true}", "bias VSSD in .* is True, not a number of volts"),
    ("{VSSD = [0.0]}", "not a number of volts"),
    ("0.0", "must be a table of ports and volts"),
])
def test_bias_refuses_bad_input(tmp_path, bias, message):
    with pytest.raises(CharacteriseError, match=message):
        describe_receiver(tmp_path, BIASED.replace("{VSSD = 0.0}", bias))


def test_port_without_bias_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="port VSSD of tapline_rx_1 is neither an input, an output, a supply "
                                                "nor a bias"):
        describe_receiver(tmp_path, BIASED.replace("bias = {VSSD = 0.0}\n", ""))


@pytest.mark.parametrize("text, message", [
    (BIASED + "", None),
    (BIASED.replace("bias", "receiver = 1\nbias"), "receiver in .* must be true or false, not 1"),
    (BIASED.replace('inputs = ["A"]', 'inputs = ["A", "B"]').replace("bias", "receiver = true\nbias"),
     "a receiver is a gate with one input and one output"),
])
def test_receiver_key(tmp_path, text, message):
    netlist = RECEIVER.replace(" VSSD", " VSSD B") if '"B"' in text else RECEIVER
    if message:
        with pytest.raises(CharacteriseError, match=message):
            describe_receiver(tmp_path, text, netlist)
    else:
        assert not describe_receiver(tmp_path, text, netlist).receiver


def test_every_deck_holds_the_bias(tmp_path):
    cell = describe_receiver(tmp_path, BIASED)
    netlist = tmp_path / "tapline_rx_1.spice"
    decks = {"timing": characterise.timing_deck(cell, TT, netlist, "Y", "A", {}, True),
             "leakage": characterise.leakage_deck(cell, TT, netlist, characterise.leakage_states(cell))}
    for name, deck in decks.items():
        print(f"checking the {name} deck")
        assert deck.index("Vbias_VSSD VSSD 0 0") < deck.index("Xcell A Y VDD VSS VSSD tapline_rx_1")
    assert 'echo "result 1 0 bias_VSSD $&bias_VSSD"' in decks["leakage"]


def test_leakage_counts_the_power_of_a_bias(tmp_path):
    # Sources deliver 1 nA from VDD, 2 nA into A where it is high and 4 nA from VSSD held at 0.5 V
    cell = describe_receiver(tmp_path, BIASED.replace("0.0", "0.5"))
    lines = [f"result {index} 0 {name} {value}" for index in range(2)
             for name, value in (("supply", -1e-9), ("input_A", -2e-9), ("bias_VSSD", -4e-9))]
    result = characterise.collect(cell, TT, [(("leakage",), tmp_path / "leakage", "")],
                                  ["\n".join(lines + ["end of results"])])
    assert [power for _, power in result.leakage] == pytest.approx([3200.0, 5600.0])
    with pytest.raises(CharacteriseError, match="1 results missing, first bias_VSSD at point 1 0"):
        characterise.collect(cell, TT, [(("leakage",), tmp_path / "leakage", "")],
                             ["\n".join(lines[:-1] + ["end of results"])])


def test_library_maps_each_bias_to_a_ground_pin(tmp_path):
    from tapline.library import write_library
    netlist = ".subckt tapline_tap_1 VDD VSS VSSD\n.ends\n"
    (tmp_path / "tapline_tap_1.toml").write_text("physical = true\nbias = {VSSD = 0.0}\n")
    (tmp_path / "tapline_tap_1.spice").write_text(netlist)
    cell = read_cell(tmp_path / "tapline_tap_1.toml", tmp_path / "tapline_tap_1.spice")
    path = write_library(tmp_path / "lib" / "tapline.lib", TT, [characterise.Result(cell, TT, [], {}, [])],
                         {"tapline_tap_1": 1.0}, "test")
    text = path.read_text()
    assert "  voltage_map (VSSD, 0);" in text
    assert "    pg_pin (VSSD) {\n      pg_type : primary_ground;\n      voltage_name : VSSD;\n    }" in text
    other = characterise.Cell("tapline_tap_2", ["VDD", "VSS", "VSSD"], [], {}, "", True, bias={"VSSD": 0.2})
    with pytest.raises(CharacteriseError, match="bias VSSD of tapline_tap_2 is 0.2 V, but another cell holds it at "
                                                "0 V"):
        write_library(tmp_path / "lib" / "tapline.lib", TT, [characterise.Result(cell, TT, [], {}, []),
                                                            characterise.Result(other, TT, [], {}, [])],
                      {"tapline_tap_1": 1.0, "tapline_tap_2": 1.0}, "test")


def test_max_transition_is_the_largest_table_slew(tmp_path):
    from tapline.library import MAX_TRANSITION_NS, write_library
    print("writing the Liberty of a made-up buffer")
    cell = characterise.Cell("tapline_buf_1", ["A", "VDD", "VSS", "Y"], ["A"], {"Y": Function("A")}, "Buffer")
    grid = [[0.05 + 0.1 * row + load for load in LOADS_PF] for row in range(len(SLEWS_NS))]
    arc = characterise.Arc("Y", "A", "positive_unate", {edge: {"delay": grid, "transition": grid, "energy": grid}
                                                        for edge in ("rise", "fall")})
    result = characterise.Result(cell, TT, [arc], {"A": (0.002, 0.0021)}, [({"A": 0}, 100.0), ({"A": 1}, 120.0)])
    library = liberty.read(write_library(tmp_path / "tapline.lib", TT, [result], {"tapline_buf_1": 5.0}, "test"))
    buffer = library.child("cell", "tapline_buf_1")

    # Compare against the slew axis that the tables were written on
    slews = liberty.Table.from_group(liberty.timing(buffer, "Y", "A").child("cell_rise")).slews
    assert slews == list(SLEWS_NS)
    assert MAX_TRANSITION_NS == max(slews)
    assert library.number("default_max_transition") == max(slews)
    assert buffer.child("pin", "A").number("max_transition") == max(slews)


def test_description_needs_the_subcircuit(tmp_path):
    with pytest.raises(CharacteriseError, match="has no .subckt tapline_dly_1"):
        describe(tmp_path, GOOD, ".subckt other A Y VDD VSS\n.ends\n")


def test_missing_description(tmp_path):
    with pytest.raises(CharacteriseError, match="does not exist"):
        read_cell(tmp_path / "none.toml", tmp_path / "none.spice")


def test_corners_of_the_locked_limits():
    corners = read_corners(ROOT / "signoff" / "tapline.limits.toml")
    assert (corners["tt"].vdd, corners["tt"].temp, corners["tt"].process) == (1.2, 25, "tt")
    assert (corners["ss"].vdd, corners["ss"].temp, corners["ss"].res) == (1.08, 125, "wcs")


def test_corners_of_another_kit(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\n')
    with pytest.raises(CharacteriseError, match="names kit 'nokit'"):
        read_corners(path)


def test_corner_missing_a_value(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(CharacteriseError, match="has no temp"):
        read_corners(path)


# Runs

def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise.shutil, "which", lambda name: None)
    with pytest.raises(CharacteriseError, match="ngspice is not on PATH"):
        characterise.run_deck(tmp_path / "run", "* empty\n.end\n")


def test_run_of_a_broken_deck(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nR1 a 0 {missing}\n.control\nop\necho \"result 0 0 x $&x\"\n.endc\n.end\n"
    try:
        output = characterise.run_deck(tmp_path / "run", deck)
    except CharacteriseError:
        return
    with pytest.raises(CharacteriseError):
        parse_results(output, ("x",), 1, 1)


# LEF size

def test_lef_area_and_bad_abstracts(tmp_path):
    from tapline.library import lef_area
    path = tmp_path / "cell.lef"
    path.write_text("MACRO tapline_dly_1\n  SIZE 4.320 BY 3.780 ;\nEND tapline_dly_1\n")
    assert lef_area(path, "tapline_dly_1") == pytest.approx(16.3296)
    with pytest.raises(CharacteriseError, match="has no MACRO tapline_tap_1"):
        lef_area(path, "tapline_tap_1")
    path.write_text("MACRO tapline_dly_1\n  SIZE 4.320 ;\nEND tapline_dly_1\n")
    with pytest.raises(CharacteriseError, match="gives no SIZE"):
        lef_area(path, "tapline_dly_1")
    with pytest.raises(CharacteriseError, match="does not exist"):
        lef_area(tmp_path / "none.lef", "tapline_dly_1")

import pytest

from elvt import kit, netlist, states


@pytest.fixture(scope="module")
def hd():
    return kit.resolve("sky130hd")


@pytest.fixture(scope="module")
def nand3(hd):
    return netlist.read_cell(hd, "nand3_1")


def test_input_states_count_in_binary(nand3):
    found = states.input_states(nand3)
    assert len(found) == 8
    assert found[0] == {"A": 0, "B": 0, "C": 0}
    assert found[3] == {"A": 0, "B": 1, "C": 1}
    assert found[4] == {"A": 1, "B": 0, "C": 0}
    assert found[7] == {"A": 1, "B": 1, "C": 1}
    assert all(list(state) == ["A", "B", "C"] for state in found)


def test_when_strings(nand3):
    whens = [states.when(state) for state in states.input_states(nand3)]
    assert whens[0] == "!A&!B&!C"
    assert whens[3] == "!A&B&C"
    assert whens[5] == "A&!B&C"
    assert len(set(whens)) == 8


@pytest.mark.parametrize(
    "first, second",
    [
        ({"A": 0, "B": 1, "C": 1}, {"A": 1, "B": 0, "C": 1}),
        ({"A": 1, "B": 0, "C": 1}, {"A": 0, "B": 1, "C": 1}),
    ],
)
def test_when_pair_round_trip(nand3, first, second):
    first_text, second_text = states.when(first), states.when(second)
    assert first_text != second_text
    assert states.parse_when(first_text, nand3.inputs) == first
    assert states.parse_when(second_text, nand3.inputs) == second
    assert states.parse_when(first_text, nand3.inputs) != states.parse_when(second_text, nand3.inputs)


def test_when_pins_in_any_order(nand3):
    assert states.parse_when("C&!A&B", nand3.inputs) == {"A": 0, "B": 1, "C": 1}
    assert states.parse_when(" A & !B & C ", nand3.inputs) == {"A": 1, "B": 0, "C": 1}


def test_when_every_state_round_trips(nand3):
    for state in states.input_states(nand3):
        assert states.parse_when(states.when(state), nand3.inputs) == state


@pytest.mark.parametrize(
    "text, reason",
    [
        ("A&B", "does not set C"),
        ("", "does not set A, B, C"),
        ("A&B&D", "names D"),
        ("A&B&C&A", "names A twice"),
        ("A&&B&C", "is not a pin"),
        ("A|B&C", "is not a pin"),
        ("!!A&B&C", "is not a pin"),
        ("A&B&C&", "is not a pin"),
        ("A&B&C=1", "is not a pin"),
    ],
)
def test_bad_when_strings(nand3, text, reason):
    with pytest.raises(ValueError, match=reason):
        states.parse_when(text, nand3.inputs)


def test_arcs_nand3(nand3):
    found = states.arcs(nand3)
    assert [(arc.pin, arc.output, arc.sense) for arc in found] == [
        ("A", "Y", "negative_unate"),
        ("B", "Y", "negative_unate"),
        ("C", "Y", "negative_unate"),
    ]
    assert [arc.side_states for arc in found] == [
        ((("B", 1), ("C", 1)),),
        ((("A", 1), ("C", 1)),),
        ((("A", 1), ("B", 1)),),
    ]
    assert [arc.whens for arc in found] == [("B&C",), ("A&C",), ("A&B",)]
    assert all(arc.edges == ((("rise", "fall"), ("fall", "rise")),) for arc in found)


def test_arc_of_inverter_has_empty_side_state(hd):
    (arc,) = states.arcs(netlist.read_cell(hd, "inv_1"))
    assert (arc.pin, arc.output, arc.sense, arc.side_states, arc.whens) == ("A", "Y", "negative_unate", ((),), ("",))


def test_arcs_non_unate_select(hd):
    found = {arc.pin: arc for arc in states.arcs(netlist.read_cell(hd, "mux2_1"))}
    assert found["A0"].sense == "positive_unate"
    assert found["A0"].whens == ("!A1&!S", "A1&!S")
    assert found["S"].sense == "non_unate"
    assert found["S"].whens == ("!A0&A1", "A0&!A1")
    assert found["S"].side_senses == ("positive_unate", "negative_unate")
    assert found["S"].edges[1] == (("rise", "fall"), ("fall", "rise"))


def test_arcs_refuse_undriven_output(hd):
    with pytest.raises(ValueError, match="not driven to one rail"):
        states.arcs(netlist.read_cell(hd, "einvp_1"))

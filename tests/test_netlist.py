import re
from dataclasses import replace
from itertools import permutations
from pathlib import Path

import pytest

from elvt import kit, netlist
from elvt.kit import KitError

CASES = Path(__file__).parent / "cases"


def shape(cell: netlist.Cell, renaming: dict[str, str]) -> list[tuple]:
    return sorted(
        (device.channel, device.gate, tuple(sorted(renaming.get(node, node) for node in (device.drain, device.source))))
        for device in cell.transistors
    )


def internal_nodes(cell: netlist.Cell) -> list[str]:
    return sorted({node for device in cell.transistors for node in (device.drain, device.source)} - set(cell.ports))


def same_shape(first: netlist.Cell, second: netlist.Cell) -> bool:
    inner_first, inner_second = internal_nodes(first), internal_nodes(second)
    if len(inner_first) != len(inner_second):
        return False
    target = shape(second, {})
    return any(shape(first, dict(zip(inner_first, order))) == target for order in permutations(inner_second))


# reading

def test_hd_inv_1(hd):
    cell = netlist.read_cell(hd, "inv_1")
    assert cell.name == "sky130_fd_sc_hd__inv_1"
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.inputs == ["A"]
    assert cell.outputs == ["Y"]
    assert cell.supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert cell.transistors == [
        netlist.Transistor("X0", "VGND", "A", "Y", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        netlist.Transistor("X1", "VPWR", "A", "Y", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
    ]
    assert [device.channel for device in cell.transistors] == ["n", "p"]


def test_hd_nand3_1(hd):
    cell = netlist.read_cell(hd, "sky130_fd_sc_hd__nand3_1")
    assert cell.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.inputs == ["A", "B", "C"]
    assert cell.outputs == ["Y"]
    assert len(cell.transistors) == 6
    for device in cell.transistors:
        if device.channel == "n":
            assert (device.model, device.w, device.l, device.bulk) == ("sky130_fd_pr__nfet_01v8", 0.65, 0.15, "VNB")
        else:
            assert (device.model, device.w, device.l, device.bulk) == ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, "VPB")
    assert sorted(device.gate for device in cell.transistors if device.channel == "n") == ["A", "B", "C"]
    assert sorted(device.gate for device in cell.transistors if device.channel == "p") == ["A", "B", "C"]


def test_hd_text_is_verbatim(hd):
    cell = netlist.read_cell(hd, "nand3_1")
    assert cell.text.startswith(".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\n")
    assert cell.text.endswith("\n.ends")
    assert "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u" in cell.text
    assert cell.text in hd.netlist.read_text()


def test_hdll_nand3_1_matches_hd_shape(hd, hdll):
    cell = netlist.read_cell(hdll, "nand3_1")
    assert cell.name == "sky130_fd_sc_hdll__nand3_1"
    assert cell.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.inputs == ["A", "B", "C"]
    assert cell.outputs == ["Y"]
    stress = (("mult", 1.0), ("sa", 0.265), ("sb", 0.265), ("sd", 0.28))
    assert netlist.Transistor("XMMN0", "Y", "A", "sndA", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15,
                              stress) in cell.transistors
    for device in cell.transistors:
        if device.channel == "p":
            assert (device.model, device.w, device.l) == ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.18)
        else:
            assert (device.model, device.w, device.l) == ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    assert same_shape(netlist.read_cell(hd, "nand3_1"), cell)
    assert not same_shape(netlist.read_cell(hd, "nor3_1"), cell)


def test_hdll_text_is_spice_as_signoff_reads_it(hdll):
    cell = netlist.read_cell(hdll, "nand3_1")
    lines = cell.text.splitlines()
    assert lines[1] == ".subckt sky130_fd_sc_hdll__nand3_1 A B C VGND VNB VPB VPWR Y"
    assert "XMMN0 Y A sndA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28" in lines
    assert lines[-1] == ".ends sky130_fd_sc_hdll__nand3_1"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 6
    assert not any(word in line for line in devices for word in ("topography", "area=", "perim=", " m="))


def test_parsed_file_is_cached(hd):
    assert netlist.index(hd.netlist) is netlist.index(hd.netlist)


def test_missing_cell(hd):
    with pytest.raises(KitError, match=re.escape(f"cell sky130_fd_sc_hd__nadn3_1 not found in {hd.netlist}")):
        netlist.read_cell(hd, "nadn3_1")


def test_garbled_cdl_line(hdll):
    path = CASES / "garbled_inv.cdl"
    library = replace(hdll, netlist=path)
    with pytest.raises(KitError) as caught:
        netlist.read_cell(library, "inv_1")
    message = str(caught.value)
    assert message.startswith(f"{path}:5: ")
    assert "transistor needs drain, gate, source, bulk and a model" in message
    assert "MMIN1 Y A VGND nfet_01v8" in message


def test_parallel_devices_become_repeated_instances(hdll):
    library = replace(hdll, netlist=CASES / "parallel_inv.cdl")
    cell = netlist.read_cell(library, "inv_2")
    pulls = [line for line in cell.text.splitlines() if line.startswith("XMMIP1")]
    assert pulls == [f"XMMIP1_{number} Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 mult=1 sa=0.265 sb=0.265 "
                     "sd=0.28" for number in (1, 2)]
    assert [line.split()[0] for line in cell.text.splitlines() if line.startswith("XMMIN1")] == ["XMMIN1"]
    assert len(cell.transistors) == 3
    assert not any(" m=" in line for line in cell.text.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("count", ["0", "1.5", "two"])
def test_a_count_that_is_not_whole_fails(hdll, tmp_path, count):
    path = tmp_path / "cells.cdl"
    path.write_text((CASES / "parallel_inv.cdl").read_text().replace("m=2", f"m={count}"))
    with pytest.raises(KitError, match=re.escape(f"{path}:7: ")):
        netlist.read_cell(replace(hdll, netlist=path), "inv_2")


def test_a_cell_that_the_cdl_lacks(hdll):
    with pytest.raises(KitError, match="cell sky130_fd_sc_hdll__nadn3_1 not found in .*sky130_fd_sc_hdll.cdl"):
        netlist.read_cell(hdll, "nadn3_1")


def test_garbled_spice_line(hd):
    path = CASES / "garbled_inv.spice"
    library = replace(hd, netlist=path)
    with pytest.raises(KitError, match=re.escape(f"{path}:5: 'wide' is not a number")):
        netlist.read_cell(library, "inv_1")


def test_unclosed_subcircuit(hd):
    path = CASES / "unclosed_inv.spice"
    library = replace(hd, netlist=path)
    with pytest.raises(KitError, match=re.escape(f"{path}:3: subcircuit sky130_fd_sc_hd__inv_1 has no .ends")):
        netlist.read_cell(library, "inv_1")


def test_other_devices_are_kept_apart(hd):
    cell = netlist.read_cell(hd, "conb_1")
    assert cell.transistors == []
    assert len(cell.others) == 2
    with pytest.raises(ValueError, match="devices other than transistors"):
        netlist.truth_table(cell)


# switch-level evaluation

def test_truth_table_inv_1(hd):
    assert netlist.truth_table(netlist.read_cell(hd, "inv_1")) == {(0,): 1, (1,): 0}


@pytest.mark.parametrize("kit_name", ["sky130hd", "sky130hdll"])
def test_truth_table_nand3_1(kit_name):
    table = netlist.truth_table(netlist.read_cell(kit.resolve(kit_name), "nand3_1"))
    assert list(table) == [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert table == {vector: 0 if vector == (1, 1, 1) else 1 for vector in table}


def test_truth_table_through_internal_node(hd):
    table = netlist.truth_table(netlist.read_cell(hd, "buf_1"))
    assert table == {(0,): 0, (1,): 1}


def test_truth_table_tristate_is_undriven(hd):
    table = netlist.truth_table(netlist.read_cell(hd, "einvp_1"))
    assert table[(1, 0)] is None
    assert table[(1, 1)] == 0


def test_function_strings(hd, hdll):
    assert netlist.function(netlist.read_cell(hd, "inv_1")) == "(!A)"
    assert netlist.function(netlist.read_cell(hd, "nand3_1")) == "(!A) | (!B) | (!C)"
    assert netlist.function(netlist.read_cell(hdll, "nand3_1")) == "(!A) | (!B) | (!C)"
    assert netlist.function(netlist.read_cell(hd, "mux2_1")) == "(A0&!S) | (A1&S)"


@pytest.mark.parametrize("kit_name, name", [("sky130hd", "inv_1"), ("sky130hd", "nand3_1"), ("sky130hdll", "nand3_1")])
def test_function_matches_kit(kit_name, name):
    library = kit.resolve(kit_name)
    netlist.check_function(netlist.read_cell(library, name), library)


def test_function_of_two_outputs(hd):
    cell = netlist.read_cell(hd, "fa_1")
    assert cell.outputs == ["COUT", "SUM"]
    with pytest.raises(ValueError, match="name the one wanted"):
        netlist.function(cell)
    netlist.check_function(cell, hd)


@pytest.mark.parametrize("expression", ["!(A&B&C)", "(A*B*C)'", "!(A B C)", "!A+!B+!C"])
def test_equivalent_liberty_forms_pass(hd, expression):
    netlist.check_function(netlist.read_cell(hd, "nand3_1"), hd, expression)


def test_wrong_function_fails(hd):
    cell = netlist.read_cell(hd, "nand3_1")
    with pytest.raises(KitError) as caught:
        netlist.check_function(cell, hd, "(!A) | (!B)")
    message = str(caught.value)
    assert "sky130_fd_sc_hd__nand3_1" in message
    assert "A=1 B=1 C=0" in message


@pytest.mark.parametrize("expression", ["(!A) | (!B", "(!A) || (!B)", "!A % B", "(!A) | (!D)"])
def test_garbled_function_fails(hd, expression):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nand3_1 pin Y"):
        netlist.check_function(netlist.read_cell(hd, "nand3_1"), hd, expression)

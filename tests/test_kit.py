import re
from pathlib import Path

import pytest

from elvt import kit
from elvt.kit import KitError

CASES = Path(__file__).parent / "cases"


def fake_tree(root: Path, kit_name: str, leave_out: str) -> Path:
    entry = kit.KITS[kit_name]
    for key in ("netlist", "lef", "liberty", "verilog"):
        if key != leave_out:
            path = root / entry["root"] / entry[key]
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return root / entry["root"] / entry[leave_out]


# kit resolution

def test_resolve_hd(hd):
    assert hd.kit == "sky130hd"
    assert hd.name == "sky130_fd_sc_hd"
    assert hd.netlist_format == "spice"
    assert hd.netlist.name == "sky130_fd_sc_hd.spice"
    assert hd.liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert hd.prefix == "sky130_fd_sc_hd__"
    for path in (hd.netlist, hd.lef, hd.liberty, hd.verilog):
        assert path.is_file()


def test_resolve_hdll(hdll):
    assert hdll.name == "sky130_fd_sc_hdll"
    assert hdll.netlist_format == "cdl"
    assert hdll.liberty.name == "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
    assert hdll.lef.name == "sky130_fd_sc_hdll_merged.lef"
    for path in (hdll.netlist, hdll.lef, hdll.liberty, hdll.verilog):
        assert path.is_file()


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.resolve("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.resolve("sky130hd")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.models()


def test_pdk_root_not_a_directory(tmp_path):
    missing = tmp_path / "absent"
    with pytest.raises(KitError, match=re.escape(str(missing))):
        kit.resolve("sky130hd", missing)


@pytest.mark.parametrize("kit_name", ["sky130hd", "sky130hdll"])
def test_missing_netlist(tmp_path, monkeypatch, kit_name):
    expected = fake_tree(tmp_path, kit_name, "netlist")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(f"netlist file {expected} not found")):
        kit.resolve(kit_name)


def test_missing_liberty(tmp_path):
    expected = fake_tree(tmp_path, "sky130hd", "liberty")
    with pytest.raises(KitError, match=re.escape(f"liberty file {expected} not found")):
        kit.resolve("sky130hd", tmp_path)


def test_models():
    path, section = kit.models()
    assert path.name == "sky130.lib.spice"
    assert path.is_file()
    assert section == "tt"


def test_models_missing(tmp_path):
    with pytest.raises(KitError, match=re.escape(str(tmp_path / kit.MODELS))):
        kit.models(tmp_path)


def test_models_without_section(tmp_path):
    path = tmp_path / kit.MODELS
    path.parent.mkdir(parents=True)
    path.write_text(".lib ff\n.endl ff\n")
    with pytest.raises(KitError, match="no section 'tt'"):
        kit.models(tmp_path)


# cell lists

def test_first_cells(hd):
    assert kit.read_cell_list(CASES / "first_cells.txt", hd) == [
        "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand3_1",
        "sky130_fd_sc_hd__nor4_1"]
    assert kit.read_cell_list(CASES / "hdll_first_cells.txt", kit.resolve("sky130hdll")) == [
        "sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll__nand2_1", "sky130_fd_sc_hdll__buf_1",
        "sky130_fd_sc_hdll__nand3_1", "sky130_fd_sc_hdll__nor4_1"]


def test_short_names(hd, hdll):
    assert kit.read_cell_list(CASES / "short_names.txt", hd) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"]
    assert kit.read_cell_list(CASES / "short_names.txt", hdll) == [
        "sky130_fd_sc_hdll__inv_1",
        "sky130_fd_sc_hdll__nand3_1",
    ]


@pytest.mark.parametrize(
    "name, number, line, reason",
    [
        ("misspelt_cell.txt", 2, "nadn3_1", "is not in"),
        ("blank_line.txt", 2, "", "blank line"),
        ("duplicate_cell.txt", 3, "sky130_fd_sc_hd__inv_1", "listed twice"),
        ("garbage_line.txt", 2, "nand3 one", "NAME_DRIVE"),
        ("no_drive.txt", 2, "nand3", "NAME_DRIVE"),
    ],
)
def test_bad_cell_list(hd, name, number, line, reason):
    path = CASES / name
    with pytest.raises(KitError) as caught:
        kit.read_cell_list(path, hd)
    message = str(caught.value)
    assert f"{path}:{number}: '{line}'" in message
    assert reason in message
    assert "\n" not in message


def test_other_library_name_rejected(hd, tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("sky130_fd_sc_hdll__inv_1\n")
    with pytest.raises(KitError, match=re.escape(f"{path}:1")) as caught:
        kit.read_cell_list(path, hd)
    assert "a cell of kit sky130hdll, not of sky130hd; give --kit sky130hdll" in str(caught.value)


@pytest.mark.parametrize("kit_name, cell, other", [("sky130hd", "sky130_fd_sc_hdll__nand3_1", "sky130hdll"),
                                                   ("sky130hdll", "sky130_fd_sc_hd__nand3_1", "sky130hd")])
def test_full_name_names_the_kit_that_holds_the_cell(kit_name, cell, other):
    library = kit.resolve(kit_name)
    with pytest.raises(KitError, match=f"{cell} is a cell of kit {other}, not of {kit_name}; give --kit {other}"):
        kit.full_name(library, cell)
    assert kit.full_name(library, "nand3_1") == library.prefix + "nand3_1"


def test_missing_cell_list(hd, tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(KitError, match=re.escape(f"cannot read cell list {path}")):
        kit.read_cell_list(path, hd)


def test_empty_cell_list(hd, tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(KitError, match="is empty"):
        kit.read_cell_list(path, hd)


# lef sizes

def test_lef_size(hd, hdll):
    assert kit.lef_size(hd, "sky130_fd_sc_hd__nand3_1") == (1.84, 2.72)
    assert kit.lef_size(hd, "inv_1") == (1.38, 2.72)
    assert kit.lef_size(hdll, "nand3_1") == (2.3, 2.72)
    assert kit.area(hd, "nand3_1") == pytest.approx(5.0048)
    assert kit.area(hdll, "nand3_1") == pytest.approx(6.256)


def test_lef_missing_cell(hd):
    with pytest.raises(KitError, match=re.escape(f"sky130_fd_sc_hd__nadn3_1 has no MACRO with a SIZE in {hd.lef}")):
        kit.lef_size(hd, "nadn3_1")


# liberty headers

def test_header_hd(hd):
    header = kit.read_header(hd.liberty)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.leakage_power_unit == "1nW"
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.operating_conditions == "tt_025C_1v80"
    assert (header.process, header.voltage, header.temperature) == (1.0, 1.8, 25.0)
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.8, 25.0)
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50.0
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.delay_model == "table_lookup"
    assert header.voltage_map["VPWR"] == 1.8
    assert header.voltage_map["VGND"] == 0.0
    assert header.time_seconds == pytest.approx(1e-9)
    assert header.capacitance_farads == pytest.approx(1e-12)
    assert header.leakage_power_watts == pytest.approx(1e-9)
    assert header.voltage_volts == 1.0
    assert header.current_amperes == pytest.approx(1e-3)
    assert header.resistance_ohms == pytest.approx(1e3)


def test_header_hdll_gzip(hdll):
    header = kit.read_header(hdll.liberty)
    assert header.library == "sky130_fd_sc_hdll__tt_025C_1v80"
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.operating_conditions == "tt_025C_1v80"
    assert (header.voltage, header.temperature) == (1.8, 25.0)
    assert header.slew_lower_threshold_pct_rise == 20.0
    assert header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 0.75
    assert header.voltage_map == {"VPWR": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8}


def test_header_units_come_from_the_file():
    header = kit.read_header(CASES / "header_small.lib")
    assert header.library == "small_tt_025C_1v80"
    assert header.operating_conditions == "typical"
    assert header.time_seconds == pytest.approx(1e-12)
    assert header.capacitance_farads == pytest.approx(1e-15)
    assert header.leakage_power_watts == pytest.approx(1e-12)
    assert header.current_amperes == pytest.approx(1e-6)
    assert header.resistance_ohms == 1.0


@pytest.mark.parametrize(
    "name, expected",
    [
        ("header_garbled_value.lib", "nom_voltage value '1.8.0' is not a number"),
        ("header_garbled_unit.lib", "time_unit '1 fortnight' is not a unit of s"),
        ("header_garbled_syntax.lib", ":13: Liberty text does not parse: voltage 1.8;"),
        ("header_missing_key.lib", "Liberty header has no slew_upper_threshold_pct_fall"),
    ],
)
def test_bad_header(name, expected):
    path = CASES / name
    with pytest.raises(KitError) as caught:
        kit.read_header(path)
    assert str(path) in str(caught.value)
    assert expected in str(caught.value)


def test_header_of_a_netlist_fails(hd):
    with pytest.raises(KitError, match=re.escape(str(hd.netlist))):
        kit.read_header(hd.netlist)


def test_header_missing_file(tmp_path):
    with pytest.raises(KitError, match=re.escape(f"cannot read {tmp_path / 'absent.lib'}")):
        kit.read_header(tmp_path / "absent.lib")


# liberty functions

def test_liberty_functions(hd, hdll):
    assert kit.liberty_functions(hd, "nand3_1") == {"Y": "(!A) | (!B) | (!C)"}
    assert kit.liberty_functions(hdll, "inv_1") == {"Y": "(!A)"}


def test_liberty_missing_cell(hd):
    with pytest.raises(KitError, match=re.escape(f"cell sky130_fd_sc_hd__nadn3_1 not found in {hd.liberty}")):
        kit.liberty_functions(hd, "nadn3_1")

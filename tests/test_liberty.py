import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from elvt import kit, liberty
from elvt.leakage import StateLeakage
from elvt.liberty import CellModel
from elvt.timing import ArcTables

KIT_LIBERTY = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL = "sky130_fd_sc_hd__nand2_1"
PW = 1e-12

LEAKAGE = [
    StateLeakage({"A": 0, "B": 0}, "!A&!B", {"VPWR": 1.5 * PW, "VPB": 0.25 * PW, "VGND": 0.0, "VNB": 0.0}),
    StateLeakage({"A": 0, "B": 1}, "!A&B", {"VPWR": 3.0 * PW, "VPB": -0.5 * PW, "VGND": 0.0, "VNB": -0.0}),
    StateLeakage({"A": 1, "B": 0}, "A&!B", {"VPWR": 2.5 * PW, "VPB": 0.25 * PW, "VGND": 0.0, "VNB": 0.0}),
    StateLeakage({"A": 1, "B": 1}, "A&B", {"VPWR": 12.5 * PW, "VPB": 0.0, "VGND": -1e-18, "VNB": 0.0}),
]
# per state 1.75, 3.0, 2.75 and 12.5 pW: a mean of 5 pW, written as 0.005 nW
CELL_LEAKAGE_NW = 0.005
# one group a state on VPWR holding the state's drawing pins; the -0.5 pW of VPB in !A&B takes nothing off
GROUPS_NW = [("!A&!B", "VPWR", 0.00175), ("!A&B", "VPWR", 0.003), ("A&!B", "VPWR", 0.00275),
             ("A&B", "VPWR", 0.0125)]


def arc(pin, slews, loads):
    slew = np.array(slews)[:, None]
    load = np.array(loads)[None, :]
    delay = 0.02 + 0.3 * slew + 4.0 * load
    tables = {
        "cell_rise": delay * 1.2,
        "cell_fall": delay,
        "rise_transition": 0.03 + 0.1 * slew + 7.0 * load,
        "fall_transition": 0.02 + 0.1 * slew + 4.0 * load,
        "rise_power": 0.001 + 0.002 * slew + 0.0 * load,
        "fall_power": 0.0015 + 0.002 * slew + 0.0 * load,
    }
    return ArcTables(pin, "Y", "negative_unate", "", list(slews), list(loads), tables)


@pytest.fixture(scope="module")
def header():
    return kit.read_header(KIT_LIBERTY)


@pytest.fixture(scope="module")
def model():
    return CellModel(
        name=CELL, area=3.7536, inputs=["A", "B"], output="Y", function="!(A&B)", leakage=LEAKAGE,
        arcs=[arc("A", [0.01, 0.5], [0.0005, 0.01, 0.1]), arc("B", [0.01, 0.1, 1.5], [0.0005, 0.1])],
        capacitance={"A": (0.0023, 0.0022), "B": (0.0024, 0.0023)},
    )


@pytest.fixture(scope="module")
def merged(header, model, tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    cell_file = folder / f"{CELL}.lib"
    cell_file.write_text(liberty.write_cell(model, header))
    path = folder / "elvt_tt.lib"
    path.write_text(liberty.merge_files(header, "elvt_tt", [cell_file]))
    return path


def leakage_groups(text):
    found = re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)";\s*related_pg_pin : "([^"]*)";\s*value : ([^;]*);',
                       text)
    return [(when, pin, float(value)) for when, pin, value in found]


# cell text

def test_one_group_per_state_with_its_drawing_pins(header, model):
    found = leakage_groups(liberty.write_cell(model, header))
    assert [(when, pin) for when, pin, _ in found] == [(when, pin) for when, pin, _ in GROUPS_NW]
    for (_, _, value), (_, _, expected) in zip(found, GROUPS_NW):
        assert value == pytest.approx(expected, rel=1e-6)


def test_no_group_on_other_pins(header, model):
    found = leakage_groups(liberty.write_cell(model, header))
    assert {pin for _, pin, _ in found} == {"VPWR"}


def test_no_group_for_a_state_drawing_nothing(header, model):
    quiet = StateLeakage({"A": 1, "B": 1}, "A&B", {"VPWR": 0.0, "VPB": -0.5 * PW, "VGND": 0.0, "VNB": 0.0})
    text = liberty.write_cell(replace(model, leakage=LEAKAGE[:3] + [quiet]), header)
    found = leakage_groups(text)
    assert [when for when, _, _ in found] == ["!A&!B", "!A&B", "A&!B"]
    # the quiet state still counts in the mean: (1.75 + 3.0 + 2.75 + 0) / 4 pW
    value = float(re.search(r"cell_leakage_power : ([^;]*);", text).group(1))
    assert value == pytest.approx(0.001875, rel=1e-6)


def test_cell_leakage_power_is_mean_of_state_sums(header, model):
    text = liberty.write_cell(model, header)
    values = re.findall(r"cell_leakage_power : ([^;]*);", text)
    assert len(values) == 1
    assert float(values[0]) == pytest.approx(CELL_LEAKAGE_NW, rel=1e-6)


def test_tables_written_with_their_size(header, model):
    text = liberty.write_cell(model, header)
    assert text.count('("elvt_delay_2x3")') == 4
    assert text.count('("elvt_energy_2x3")') == 2
    assert text.count('("elvt_delay_3x2")') == 4
    assert text.count('("elvt_energy_3x2")') == 2


# merged file

def test_merged_header_carries_kit_units_and_thresholds(header, merged):
    written = kit.read_header(merged)
    assert written.library == "elvt_tt"
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                "capacitive_load_unit", "operating_conditions", "process", "voltage", "temperature",
                "nom_process", "nom_voltage", "nom_temperature", "delay_model") + kit.HEADER_NUMBERS:
        assert getattr(written, key) == getattr(header, key), key
    for pin in ("VPWR", "VPB", "VGND", "VNB"):
        assert written.voltage_map[pin] == header.voltage_map[pin]


def test_merged_header_has_a_template_per_table_size(merged):
    text = merged.read_text()
    header_text = text[:text.index("cell (")]
    templates = re.findall(r'(lu_table_template|power_lut_template) \("([^"]*)"\)', header_text)
    assert sorted(templates) == [("lu_table_template", "elvt_delay_2x3"), ("lu_table_template", "elvt_delay_3x2"),
                                 ("power_lut_template", "elvt_energy_2x3"), ("power_lut_template", "elvt_energy_3x2")]
    for name, rows, columns in (("elvt_delay_2x3", 2, 3), ("elvt_delay_3x2", 3, 2)):
        body = header_text[header_text.index(f'("{name}")'):]
        body = body[:body.index("}")]
        first = re.search(r'index_1 \("([^"]*)"\)', body).group(1)
        second = re.search(r'index_2 \("([^"]*)"\)', body).group(1)
        assert len(first.split(",")) == rows
        assert len(second.split(",")) == columns


def test_merge_without_cells_raises(header):
    with pytest.raises(ValueError):
        liberty.merge_files(header, "elvt_tt", [])


# read back

def test_read_back_gives_the_same_watts(merged, model):
    found = liberty.read_cell_leakage(merged, CELL)
    expected = [(state.when, "VPWR", sum(watts for watts in state.power.values() if watts > 0))
                for state in model.leakage]
    assert [(when, pin) for when, pin, _ in found.groups] == [(when, pin) for when, pin, _ in expected]
    for (_, _, value), (_, _, watts) in zip(found.groups, expected):
        assert value == pytest.approx(watts, rel=1e-6)
    assert found.cell_leakage == pytest.approx(5 * PW, rel=1e-6)
    assert found.inputs == ["A", "B"]


# opensta

def test_opensta_reads_merged_file(merged, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {merged}\nputs \"cells [llength [get_lib_cells elvt_tt/*]]\"\n")
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output, output
    assert "Error" not in output, output
    assert "cells 1" in output, output

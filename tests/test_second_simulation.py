import re
from pathlib import Path

import numpy as np
import pytest

from elvt import kit, liberty
from elvt.engine import Session

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "liberty" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
SLEW_NS = 0.053
LOAD_PF = 0.0065
VDD = 1.8
MIDDLE = 3.18833e-9
STOP = 6.4e-9


def table(cell_text: str, name: str) -> float:
    match = re.search(name + r' \("[^"]*"\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);',
                      cell_text, re.DOTALL)
    assert match, name
    slews = [float(value) for value in match.group(1).split(",")]
    loads = [float(value) for value in match.group(2).split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(3))]
    return rows[slews.index(SLEW_NS)][loads.index(LOAD_PF)]


def window(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    return float(np.trapezoid(values[mask], time[mask]))


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    models, _ = kit.models()
    deck = (ROOT / "tests" / "cases" / "inv_1_edges.sp").read_text().replace("{models}", str(models))
    point = Session(deck, tmp_path_factory.mktemp("edges")).run(
        {}, f"tran 2p {STOP}", ["time", "vsupply#branch", "vwell#branch", "va#branch"])
    assert not point.failed, point.message
    return point.vectors


@pytest.fixture(scope="module")
def cell_text():
    text = SAMPLE.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    return text[start:text.index("cell (", start + 10)]


def test_energy_of_each_output_edge(edges, cell_text):
    time = edges["time"]
    supply = -VDD * (edges["vsupply#branch"] + edges["vwell#branch"])
    static_first = supply[np.searchsorted(time, MIDDLE) - 1]
    # input up, output down: the supplies charge nothing but the short circuit and the inner nodes
    falling = window(time, supply, 100e-12, MIDDLE) - static_first * (MIDDLE - 100e-12)
    # input down, output up: the supplies also charge the load, whose C V^2 Liberty leaves out
    rising = window(time, supply, MIDDLE, STOP) - supply[-1] * (STOP - MIDDLE) - LOAD_PF * 1e-12 * VDD ** 2
    assert table(cell_text, "fall_power") * 1e-12 == pytest.approx(falling, rel=0.05, abs=0.05e-15)
    assert table(cell_text, "rise_power") * 1e-12 == pytest.approx(rising, rel=0.05)
    assert rising > 0 > falling


def test_input_capacitance_of_each_edge(edges, cell_text):
    time = edges["time"]
    rise = window(time, -edges["va#branch"], 100e-12, MIDDLE) / VDD
    fall = window(time, edges["va#branch"], MIDDLE, STOP) / VDD
    (pin,) = [pin for pin in liberty.parse(cell_text, SAMPLE).children("pin") if pin.arguments == ["A"]]
    written = {key: float(pin.attributes[key]) for key in ("rise_capacitance", "fall_capacitance")}
    assert written["rise_capacitance"] * 1e-12 == pytest.approx(rise, rel=0.05)
    assert written["fall_capacitance"] * 1e-12 == pytest.approx(fall, rel=0.05)

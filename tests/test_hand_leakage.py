from pathlib import Path

import pytest

from elvt import kit, liberty
from elvt.engine import Session

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "liberty" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_inv_1_a_low_from_a_separate_deck(tmp_path):
    models, _ = kit.models()
    deck = (ROOT / "tests" / "cases" / "inv_1_a_low.sp").read_text().replace("{models}", str(models))
    point = Session(deck, tmp_path).run({}, "op", ["vsupply#branch", "vwell#branch"])
    assert not point.failed, point.message
    # power drawn is the rail voltage times the current out of each source's positive node
    drawn = [-1.8 * float(point.vectors[name][0]) for name in ("vsupply#branch", "vwell#branch")]
    by_hand = sum(power for power in drawn if power > 0)
    written = liberty.read_cell_leakage(SAMPLE, "sky130_fd_sc_hd__inv_1")
    (value,) = [watts for when, pin, watts in written.groups if when == "!A"]
    assert value == pytest.approx(by_hand, rel=0.01)
    assert 0.1e-12 < by_hand < 0.5e-12

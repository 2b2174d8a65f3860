import re
from pathlib import Path

import pytest

from elvt import cli, twins
from elvt.twins import TwinsError

ROOT = Path(__file__).resolve().parent.parent
HD = ROOT / "liberty" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
HDLL = ROOT / "liberty" / "sky130_fd_sc_hdll__tt_025C_1v80.lib"


def written(path: Path, cell: str, when: str) -> float:
    text = path.read_text()
    body = text[text.index(f'cell ("{cell}")'):]
    match = re.search(r'when : "' + re.escape(when) + r'";\s*related_pg_pin : "VPWR";\s*value : ([^;]*);', body)
    return float(match.group(1)) * 1e-9


def test_ratio_of_a_state_by_hand():
    found, alone = twins.pair(HD, HDLL)
    (twin,) = [item for item in found if item.cell == "nor4_1" and item.when == "A&B&C&D"]
    hd = written(HD, "sky130_fd_sc_hd__nor4_1", "A&B&C&D")
    hdll = written(HDLL, "sky130_fd_sc_hdll__nor4_1", "A&B&C&D")
    assert twin.hd == pytest.approx(hd, rel=1e-9) and twin.hdll == pytest.approx(hdll, rel=1e-9)
    assert twin.ratio == pytest.approx(hdll / hd, rel=1e-9)
    assert twin.ratio < 1
    assert alone == []


def test_every_state_of_the_five_cells():
    found, _ = twins.pair(HD, HDLL)
    assert len(found) == 2 + 4 + 2 + 8 + 16
    assert {item.cell for item in found} == {"inv_1", "nand2_1", "buf_1", "nand3_1", "nor4_1"}


def test_extremes_in_either_order():
    made = [twins.Twin("a", "A", 1.0, 3.0), twins.Twin("b", "B", 2.0, 1.0), twins.Twin("c", "C", 1.0, 1.5)]
    for order in (made, list(reversed(made))):
        lines = twins.table_lines(order, [])
        assert "lowest ratio 0.500 at b B, highest 3.000 at a A, over 3 states" in lines
        assert "median ratio 1.500" in lines


def test_a_cell_in_one_library_only(tmp_path):
    text = HDLL.read_text()
    start = text.index('    cell ("sky130_fd_sc_hdll__buf_1")')
    end = text.index('    cell ("sky130_fd_sc_hdll__inv_1")')
    path = tmp_path / "hdll.lib"
    path.write_text(text[:start] + text[end:])
    found, alone = twins.pair(HD, path)
    assert alone == ["buf_1 in hd only"]
    assert "buf_1" not in {item.cell for item in found}


def test_a_state_in_one_library_only(tmp_path):
    path = tmp_path / "hdll.lib"
    path.write_text(HDLL.read_text().replace('when : "A&B&C&D"', 'when : "A&B&C"', 1))
    with pytest.raises(TwinsError, match="nor4_1: the libraries write different states"):
        twins.pair(HD, path)


def test_a_garbled_or_missing_library_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(HDLL.read_text().replace("value : ", "value ", 1))
    with pytest.raises(TwinsError):
        twins.pair(HD, garbled)
    assert cli.main(["--build", str(tmp_path), "twins", "--hd", str(HD), "--hdll", str(tmp_path / "none.lib")]) == 1
    assert "no written library at" in capsys.readouterr().err


# the release list

@pytest.fixture(scope="module")
def libraries(hd, hdll):
    return [hd, hdll]


def test_the_release_list_stands_in_both_libraries(libraries):
    lines = twins.check(ROOT / "release.txt", libraries)
    assert lines[-1] == "26 cells, 26 in both libraries"
    assert len(lines) == 1 + 26 + 1


def test_a_cell_that_one_library_lacks_is_a_missing_twin(libraries):
    lines = twins.check(ROOT / "tests" / "cases" / "twins_hdll_only.txt", libraries)
    assert lines[-3:] == ["3 cells, 1 in both libraries", "nor4_6 has no twin in sky130hd",
                          "nor4_8 has no twin in sky130hd"]


def test_a_cell_in_neither_library_fails(libraries):
    with pytest.raises(TwinsError, match="nadn3_1 is in neither"):
        twins.check(ROOT / "tests" / "cases" / "twins_neither.txt", libraries)


@pytest.mark.parametrize("text, message", [("inv_1\n\n", "not a cell name"), ("inv_1\ninv_1\n", "listed twice"),
                                           ("sky130_fd_sc_hd__inv_1\n", "not a cell name"), ("", "is empty")])
def test_a_garbled_release_list_fails(libraries, tmp_path, text, message):
    path = tmp_path / "release.txt"
    path.write_text(text)
    with pytest.raises(TwinsError, match=message):
        twins.check(path, libraries)


def test_a_missing_release_list_fails(libraries, tmp_path):
    with pytest.raises(TwinsError, match="cannot read release list"):
        twins.check(tmp_path / "none.txt", libraries)

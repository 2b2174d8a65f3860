import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("write_cells", ROOT / "signoff" / "write_cells.py")
write_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_cells)


@pytest.mark.parametrize("short, library", sorted(write_cells.LIBRARIES.items()))
def test_the_committed_cell_parts_follow_the_release_list(short, library):
    names = write_cells.release(ROOT / "release.txt")
    assert (ROOT / "signoff" / f"{short}.cells.toml").read_text() == write_cells.cells_part(library, names)


def test_every_release_cell_has_a_states_bench_and_both_rows():
    names = write_cells.release(ROOT / "release.txt")
    text = write_cells.cells_part("sky130_fd_sc_hd", names)
    for name in names:
        assert f'name = "states_{name}"' in text
        assert f'figure = "states_{name}.state_worst_excess"' in text
        assert f'figure = "states_{name}.state_worst_excess_fw"' in text


def test_a_blank_line_in_the_list_fails(tmp_path):
    listed = tmp_path / "release.txt"
    listed.write_text("inv_1\n\nnand2_1\n")
    with pytest.raises(SystemExit, match="blank line"):
        write_cells.release(listed)

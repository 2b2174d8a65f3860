from pathlib import Path

import pytest

from elvt import cli

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("arguments", [
    ["leak", "--kit", "nokit", "--cells", str(CASES / "first_cells.txt")],
    ["leak", "--cells", str(CASES / "misspelt_cell.txt")],
    ["leak", "--cells", str(CASES / "blank_line.txt")],
    ["leak", "--cells", str(CASES / "duplicate_cell.txt")],
    ["leak", "--cells", str(CASES / "no_such_list.txt")],
    ["leak", "--cell", "nadn3_1"],
    ["leak", "--cell", "sky130_fd_sc_hdll__nand3_1"],
    ["merge", "--kit", "nokit"],
])
def test_bad_input_gives_one_line_and_writes_nothing(arguments, tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["--build", str(build)] + arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("elvt: ") and error.count("\n") == 1, error
    assert not build.exists()


def test_missing_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["--build", str(tmp_path / "build"), "leak", "--cells", str(CASES / "first_cells.txt")]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_proof_without_signoff_files_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status = cli.main(["--build", str(tmp_path), "proof", "states", "--cell", "sky130_fd_sc_hd__inv_1",
                       "--liberty", str(tmp_path / "none.lib"), "--header", "", "--netlist", ""])
    assert status == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err

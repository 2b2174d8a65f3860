import pytest

from elvt import kit


def library(tmp_path, body: str):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "fet.spice").write_text("* fet\n")
    path = tmp_path / "models.lib.spice"
    path.write_text(body)
    return path


def test_section_lines_with_absolute_includes(tmp_path):
    path = library(tmp_path, "* head\n.lib ff\n.param corner=2\n.endl ff\n.lib tt\n.param corner=1\n"
                             "* comment\n.include continuous/fet.spice\n.endl tt\n")
    assert kit.model_section(path, "tt") == [".param corner=1", f".include {tmp_path / 'continuous' / 'fet.spice'}"]


def test_missing_include_names_the_path(tmp_path):
    path = library(tmp_path, ".lib tt\n.include continuous/gone.spice\n.endl tt\n")
    with pytest.raises(kit.KitError, match="gone.spice"):
        kit.model_section(path, "tt")


def test_section_without_end_fails(tmp_path):
    path = library(tmp_path, ".lib tt\n.param corner=1\n")
    with pytest.raises(kit.KitError, match="no .endl"):
        kit.model_section(path, "tt")


def test_missing_section_fails(tmp_path):
    path = library(tmp_path, ".lib ff\n.param corner=2\n.endl ff\n")
    with pytest.raises(kit.KitError, match="no section tt"):
        kit.model_section(path, "tt")


def test_kit_tt_section_includes_the_fet_models():
    lines = kit.model_section(*kit.models())
    assert any(line.endswith("continuous/models_fet.spice") for line in lines)
    assert all(not line.lower().startswith(".lib") for line in lines)

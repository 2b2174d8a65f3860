import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def entries() -> list[str]:
    found = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        with open(path, "rb") as handle:
            found += [entry["patch"] for entry in tomllib.load(handle).get("fault", []) if "patch" in entry]
    return found


def test_every_patch_has_its_entry_and_every_entry_its_patch():
    assert sorted(entries()) == [str(path.relative_to(ROOT)) for path in PATCHES]
    assert len(PATCHES) == 4


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_the_patch_says_what_it_is_and_applies(path):
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    # a change of the product that moves the lines a patch touches would leave its fault unplanted
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent"], cwd=ROOT, input=path.read_text(),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

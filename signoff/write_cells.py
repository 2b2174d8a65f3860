import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}
CORNER = "tt_025C_1v80"
BOUNDS = (("state_worst_excess", "pW", "every state within 5% or 1 pW of a fresh transistor run"),
          ("state_worst_excess_fw", "fW", "every state within 5% or 0.1 fW of a fresh transistor run"))


def release(path: Path) -> list[str]:
    names = [line.strip() for line in path.read_text().splitlines()]
    if not names or any(not name for name in names):
        raise SystemExit(f"{path}: a blank line or no cell at all")
    return names


def cells_part(library: str, names: list[str]) -> str:
    liberty = f"build/lib/{library}__{CORNER}.lib"
    cells = ", ".join(f'"{library}__{name}"' for name in names)
    lines = [f"# written by signoff/write_cells.py from release.txt; run it again after changing the list",
             "", "[library]", f"cells = [{cells}]"]
    for name in names:
        lines += ["", "[[bench]]", f'name = "states_{name}"', f'cell = "{library}__{name}"',
                  f'command = "elvt proof states --cell {library}__{name} --liberty {liberty}"']
    for figure, unit, about in BOUNDS:
        for name in names:
            lines += ["", "[[spec]]", f'name = "{figure}_{name}"', f'figure = "states_{name}.{figure}"', "max = 0",
                      f'unit = "{unit}"', f'about = "{about}"']
    return "\n".join(lines) + "\n"


def main() -> None:
    names = release(ROOT / "release.txt")
    for short, library in LIBRARIES.items():
        target = ROOT / "signoff" / f"{short}.cells.toml"
        target.write_text(cells_part(library, names))
        print(f"{len(names)} cells -> {target.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()

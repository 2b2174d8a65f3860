import re
import sys
from pathlib import Path

from elvt import decks, kit, leakage, liberty, netlist, states, timing
from elvt.engine import Cache


def corner_name(header) -> str:
    return header.operating_conditions


def cell_folder(build: Path, library: kit.Library, header) -> Path:
    return build / "cells" / library.name / corner_name(header)


def netlist_file(build: Path, library: kit.Library, cell) -> Path:
    path = build / "netlists" / library.name / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != cell.text:
        path.write_text(cell.text)
    return path.resolve()


def drive(cell_name: str) -> float:
    match = re.search(r"_(\d+)$", cell_name)
    if not match:
        raise kit.KitError(f"{cell_name}: no drive strength in the name")
    return max(1.0, float(match.group(1)))


def check_cells(library: kit.Library, names: list[str]) -> None:
    """Every cell of a list read and checked against the kit before any simulation."""
    for name in names:
        cell = netlist.read_cell(library, name)
        if len(cell.outputs) != 1:
            raise kit.KitError(f"{name}: elvt characterises cells with one output, this has {cell.outputs}")
        netlist.check_function(cell, library)
        kit.area(library, name)


def progress(text: str) -> None:
    # one whole line a write, so that make's line-synchronised output keeps the lines of parallel cells apart
    sys.stderr.write(text + "\n")
    sys.stderr.flush()


def characterise_cell(job, folder: Path):
    """One cell in one worker: direct leakage of every state, then every arc in one loaded circuit."""
    library, cell_name, build, pdk_root = job
    build = Path(build)
    header = kit.read_header(library.liberty)
    models, section = kit.models(pdk_root)
    cell = netlist.read_cell(library, cell_name)
    setting = decks.kit_setting(models, section, netlist_file(build, library, cell), header.temperature,
                                header.voltage)
    cache = Cache(build / "cache")
    # a folder of the cell's own, since make runs several one-worker targets side by side
    folder = Path(folder) / cell.name
    states_power = leakage.direct(cell, setting, folder / "state", cache)
    progress(f"{cell.name}: {len(states_power)} states")
    (output,) = cell.outputs
    runner = timing.ArcRunner(cell, output, setting, header, folder / "arc", cache)
    sensitised = [(arc, dict(side)) for arc in states.arcs(cell) for side in arc.side_states]
    arcs = []
    capacitance = {}
    for number, (arc, side) in enumerate(sensitised, 1):
        when = states.when(side) if len(arc.side_states) > 1 else ""
        tables = timing.characterise(runner, arc.pin, side, when, arc.sense, drive(cell.name))
        arcs.append(tables)
        rise, fall = capacitance.get(arc.pin, (0.0, 0.0))
        capacitance[arc.pin] = (max(rise, tables.rise_capacitance), max(fall, tables.fall_capacitance))
        progress(f"{cell.name}: arc {number} of {len(sensitised)}, {arc.pin} to {output}"
                 f"{' when ' + when if when else ''}, {tables.points} points, "
                 f"grid {len(tables.slews)} x {len(tables.loads)}")
    model = liberty.CellModel(cell.name, kit.area(library, cell.name), cell.inputs, output,
                              netlist.function(cell), states_power, arcs, capacitance)
    text = liberty.write_cell(model, header)
    target = cell_folder(build, library, header) / f"{cell.name}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(target)
    worst = {name: max(arc.between_share.get(name, 0.0) for arc in arcs) for name in timing.TABLES}
    return cell.name, target, len(states_power), len(arcs), worst, runner.stalls

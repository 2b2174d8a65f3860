import argparse
import os
import re
import sys
from pathlib import Path

from elvt import decks, device, kit, leakage, liberty, netlist, pool, proof, states, timing
from elvt.engine import Cache, EngineError

DEFAULT_KIT = "sky130hd"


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


def characterise_cell(job, folder: Path):
    """One cell in one worker: direct leakage of every state, then every arc in one loaded circuit."""
    kit_name, cell_name, build, pdk_root = job
    build = Path(build)
    library = kit.resolve(kit_name, pdk_root)
    header = kit.read_header(library.liberty)
    models, section = kit.models(pdk_root)
    cell = netlist.read_cell(library, cell_name)
    setting = decks.kit_setting(models, section, netlist_file(build, library, cell), header.temperature,
                                header.voltage)
    cache = Cache(build / "cache")
    # a folder of the cell's own, since make runs several one-worker targets side by side
    folder = Path(folder) / cell.name
    states_power = leakage.direct(cell, setting, folder / "state", cache)
    (output,) = cell.outputs
    runner = timing.ArcRunner(cell, output, setting, header, folder / "arc", cache)
    arcs = []
    capacitance = {}
    for arc in states.arcs(cell):
        sides = [dict(side) for side in arc.side_states]
        for side in sides:
            when = states.when(side) if len(sides) > 1 else ""
            tables = timing.characterise(runner, arc.pin, side, when, arc.sense, drive(cell.name))
            arcs.append(tables)
            rise, fall = capacitance.get(arc.pin, (0.0, 0.0))
            capacitance[arc.pin] = (max(rise, tables.rise_capacitance), max(fall, tables.fall_capacitance))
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


def command_leak(arguments) -> int:
    library = kit.resolve(arguments.kit, arguments.pdk_root)
    header = kit.read_header(library.liberty)
    kit.models(arguments.pdk_root)
    if arguments.cell:
        name = kit.full_name(library, arguments.cell)
        if name not in kit.netlist_cells(library):
            raise kit.KitError(f"{name} is not in {library.netlist}")
        cells = [name]
    else:
        cells = kit.read_cell_list(arguments.cells, library)
    # read and check every cell before any simulation, so that a bad list writes nothing
    for name in cells:
        cell = netlist.read_cell(library, name)
        if len(cell.outputs) != 1:
            raise kit.KitError(f"{name}: elvt characterises cells with one output, this has {cell.outputs}")
        netlist.check_function(cell, library)
        kit.area(library, name)
    build = Path(arguments.build)
    jobs = [(arguments.kit, name, str(build.resolve()), arguments.pdk_root) for name in cells]
    for name, target, state_count, arc_count, worst, stalls in pool.run(characterise_cell, jobs, build, arguments.jobs):
        between = ", ".join(f"{key} {value:.2f}" for key, value in worst.items())
        print(f"{name}: {state_count} states, {arc_count} arcs, {stalls} stalled transient runs run again, "
              f"worst lookup error between points as a share of {timing.BETWEEN_PCT}% or {timing.BETWEEN_PS} ps: "
              f"{between} -> {target}")
    return 0


def command_merge(arguments) -> int:
    library = kit.resolve(arguments.kit, arguments.pdk_root)
    header = kit.read_header(library.liberty)
    folder = cell_folder(Path(arguments.build), library, header)
    names = kit.read_cell_list(arguments.cells, library) if arguments.cells else None
    files = sorted(folder.glob("*.lib")) if names is None else [folder / f"{name}.lib" for name in names]
    missing = [str(path) for path in files if not path.exists()]
    if missing or not files:
        raise kit.KitError(f"no cell Liberty at {', '.join(missing) or folder}")
    name = f"{library.name}__{corner_name(header)}"
    text = liberty.merge_files(header, name, files)
    target = Path(arguments.output) if arguments.output else Path(arguments.build) / "lib" / f"{name}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{len(files)} cells -> {target}")
    return 0


def command_proof(arguments) -> int:
    if arguments.what == "states":
        return proof.states_command(arguments)
    raise kit.KitError(f"proof {arguments.what} is not built yet; see signoff/pending")


def command_sweep(arguments) -> int:
    name = device.device_name(arguments.device)
    library = kit.resolve(arguments.kit, arguments.pdk_root)
    models, section = kit.models(arguments.pdk_root)
    reverse = device.bias_list(arguments.vsb)
    cells = kit.read_cell_list(arguments.cells, library)
    flavour = device.read_device(name, kit.model_section(models, section))
    plan = device.plan(flavour, arguments.l_sweep, reverse, arguments.vbs_fwd,
                       device.cell_geometries(library, cells, name))
    build = Path(arguments.build)
    outcomes = device.sweep(plan, build, arguments.pdk_root, arguments.jobs)
    target, index = device.write(plan, outcomes, build / "sweep")
    per_geometry = len(plan.vsb) * len(plan.vds)
    bias = min(value for value in plan.vsb if value >= 0)
    print(f"{name}: {plan.points} points, Vsb {', '.join(f'{value:g}' for value in plan.vsb)} V, "
          f"Vds {', '.join(f'{value:g}' for value in plan.vds)} V")
    print(f"{'W um':>6} {'L um':>6} {'points':>7} {'failed':>7} {'Ioff A (Vgs 0, Vds 1.8, Vsb ' + f'{bias:g})':>32}")
    failed = 0
    for outcome in outcomes:
        off = device.off_current(outcome, plan)
        lost = per_geometry - outcome.simulated - outcome.cached
        failed += outcome.failure is not None
        print(f"{outcome.geometry.width:6g} {outcome.geometry.length:6g} {per_geometry:7d} {lost:7d} "
              f"{'-' if off is None else f'{off:.3e}':>32}")
    simulated = sum(outcome.simulated for outcome in outcomes)
    cached = sum(outcome.cached for outcome in outcomes)
    print(f"{simulated} simulated, {cached} from the cache -> {target}, {index}")
    for outcome in outcomes:
        if outcome.failure is not None:
            where = outcome.failure
            print(f"elvt: {name} {outcome.geometry.label()} Vds {where['vds']:g} Vsb {where['vsb']:g}: "
                  f"{where['message']}; {outcome.not_run} further points of this size not run", file=sys.stderr)
    return 1 if failed else 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="elvt", description="Threshold, leakage and timing characterisation")
    top.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    top.add_argument("--build", default="build", help="build folder (default: build)")
    commands = top.add_subparsers(dest="command", required=True)

    leak = commands.add_parser("leak", help="per-state leakage and NLDM timing of a cell list, one Liberty a cell")
    chosen = leak.add_mutually_exclusive_group(required=True)
    chosen.add_argument("--cells", help="cell list, one cell a line")
    chosen.add_argument("--cell", help="one cell")
    leak.add_argument("--kit", default=DEFAULT_KIT)
    leak.add_argument("--jobs", type=int, default=None, help="worker processes (default: the core count)")
    leak.set_defaults(run=command_leak)

    merge = commands.add_parser("merge", help="merge the cells' Liberty with the header read from the kit")
    merge.add_argument("--kit", default=DEFAULT_KIT)
    merge.add_argument("--cells", default=None, help="cell list (default: every cell file)")
    merge.add_argument("--output", default=None)
    merge.set_defaults(run=command_merge)

    check = commands.add_parser("proof", help="compare written figures with fresh ngspice runs")
    check.add_argument("what", choices=["states"])
    check.add_argument("--cell", required=True)
    check.add_argument("--liberty", required=True)
    check.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    check.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    check.add_argument("--jobs", type=int, default=None)
    check.set_defaults(run=command_proof)

    devices = commands.add_parser("sweep", help="Id(Vgs) of one device over lengths, drain and body biases")
    devices.add_argument("--device", required=True, help="e.g. sky130_fd_pr__nfet_01v8")
    devices.add_argument("--l-sweep", action="store_true", help="the lengths from the minimum to 1 um")
    devices.add_argument("--vsb", default="0,0.6", help="reverse body biases, V (default: 0,0.6)")
    devices.add_argument("--vbs-fwd", type=float, default=0.45, help="largest forward body bias, V (default: 0.45)")
    devices.add_argument("--cells", default="tests/cases/first_cells.txt", help="cells whose transistor sizes "
                         "join the sweep (default: tests/cases/first_cells.txt)")
    devices.add_argument("--kit", default=DEFAULT_KIT)
    devices.add_argument("--jobs", type=int, default=None, help="worker processes (default: the core count)")
    devices.set_defaults(run=command_sweep)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kit.KitError, EngineError, proof.ProofError, ValueError) as error:
        print(f"elvt: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

import sys
import time
from pathlib import Path

from elvt import decks, flow, kit, netlist, pool, states, timing
from elvt.engine import Cache

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1")
CONTROLS = {control.name: control for control in (timing.FIXED, timing.EDGES, timing.FINE)}
# corners, edge centres and centre of the grid, so the smallest and the largest load at three slews
CHECK_SLEWS = (timing.SLEWS_NS[0], timing.SLEWS_NS[5], timing.SLEWS_NS[-1])
CHECK_LOADS = (timing.LOADS_PF_DRIVE_1[0], timing.LOADS_PF_DRIVE_1[5], timing.LOADS_PF_DRIVE_1[-1])


def arc_points(task, folder: Path):
    cell_name, pin, side, control_name, points, build = task
    library = kit.resolve("sky130hd")
    header = kit.read_header(library.liberty)
    cell = netlist.read_cell(library, cell_name)
    models, section = kit.models()
    path = flow.netlist_file(Path(build), library, cell)
    setting = decks.kit_setting(models, section, path, header.temperature, header.voltage)
    (output,) = cell.outputs
    runner = timing.ArcRunner(cell, output, setting, header, Path(folder) / f"{cell_name}_{pin}_{control_name}",
                              Cache(None), CONTROLS[control_name])
    began = time.perf_counter()
    results = [runner.point(pin, dict(side), slew, load) for slew, load in points]
    return results, time.perf_counter() - began, runner.stalls, runner.session.simulations


def main(build: Path) -> None:
    arcs = []
    for name in CELLS:
        cell = netlist.read_cell(kit.resolve("sky130hd"), name)
        scale = flow.drive(name)
        for arc in states.arcs(cell):
            arcs.append((name, arc.pin, arc.side_states[0], scale))
    grid = [(slew, load) for slew in timing.SLEWS_NS for load in timing.LOADS_PF_DRIVE_1]
    check = [(slew, load) for slew in CHECK_SLEWS for load in CHECK_LOADS]
    tasks = []
    for name, pin, side, scale in arcs:
        for control in ("fixed", "edges"):
            tasks.append((name, pin, side, control, [(slew, load * scale) for slew, load in grid], str(build)))
        for control in ("fixed", "edges", "fine"):
            tasks.append((name, pin, side, control, [(slew, load * scale) for slew, load in check], str(build)))
    done = pool.run(arc_points, tasks, build / "benchmarks" / "points")
    speed = {"fixed": [0, 0.0, 0, 0], "edges": [0, 0.0, 0, 0]}
    checked = {}
    for task, (results, seconds, stalls, runs) in zip(tasks, done):
        name, pin, _, control, points, _ = task
        if len(points) == len(grid):
            total = speed[control]
            total[0] += len(points)
            total[1] += seconds
            total[2] += stalls
            total[3] += runs
            print(f"{name} {pin} {control}: {len(points)} points in {seconds:.1f} s, {runs} transient runs, "
                  f"{stalls} stalled", file=sys.stderr)
        else:
            checked[(name, pin, control)] = results
    time_unit = kit.read_header(kit.resolve("sky130hd").liberty).time_seconds
    worst = {}
    for name, pin, _, _ in arcs:
        for control in ("fixed", "edges"):
            for position, (point, reference) in enumerate(zip(checked[(name, pin, control)],
                                                                checked[(name, pin, "fine")])):
                for table, share in timing.step_change(point, reference, time_unit).items():
                    key = (control, "delay" if table.startswith("cell") else "slew")
                    if share > worst.get(key, (0.0,))[0]:
                        worst[key] = (share, f"{name} {pin} {table} at slew {check[position][0]:g} load "
                                             f"{check[position][1]:g} x drive")
    for control in ("fixed", "edges"):
        points, seconds, stalls, runs = speed[control]
        print(f"points_per_second_per_core_{control} = {points / seconds:.4g}")
        print(f"transient_runs_{control} = {runs}")
        print(f"stalled_runs_{control} = {stalls}")
    print(f"speed_ratio = {(speed['edges'][0] / speed['edges'][1]) / (speed['fixed'][0] / speed['fixed'][1]):.4g}")
    for control in ("fixed", "edges"):
        for kind in ("delay", "slew"):
            share, where = worst[(control, kind)]
            print(f"worst_{kind}_share_{control} = {share:.4g}")
            print(f"  at {where}", file=sys.stderr)
    print(f"step_share_bound = {timing.STEP_SHARE}")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build").resolve())

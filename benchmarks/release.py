import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from elvt import device, pool

KITS = ("sky130hd", "sky130hdll")
RELEASE = "release.txt"
# a drive-4 cell with the most arcs of the list, timed alone from an empty cache
DRIVE_FOUR = ("sky130hd", "o22ai_4")
ARC_POINTS = re.compile(r"arc \d+ of \d+, .*: (\d+) points, grid")
SWEEP_POINTS = re.compile(r"^(\d+) simulated, (\d+) from the cache", re.MULTILINE)


def elvt(build: Path, *arguments: str) -> tuple[float, str, str]:
    began = time.perf_counter()
    done = subprocess.run([sys.executable, "-m", "elvt.cli", "--build", str(build), *arguments],
                          capture_output=True, text=True)
    seconds = time.perf_counter() - began
    if done.returncode:
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit(f"elvt {' '.join(arguments)} exited with {done.returncode}")
    return seconds, done.stdout, done.stderr


def steps(build: Path, jobs: int, again: bool) -> list[tuple[str, float, int, int]]:
    """Each step of the release list as (name, seconds, points simulated, points read from the cache). A leak run
    prints its points without the split, so a second run over the same folder counts them all as read."""
    found = []
    lists = [word for kit in KITS for word in ("--cells", RELEASE, "--kit", kit)]
    for flavour in device.FLAVOURS:
        seconds, out, _ = elvt(build, "sweep", "--device", device.netlist.DEVICE_PREFIX + flavour, "--l-sweep",
                               "--vbs-fwd", "0.45", *lists, "--jobs", str(jobs))
        simulated, cached = map(int, SWEEP_POINTS.search(out).groups())
        found.append((f"sweep {flavour}", seconds, simulated, cached))
    seconds, _, _ = elvt(build, "fit")
    found.append(("fit", seconds, 0, 0))
    for kit in KITS:
        seconds, _, err = elvt(build, "leak", "--kit", kit, "--cells", RELEASE, "--jobs", str(jobs), "--sigma-l", "5%")
        points = sum(int(count) for count in ARC_POINTS.findall(err))
        found.append((f"leak {kit}", seconds, 0, points) if again else (f"leak {kit}", seconds, points, 0))
        seconds, _, _ = elvt(build, "merge", "--kit", kit, "--cells", RELEASE)
        found.append((f"merge {kit}", seconds, 0, 0))
    return found


def report(title: str, found: list, jobs: int) -> None:
    """A leak step's points are its arc points, two transient runs each, simulated on the first pass and read from
    the cache on the second; a sweep step's are its dc sweeps of 211 gate steps, split by the sweep's own count."""
    print(title)
    print(f"{'step':<26} {'seconds':>9} {'points':>9} {'cached':>9} {'points/s/core':>14}")
    for name, seconds, points, cached in found:
        rate = f"{(points + cached) / seconds / jobs:14.1f}" if points + cached else f"{'-':>14}"
        print(f"{name:<26} {seconds:9.1f} {points:9d} {cached:9d} {rate}")
    print(f"{'total':<26} {sum(item[1] for item in found):9.1f}")


def main(build: Path) -> None:
    jobs = pool.default_jobs()
    folder = build / "benchmarks" / "release"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    report(f"release list, empty cache, {jobs} cores", steps(folder, jobs, False), jobs)
    report(f"release list, full cache, {jobs} cores", steps(folder, jobs, True), jobs)
    alone = build / "benchmarks" / "drive_four"
    shutil.rmtree(alone, ignore_errors=True)
    alone.mkdir(parents=True)
    (alone / "fit").symlink_to((folder / "fit").resolve(), target_is_directory=True)
    kit, cell = DRIVE_FOUR
    seconds, _, err = elvt(alone, "leak", "--kit", kit, "--cell", cell, "--jobs", str(jobs))
    points = sum(int(count) for count in ARC_POINTS.findall(err))
    print(f"{kit} {cell} alone, empty cache, {jobs} cores: {seconds:.1f} s, {points} arc points, "
          f"{points / seconds / jobs:.1f} points/s/core")


if __name__ == "__main__":
    os.environ.setdefault("PYTHONPATH", str(Path(__file__).resolve().parents[1] / "src"))
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build").resolve())

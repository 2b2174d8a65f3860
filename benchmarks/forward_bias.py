import sys
from pathlib import Path

import numpy as np

from elvt import device, kit, netlist, pool

FORWARD_STEP = 0.05
FORWARD_STEPS = 18
THRESHOLD_CURRENT = 100e-9
JOBS = 2


def main(build: str = "build") -> None:
    folder = Path(build).resolve() / "benchmarks" / "forward_bias"
    # forward bias goes in as negative Vsb
    vsb = tuple(round(-step * FORWARD_STEP, 6) + 0.0 for step in range(FORWARD_STEPS + 1))
    lines = kit.model_section(*kit.models())
    flavours = [device.read_device(netlist.DEVICE_PREFIX + flavour, lines) for flavour in device.FLAVOURS]
    work = [(flavour, (device.Geometry(device.WIDTH, flavour.minimum_length(device.WIDTH)),), vsb,
             device.DRAIN_VOLTAGES, str(folder), None) for flavour in flavours]
    results = pool.run(device.run_geometries, work, folder, JOBS)
    gate = int(np.flatnonzero(device.GATE_VOLTAGES == 0)[0])
    print(f"{'device':<14} {'Vbs V':>6} {'Vds V':>6} {'ibs A':>10} {'channel A':>10} {'criterion A':>11} "
          f"{'ibs/channel':>11} {'ibs/criterion':>13}")
    largest = []
    for flavour, (outcome,) in zip(flavours, results):
        if outcome.values is None:
            raise SystemExit(f"{flavour.name} {outcome.geometry.label()}: {outcome.failure}")
        criterion = THRESHOLD_CURRENT * outcome.geometry.width / outcome.geometry.length
        under = []
        for bias_index, bias in enumerate(vsb):
            ibs = outcome.values["ibs"][bias_index, :, gate]
            channel = outcome.values["channel"][bias_index, :, gate]
            for drain_index, drain in enumerate(device.DRAIN_VOLTAGES):
                print(f"{flavour.name.removeprefix(netlist.DEVICE_PREFIX):<14} {0.0 - bias:6.2f} {drain:6.2f} "
                      f"{ibs[drain_index]:10.3e} {channel[drain_index]:10.3e} {criterion:11.3e} "
                      f"{ibs[drain_index] / channel[drain_index]:11.3e} {ibs[drain_index] / criterion:13.3e}")
            under.append(bool(np.all(np.abs(ibs) < criterion)))
        if not under[0]:
            raise SystemExit(f"{flavour.name}: ibs at Vgs = 0 exceeds {criterion:.3e} A even at Vbs = 0")
        # the largest bias of the unbroken run from 0 V
        below = 0.0 - (vsb[under.index(False) - 1] if False in under else vsb[-1])
        largest.append(below)
        print(f"{flavour.name}: ibs at Vgs = 0 under {criterion:.3e} A at every Vds up to Vbs = {below:.2f} V")
    print(f"forward limit of the four flavours = {min(largest):.2f} V, "
          f"device.FORWARD_LIMIT = {device.FORWARD_LIMIT:g} V")
    if abs(min(largest) - device.FORWARD_LIMIT) > 1e-9:
        raise SystemExit("the measured forward limit is not device.FORWARD_LIMIT")


if __name__ == "__main__":
    main(*sys.argv[1:])

"""Q-to-I phase per DTC code from the sweep that benches/dtc.sp writes."""

import os
import pathlib
import sys

import numpy as np

from decal.iqphase import iq_phase, unwrap
from decal.spice import load_wrdata

FREQUENCY = 2.4e9
BITS = [f"c{bit}" for bit in range(8)]


def code_windows(data):
    """(code, start, stop) of every stretch where the code bits hold still for a period or more."""
    threshold = 0.5 * max(data[bit].max() for bit in BITS)
    codes = sum((data[bit] > threshold).astype(int) << index for index, bit in enumerate(BITS))
    edges = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate([[0], edges])
    stops = np.concatenate([edges, [len(codes)]])
    time = data["time"]
    return [(int(codes[a]), time[a], time[b - 1]) for a, b in zip(starts, stops)
            if time[b - 1] - time[a] > 1 / FREQUENCY]


def sweep_phases(data, periods=1):
    """Phase at each code 0 to 255, over the last PERIODS whole periods of its window."""
    windows = code_windows(data)
    if [code for code, _, _ in windows] != list(range(256)):
        raise ValueError("the sweep does not step through codes 0 to 255 in order")
    time = data["time"]
    phases = []
    for _, start, stop in windows:
        begin = stop - (periods + 0.05) / FREQUENCY
        if begin < start:
            raise ValueError("a code window is shorter than the measuring window")
        inside = (time >= begin) & (time <= stop)
        phases.append(iq_phase(time[inside], data["loi"][inside], data["loq"][inside], FREQUENCY))
    return unwrap(phases)


def figures(phases):
    """Judged figures of a 256-code phase sweep in degrees.

    A step backwards counts by its size, so a non-monotonic code shows in step_max_deg.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (256,) or not np.all(np.isfinite(phases)):
        raise ValueError("a sweep needs 256 finite phases")
    steps = np.diff(phases)
    return {
        "range_margin_deg": min(phases[255] - 90, 90 - phases[0]),
        "step_max_deg": float(np.abs(steps).max()),
        "step_min_deg": float(steps.min()),
        "phase_msb_deg": float(phases[128]),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = load_wrdata(folder / "dtc_sweep.txt", ["loi", "loq"] + BITS)
    phases = sweep_phases(data)
    np.savetxt(folder / "dtc_phases.txt", phases, fmt="%.4f")
    for name, value in figures(phases).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())

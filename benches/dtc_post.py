"""Q-to-I phase per DTC code from the sweep that benches/dtc.sp writes."""

import os
import pathlib
import sys

import numpy as np

from decal.iqphase import phase_before, unwrap
from decal.spice import load_wrdata

FREQUENCY = 2.4e9
BITS = [f"c{bit}" for bit in range(8)]
AGREEMENT_DEG = 0.1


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


def sweep_phases(data):
    """Phase at each code 0 to 255 over its last whole period, and how far it moved from the
    period before.

    Each code is held until two successive periods agree within AGREEMENT_DEG, so that a phase
    read before the bank has settled (a plate still pumping after its switch opened) fails the
    bench instead of passing as a step.
    """
    windows = code_windows(data)
    if [code for code, _, _ in windows] != list(range(256)):
        raise ValueError("the sweep does not step through codes 0 to 255 in order")
    time = data["time"]
    last, before = [], []
    for _, start, stop in windows:
        if stop - 2 / FREQUENCY < start:
            raise ValueError("a code is held for less than two periods")
        last.append(phase_before(time, data["loi"], data["loq"], FREQUENCY, stop))
        before.append(phase_before(time, data["loi"], data["loq"], FREQUENCY, stop - 1 / FREQUENCY))
    last, before = unwrap(last), unwrap(before)
    moved = np.abs((last - before + 180) % 360 - 180)
    return last, float(moved.max()), int(moved.argmax())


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
    phases, moved, code = sweep_phases(data)
    np.savetxt(folder / "dtc_phases.txt", phases, fmt="%.4f")
    print(f"window_disagreement_deg = {moved:.4f}")
    if moved > AGREEMENT_DEG:
        print(f"dtc: code {code} moved {moved:.3f} deg between its last two periods, so it was "
              "read before it settled", file=sys.stderr)
        return 1
    for name, value in figures(phases).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

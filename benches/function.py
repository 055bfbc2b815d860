"""Whole DECAL from enable: the search logic in Icarus calibrates the transistors, then detection."""

import sys

import numpy as np

from decal import detection, spice

EN_RISE = 40e-9
DETECT_START = 0.79e-6      # DONE is due 0.72 us after EN at 32 MHz


def main():
    context = spice.signoff_context()
    result = detection.run_detection(context, logic=True, start=DETECT_START, en_rise=EN_RISE,
                                     name="function")
    waves = result["waves"]
    time = waves["time"]
    vdd = context["vdd"]

    # the search must have finished before the detection states began
    high = np.nonzero(waves["done"] > vdd / 2)[0]
    if high.size == 0 or time[high[0]] > DETECT_START:
        raise spice.SimulationError("DONE did not rise before the detection states")
    before = time < DETECT_START
    if np.any(waves["done"][high[0]:][time[high[0]:] < DETECT_START] < vdd / 2):
        raise spice.SimulationError("DONE fell again before the detection states")
    code = sum(1 << bit for bit in range(8) if waves[f"code{bit}"][before][-1] > vdd / 2)

    print(f"code = {code}")
    print(f"done_us = {(time[high[0]] - EN_RISE) * 1e6:.4g}")
    detection.report(result, context["folder"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)

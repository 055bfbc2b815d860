"""IQ calibration at the signoff corner: comparator flips and phase error at the settled code."""

import sys

from decal import iqcal, spice


def main():
    context = spice.signoff_context()
    result = iqcal.calibrate(context)
    for step in result["results"]:
        print(f"# code {step['code']} from {step['from']} ({step['kind']}): DEC {step['dec']}, "
              f"vxn - vx {1e3 * step['vxn_minus_vx']:.2f} mV")
    print(f"center_code = {result['center']}")
    print(f"center_phase_deg = {result['center_phase_deg']:.3f}")
    print(f"settled_code = {result['code']}")
    print(f"windows = {result['windows']}")
    print(f"offset_from_gates_codes = {result['code'] - result['center']}")
    print(f"flips = {result['flips']}")
    print(f"phase_error_deg = {abs(result['phase_deg'] - 90):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"iqcal: {error}", file=sys.stderr)
        sys.exit(1)

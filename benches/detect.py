"""Detected Gamma at the settled code: zero, CAL and four loads at |Gamma| 0.5, on transistors."""

import os
import sys

from decal import detection, iqcal, spice


def main():
    # signoff keeps the bench's output in its log, which make sim follows as it grows
    sys.stdout.reconfigure(line_buffering=True)
    context = spice.signoff_context()
    spice.progress(f"detect at {context['corner']}: the settled code first")

    # the comparator's settled code from a short decision run: three codes, no jump slot
    code, iq_phase, decisions = iqcal.settle_code(context, jump=False, half_width=1)
    print(f"code = {code}")
    print(f"iq_phase_deg = {iq_phase:.4g}")

    result = detection.run_detection(context, code=code)
    detection.report(result, context["folder"])

    # single samples in place of window means, for an ADC that does not average (not a row)
    sampled = detection.one_phase(result)
    for name, value in sampled.items():
        print(f"{name} = {value:.4g}")

    # The logic's share comes from its routed netlist, because d_cosim draws no current.
    # The power row binds at nominal tt alone, so the logic runs only there. signoff gives a
    # mismatch sample a numbered seed and leaves the seed empty in the nominal run.
    nominal = not os.environ.get("SIGNOFF_SEED", "none").isdigit()
    if context["corner"] == "tt" and nominal:
        logic_uw = detection.logic_power_uw(context)
        print(f"logic_power_uw = {logic_uw:.4g}")
        print(f"power_mw = {result['analog_power_mw'] + logic_uw / 1000:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"detect: {error}", file=sys.stderr)
        sys.exit(1)

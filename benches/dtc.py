"""DTC range and steps from static codes: codes 0 and 255, the low bits and the upper carries."""

import math
import os
import pathlib
import sys

import numpy as np

from decal import spice
from decal.iqphase import phase_before, unwrap

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
BITS = 8
TOP = 2**BITS - 1
AGREEMENT_DEG = 0.1

# hold plan, in LO periods
START = 12
WINDOWS = 2
SETTLE = 2

EDGE = 50e-12
STEP = 2e-12
MAX_STEP = 10e-12
CODE_COLUMNS = [f"c{bit}" for bit in range(BITS)]


def step_pairs():
    """Adjacent codes whose steps the bench measures: 0 to 32, and every carry into bits 5 to 7."""
    pairs = {(code, code + 1) for code in range(32)}
    for bit in (5, 6, 7):
        for base in range(0, TOP + 1, 2 ** (bit + 1)):
            below = base + 2**bit - 1
            pairs.add((below, below + 1))
    return sorted(pairs)


def code_list(full=False):
    """Codes in the order they are entered, always ascending."""
    if full:
        return list(range(TOP + 1))
    codes = {0, TOP}
    for pair in step_pairs():
        codes.update(pair)
    return sorted(codes)


def requested_codes(asked):
    """The plan's codes, or all of them when signoff sim is given --at codes=256."""
    if not asked:
        return code_list()
    if float(asked) != TOP + 1:
        raise ValueError(f"codes = {asked}: the bench runs its own plan, or all {TOP + 1} codes")
    return code_list(full=True)


def settle_periods(previous, code):
    """Periods a code is held before its two windows.

    A code change disturbs the chain by about the bank weight that switches (code XOR previous,
    so a carry counts every bit it clears). Once the disturbance reaches the outputs it shrank by
    a factor of four or more a period at tt and ff_cold, so each factor of four in the switched
    weight gets one period more.
    """
    if previous is None:
        return START
    switched = previous ^ code
    if not switched:
        raise ValueError(f"code {code} is entered from itself")
    return SETTLE + math.ceil(math.log2(switched) / 2)


def schedule(codes):
    """(code, stop) for each code in turn; its windows are the WINDOWS periods that end at stop."""
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("a plan needs codes, each entered once")
    if any(not 0 <= code <= TOP for code in codes):
        raise ValueError(f"a code lies outside 0 to {TOP}")
    plan, time, previous = [], 0.0, None
    for code in codes:
        time += (settle_periods(previous, code) + WINDOWS) * PERIOD
        plan.append((code, time))
        previous = code
    return plan


def code_source(bit, plan, vdd):
    """PWL of one code bit, which steps with an EDGE ramp where each code's hold ends."""
    level = (plan[0][0] >> bit) & 1
    points = [f"0 {level * vdd:g}"]
    for (_, stop), (code, _) in zip(plan, plan[1:]):
        new = (code >> bit) & 1
        if new != level:
            points += [f"{stop:.6e} {level * vdd:g}", f"{stop + EDGE:.6e} {new * vdd:g}"]
            level = new
    return f"Vc{bit} c{bit} 0 pwl({' '.join(points)})"


def deck(context, plan):
    vdd = context["vdd"]
    netlist = pathlib.Path(context["netlist"]).read_text().lower()
    lines = [f"DTC phase at {len(plan)} static codes",
             f".include {context['header']}", f".include {context['netlist']}"]
    if ".subckt sg13g2_buf_4" not in netlist:
        lines.append(f".include {spice.STDCELL_SPICE}")

    # trap at a 10 ps step read the per-code phases of gear at 5 ps within 0.2 degree
    lines += [".option num_threads=1", ".options method=trap reltol=1e-3", ""]

    lines += ["* supplies, bench drivers on their own rail",
              f"Vdd vdd 0 {vdd}", f"Vdrv vdrv 0 {vdd}", f"Ven en 0 {vdd}", "",
              "* 2.4 GHz clock through a kit buffer",
              f"Vck ck0 0 pulse(0 {vdd} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
              "Xck clk ck0 vdrv 0 sg13g2_buf_4", "",
              "* code bits"]
    lines += [code_source(bit, plan, vdd) for bit in range(BITS)]
    lines += ["", "Xdtc clk en c0 c1 c2 c3 c4 c5 c6 c7 loi loib loq loqb vdd 0 dtc", "",
              "* LO lines loaded by the real phase detector and mixer on their own supply",
              f"Vload vload 0 {vdd}", f"Vmid mid 0 {vdd / 2}",
              "Xpd loi loib loq loqb en vx vxn vload 0 pd",
              "Xmix rfi rfq loi loib loq loqb en ifip ifin ifqp ifqn vload 0 mixer"]
    lines += [f"R{port} {port} mid 10k" for port in ("rfi", "rfq", "ifip", "ifin", "ifqp", "ifqn")]
    lines += [f"Cw{line} {line} 0 10f" for line in ("loi", "loib", "loq", "loqb")]

    saves = ["v(loi)", "v(loq)"] + [f"v({bit})" for bit in CODE_COLUMNS]
    stop = plan[-1][1] + EDGE
    lines += ["", ".control", f"save {' '.join(saves)} i(vdd)",
              f"tran {STEP:g} {stop:.6e} 0 {MAX_STEP:g}",
              f"wrdata dtc_codes.txt {' '.join(saves)}",
              "meas tran idd avg i(vdd) from=5n",
              f"let dtc_power_mw = -1e3*idd*{vdd}",
              "echo dtc_power_mw = $&dtc_power_mw",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_phases(data, plan):
    """Phase of each code over its last period, and how far it moved from the period before.

    The code bits must read the planned code over both windows, so a file that was cut short
    or holds other codes fails here.
    """
    time = data["time"]
    threshold = 0.5 * max(data[bit].max() for bit in CODE_COLUMNS)
    if not threshold > 0:
        raise ValueError("the code bits never rise")
    read = sum((data[bit] > threshold).astype(int) << index for index, bit in enumerate(CODE_COLUMNS))
    last, before = [], []
    for code, stop in plan:
        inside = (time >= stop - WINDOWS * PERIOD) & (time <= stop)
        if np.count_nonzero(inside) < 2 or np.any(read[inside] != code):
            raise ValueError(f"the code bits do not hold code {code} over its windows")
        last.append(phase_before(time, data["loi"], data["loq"], FREQUENCY, stop))
        before.append(phase_before(time, data["loi"], data["loq"], FREQUENCY, stop - PERIOD))
    last, before = unwrap(last), unwrap(before)
    moved = np.abs((last - before + 180) % 360 - 180)
    return [code for code, _ in plan], last, moved


def figures(codes, phases):
    """Range margin from codes 0 and 255, and the steps over every adjacent pair measured.

    A step backwards counts by its size, so a non-monotonic carry shows in step_max_deg.
    """
    phases = np.asarray(phases, dtype=float)
    if len(codes) != len(phases) or len(set(codes)) != len(codes):
        raise ValueError("each code needs exactly one phase")
    if not np.all(np.isfinite(phases)):
        raise ValueError("a phase is not finite")
    phase = dict(zip(codes, phases))
    if 0 not in phase or TOP not in phase:
        raise ValueError(f"codes 0 and {TOP} are both needed for the range")
    steps = {code: phase[code + 1] - phase[code] for code in sorted(phase) if code + 1 in phase}
    if not steps:
        raise ValueError("no two adjacent codes were measured")
    largest = max(steps, key=lambda code: abs(steps[code]))
    return {
        "range_margin_deg": float(min(phase[TOP] - 90, 90 - phase[0])),
        "step_max_deg": float(abs(steps[largest])),
        "step_max_code": largest,
        "step_min_deg": float(min(steps.values())),
        "steps_measured": len(steps),
    }


def settled_figures(codes, phases, moved):
    """The figures, once no code moves more than AGREEMENT_DEG between its two windows.

    The floating off plates keep each code creeping after its windows, so these are early readings.
    """
    moved = np.asarray(moved, dtype=float)
    if len(moved) != len(codes) or not np.all(np.isfinite(moved)):
        raise ValueError("each code needs the movement between its windows")
    worst = int(np.argmax(moved))
    if moved[worst] > AGREEMENT_DEG:
        raise ValueError(f"code {codes[worst]} moved {moved[worst]:.3f} deg between its last two "
                         "periods, so it was read before it settled")
    return figures(codes, phases)


def main():
    context = spice.signoff_context()
    folder = context["folder"]
    plan = schedule(requested_codes(os.environ.get("SIGNOFF_CODES", "")))
    log = spice.run(deck(context, plan), folder, "dtc")
    power = spice.printed(log, "dtc_power_mw")
    if not power > 0:
        raise spice.SimulationError(f"supply power {power} mW is not positive")

    data = spice.load_wrdata(folder / "dtc_codes.txt", ["loi", "loq"] + CODE_COLUMNS)
    codes, phases, moved = code_phases(data, plan)
    table = np.column_stack([codes, phases, moved])
    np.savetxt(folder / "dtc_code_phases.txt", table, fmt=["%d", "%.4f", "%.4f"],
               header="code phase_deg moved_deg")
    if len(codes) == TOP + 1:
        np.savetxt(folder / "dtc_phases.txt", phases, fmt="%.4f")

    print(f"window_disagreement_deg = {np.max(moved):.4f}")
    for name, value in settled_figures(codes, phases, moved).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"dtc_power_mw = {power:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"dtc: {error}", file=sys.stderr)
        sys.exit(1)

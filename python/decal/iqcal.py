"""IQ calibration on transistors: the comparator at preset codes around its own crossing.

We find the code nearest 90 degrees from the IQ phase at the mixer gates, then strobe the
comparator at five codes on the search logic's schedule, each entered from the code that the
binary search tests just before it, and once more after a half-range jump. The window of codes
moves onto the comparator's own crossing, at most twice, and flips are counted over every code
visited.
"""

import pathlib

import numpy as np

from decal import spice
from decal.iqphase import phase_before, unwrap

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
CLK_SYS = 31.25e-9
BITS = 8
TOP = 2**BITS - 1
HALF_RANGE = 2 ** (BITS - 1)

# Bits 7 to 4 last three clocks and the others two, as in the search logic: the code is
# applied on a CLK_SYS edge, STROBE rises on the falling edge half a clock before the bit ends,
# and DEC is read on the edge that ends the bit, where STROBE falls.
LONG_BIT_CLOCKS = 3
SHORT_BIT_CLOCKS = 2
FIRST_LONG_BIT = 4
STROBE_WIDTH = 0.5 * CLK_SYS
READ_DELAY = 0.5 * CLK_SYS
LONG_STROBE_DELAY = LONG_BIT_CLOCKS * CLK_SYS - STROBE_WIDTH

# The entering code is held one clock, with its own strobe in the last half clock, so the
# comparator resets at the same moment as in the search. The entering code is at most a few
# codes from the slot before it, so the phase detector (slow pole at most 8 ns) is within about
# 0.2 degree of it when the tested code goes out, and that difference decays 47 ns more before
# STROBE. A longer hold would cost CPU for nothing.
ENTER_TIME = CLK_SYS

# The pd output is a small difference of averaged XOR pulses, so the integrator's edge timing
# errors show up as offset. Gear at a 50 ps maximum step read vxn - vx 19 mV (almost three
# codes) high at tt, and trapezoidal integration at 12 ps within 0.2 mV of gear at 2 ps, for
# 11% more CPU (design notes, Bench cost). The phase runs use the same setting.
TRAP_STEP = 12e-12

COARSE = [0, 48, 96, 144, 192, 240]
FINE_HALF_WIDTH = 3
SETTLE_PERIODS = 4
LEAD_PERIODS = 10
EDGE = 100e-12

GATES = ["v(xmix.gi)", "v(xmix.gq)"]
DECISION_NODES = ["v(dec)", "v(vx)", "v(vxn)"]


def previous_trial(code):
    """The code that the binary search tests just before it tests CODE.

    The search tests CODE at its lowest set bit b, one step after testing the same prefix
    with bit b + 1 set. The MSB trial (128) comes first, so it has no previous trial.
    """
    if not 0 < code <= TOP:
        raise ValueError(f"code {code} is never a trial of the search")
    low = code & -code
    if low == HALF_RANGE:
        return None
    return (code & ~low) | (low << 1)


def strobe_delay(code):
    """Time from the code to STROBE when the search tests CODE, at its lowest set bit."""
    if not 0 < code <= TOP:
        raise ValueError(f"code {code} is never a trial of the search")
    bit = (code & -code).bit_length() - 1
    clocks = LONG_BIT_CLOCKS if bit >= FIRST_LONG_BIT else SHORT_BIT_CLOCKS
    return clocks * CLK_SYS - STROBE_WIDTH


def search(decide):
    """Codes tried and final code of the binary search, given DECIDE(code) -> DEC."""
    code, trials = 0, []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        trials.append(trial)
        if decide(trial):
            code = trial
    return code, trials


def settled_code(decisions):
    """The code the search ends at, given DEC at a run of consecutive codes.

    Codes below the run are taken to decide 1 (phase under 90 degrees) and codes above it 0.
    """
    if not decisions:
        raise ValueError("no decisions")
    codes = sorted(decisions)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"decisions are not at consecutive codes: {codes}")
    for code, value in decisions.items():
        if value not in (0, 1, True, False):
            raise ValueError(f"decision at code {code} is {value!r}, not 0 or 1")

    def decide(code):
        if code < codes[0]:
            return True
        if code > codes[-1]:
            return False
        return bool(decisions[code])

    return search(decide)[0]


def flips(decisions):
    """How many times a list of decisions, in code order, changes value."""
    values = [bool(value) for value in decisions]
    if len(values) < 2:
        raise ValueError("fewer than two decisions")
    return sum(a != b for a, b in zip(values, values[1:]))


def ordered_decisions(results):
    """Decisions in code order, with the half-range jump's on both sides of its twin.

    A jump that decides unlike its twin so adds exactly two flips, wherever the twin sits,
    and the flips row fails.
    """
    jumps = {r["code"]: r["dec"] for r in results if r["kind"] == "jump"}
    presets = sorted((r for r in results if r["kind"] == "search"), key=lambda r: r["code"])
    if not set(jumps) <= {r["code"] for r in presets}:
        raise ValueError("a half-range jump has no twin among the preset codes")
    ordered = []
    for result in presets:
        if result["code"] in jumps:
            ordered += [jumps[result["code"]], result["dec"], jumps[result["code"]]]
        else:
            ordered.append(result["dec"])
    return ordered


def plan(center, jump=True, half_width=2):
    """Slots of (entering code, tested code, kind): the codes within HALF_WIDTH of CENTER, and
    CENTER again after a half-range jump."""
    slots = []
    for code in range(center - half_width, center + half_width + 1):
        if not 0 < code <= TOP:
            raise ValueError(f"preset code {code} is out of range")
        previous = previous_trial(code)
        slots.append((0 if previous is None else previous, code, "search"))
    if jump:
        start = center - HALF_RANGE if center >= HALF_RANGE else center + HALF_RANGE
        slots.append((start, center, "jump"))
    return slots


def schedule_of(slots):
    """Steps of (time, code, strobe), the time DEC is read in each slot, and the stop time."""
    steps, reads, time = [], [], 0.0
    for entering, code, kind in slots:
        # The half-range jump enters from a code far from the slot before, so it gets a whole
        # long bit, and its tested code is strobed on a long bit's schedule, because only the
        # long bits follow steps of 16 codes and more.
        hold = LONG_STROBE_DELAY + STROBE_WIDTH if kind == "jump" else ENTER_TIME
        delay = LONG_STROBE_DELAY if kind == "jump" else strobe_delay(code)
        steps += [(time, entering, 0), (time + hold - STROBE_WIDTH, entering, 1)]
        time += hold
        steps += [(time, code, 0), (time + delay, code, 1)]
        reads.append(time + delay + READ_DELAY)
        time += delay + STROBE_WIDTH
    return steps, reads, time


def pwl(levels, high):
    """PWL points for a list of (time, 0 or 1), with EDGE-long ramps at each change."""
    last = levels[0][1]
    points = [f"0 {last * high}"]
    for time, level in levels[1:]:
        if level != last:
            points += [f"{time:.5e} {last * high}", f"{time + EDGE:.5e} {level * high}"]
            last = level
    return " ".join(points)


def bench(context, schedule, stop, saves, title, step, largest):
    """A transient deck: dtc, pd, comp and the mixer as LO load, driven on SCHEDULE.

    SCHEDULE is a list of (time, code, strobe) steps. CLK comes through a kit buffer on its
    own supply; STROBE and the code bits come from bench sources behind 200 ohm, which gives
    real edges without the cost of a buffer's devices in every run. The deck integrates with
    the trapezoidal method, in place of the signoff header's gear.
    """
    vdd = context["vdd"]
    netlist = pathlib.Path(context["netlist"]).read_text().lower()
    lines = [title, f".include {context['header']}", f".include {context['netlist']}"]
    if ".subckt sg13g2_buf_4" not in netlist:
        lines.append(f".include {spice.STDCELL_SPICE}")
    lines += [".option method=trap", ".option num_threads=1", "",
              f"Vdd vdd 0 {vdd}", f"Vdrv vdrv 0 {vdd}", f"Ven en 0 {vdd}", f"Vmid mid 0 {vdd / 2}", "",
              f"Vck ck0 0 pulse(0 {vdd} 0 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
              "Xck clk ck0 vdrv 0 sg13g2_buf_4", ""]

    for bit in range(BITS):
        levels = [(time, (code >> bit) & 1) for time, code, _ in schedule]
        lines += [f"Vc{bit} b{bit} 0 pwl({pwl(levels, vdd)})", f"Rb{bit} b{bit} c{bit} 200"]
    levels = [(time, int(strobe)) for time, _, strobe in schedule]
    lines += [f"Vst bst 0 pwl({pwl(levels, vdd)})", "Rst bst strobe 200", ""]

    lines += ["Xdtc clk en c0 c1 c2 c3 c4 c5 c6 c7 loi loib loq loqb vdd 0 dtc",
              "Xpd loi loib loq loqb en vx vxn vdd 0 pd",
              "Xcomp vxn vx strobe en dec vdd 0 comp",
              "Xmix rfi rfq loi loib loq loqb en ifip ifin ifqp ifqn vdd 0 mixer",
              "Cwloi loi 0 10f", "Cwloib loib 0 10f", "Cwloq loq 0 10f", "Cwloqb loqb 0 10f"]
    lines += [f"R{port} {port} mid 10k" for port in ("rfi", "rfq", "ifip", "ifin", "ifqp", "ifqn")]
    lines += ["", ".control", f"save {' '.join(saves)}", f"tran {step:.3e} {stop:.5e} 0 {largest:.3e}",
              f"wrdata result.txt {' '.join(saves)}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def phases_at(context, codes, folder, name):
    """IQ phase at the mixer gates for each code, stepped a few periods apart in one run."""
    step = (SETTLE_PERIODS + 1) * PERIOD
    start = LEAD_PERIODS * PERIOD
    schedule = [(0.0, codes[0], 0)] + [(start + index * step, code, 0) for index, code in enumerate(codes)]
    stop = start + len(codes) * step
    deck = bench(context, schedule, stop, GATES, f"iqcal DTC phase at {len(codes)} codes", 2e-12,
                 TRAP_STEP)
    spice.run(deck, folder, name)
    data = spice.load_wrdata(pathlib.Path(folder) / "result.txt", ["gi", "gq"])
    return [phase_before(data["time"], data["gi"], data["gq"], FREQUENCY, start + (index + 1) * step)
            for index in range(len(codes))]


def nearest_code(context, folder):
    """Code nearest 90 degrees: a coarse sweep, interpolated, then confirmed around the estimate."""
    phases = unwrap(phases_at(context, COARSE, folder, "coarse"))
    if not np.all(np.diff(phases) > 0):
        raise spice.SimulationError(f"DTC phase is not monotonic over {COARSE}: {np.round(phases, 2)}")
    if not phases[0] < 90 < phases[-1]:
        raise spice.SimulationError(f"DTC phase {phases[0]:.1f} to {phases[-1]:.1f} misses 90 degrees")
    guess = int(round(np.interp(90, phases, COARSE)))
    found = {}
    for attempt in range(3):
        fine = [code for code in range(guess - FINE_HALF_WIDTH, guess + FINE_HALF_WIDTH + 1)
                if 0 <= code <= TOP and code not in found]
        found.update(zip(fine, unwrap(phases_at(context, fine, folder, f"fine{attempt}"))))
        codes = sorted(found)
        best = min(codes, key=lambda code: abs(found[code] - 90))
        if best - 2 in found and best + 2 in found or best in (0, TOP):
            return best, found
        guess = best
    raise spice.SimulationError(f"code nearest 90 degrees ({best}) is still at the edge of {codes}")


def decide(context, center, folder, jump=True, name="decide", half_width=2):
    """Comparator decisions at the preset codes, strobed on the search schedule."""
    slots = plan(center, jump, half_width)
    steps, reads, stop = schedule_of(slots)
    deck = bench(context, steps, stop, DECISION_NODES, "iqcal comparator at preset codes",
                 20e-12, TRAP_STEP)
    spice.run(deck, folder, name)
    data = spice.load_wrdata(pathlib.Path(folder) / "result.txt", ["dec", "vx", "vxn"])
    if data["time"][-1] < reads[-1] - 1e-12:
        raise spice.SimulationError(f"decision run stopped at {data['time'][-1]:.4e} s")
    vdd = context["vdd"]
    results = []
    for (entering, code, kind), read in zip(slots, reads):
        level = float(np.interp(read, data["time"], data["dec"]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise spice.SimulationError(f"DEC at code {code} is {level:.3f} V, not a logic level")
        strobe = read - READ_DELAY
        difference = float(np.interp(strobe, data["time"], data["vxn"] - data["vx"]))
        results.append({"code": code, "from": entering, "kind": kind, "dec": int(level > vdd / 2),
                        "vxn_minus_vx": difference})
    return results


def crossing(results):
    """Where the comparator's decisions should change, in codes, from one window's results.

    The pd difference is close to linear over a few codes, so a straight line through the
    window's vxn - vx gives the crossing even when it lies outside the window. A fit with no
    usable slope steps one window width the way the decisions point (DEC = 1 below 90 degrees).
    """
    search_results = [r for r in results if r["kind"] == "search"]
    codes = np.array([r["code"] for r in search_results], dtype=float)
    values = np.array([r["vxn_minus_vx"] for r in search_results])
    decisions = [r["dec"] for r in search_results]
    slope, offset = np.polyfit(codes, values, 1)
    width = len(codes)
    if slope != 0 and np.isfinite(slope):
        estimate = -offset / slope
        # the decisions say which side of the window the crossing is on
        if all(decisions) and estimate > codes[-1] or not any(decisions) and estimate < codes[0]:
            return float(estimate)
        if any(decisions) and not all(decisions):
            return float(estimate)
    return float(codes[-1] + width / 2 if all(decisions) else codes[0] - width / 2)


def visited_flips(windows):
    """Flips over every code visited, in code order, with each jump beside its twin.

    WINDOWS is a list of result lists. A code tested in two windows counts with each decision,
    so a code that decides differently when visited again adds flips.
    """
    jumps, tested = {}, []
    for results in windows:
        jumps.update({r["code"]: r["dec"] for r in results if r["kind"] == "jump"})
        tested += [r for r in results if r["kind"] == "search"]
    merged = [{"code": code, "kind": "jump", "dec": dec} for code, dec in jumps.items()]
    merged += sorted(tested, key=lambda r: r["code"])
    return flips(ordered_decisions(merged))


def centre_window(decide_window, center, moves=2, half_width=2):
    """Decision windows, moved onto the comparator's crossing at most MOVES times.

    DECIDE_WINDOW(center, first) returns the results of one window. Returns every window's
    results in the order run.
    """
    windows = [decide_window(center, True)]
    for _ in range(moves):
        decisions = [r["dec"] for r in windows[-1] if r["kind"] == "search"]
        if any(decisions) and not all(decisions):
            break
        center = int(round(crossing(windows[-1])))
        center = min(max(center, half_width + 1), TOP - half_width)
        windows.append(decide_window(center, False))
    return windows


def calibrate(context, folder=None, jump=True, half_width=2):
    """Code nearest 90 degrees, the comparator's decisions around its crossing, and the
    settled code."""
    folder = pathlib.Path(folder or context["folder"]) / "iqcal"
    center, phases = nearest_code(context, folder)

    def decide_window(window_center, first):
        return decide(context, window_center, folder, jump=jump and first,
                      name=f"decide_{window_center}", half_width=half_width)

    windows = centre_window(decide_window, center, half_width=half_width)
    last = windows[-1]
    decisions = {r["code"]: r["dec"] for r in last if r["kind"] == "search"}
    code = settled_code(decisions)
    if code not in phases:
        phases[code] = float(phases_at(context, [code], folder, "settled")[0])
    results = [r for window in windows for r in window]
    return {"code": code, "phase_deg": float(phases[code]), "center": center,
            "center_phase_deg": float(phases[center]), "decisions": decisions,
            "results": results, "windows": len(windows), "flips": visited_flips(windows)}


def settle_code(context, folder=None, jump=True, half_width=2):
    """Settled code, its IQ phase at the mixer gates, and DEC at the last window's codes."""
    result = calibrate(context, folder, jump, half_width)
    return result["code"], result["phase_deg"], result["decisions"]

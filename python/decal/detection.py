"""Detection runs of the whole analog top: Gamma of the bench loads, settling and supply power."""

import argparse
import math
import pathlib
import sys

import numpy as np

from decal import loads, readout, settle, spice, testbench

LOGIC_NETLIST = spice.ROOT / "build" / "logic" / "decal_search.spice"
LOGIC_VVP = spice.ROOT / "build" / "logic" / "decal_search.vvp"

# States settle to 1% of the CAL reference, which is 0.005 of Gamma at |Gamma_cal| = 0.5.
SETTLE_BAND = 0.01


def _state(load):
    return "load_" + load.name.removeprefix("p")


def bench_loads():
    """Element values of the four detection loads, by plan state."""
    return {_state(load): (load.r, load.l or None, load.c or None) for load in loads.bench_loads()}


def true_gammas():
    """Gamma of each load's element values, from scikit-rf."""
    return {_state(load): loads.true_gamma(load) for load in loads.bench_loads()}


# With a preset code the run starts from the enabled operating point and the LO starts at once.
# The mixer gates recharge in a few ns, so the zero state begins after this lead.
PRESET_LEAD = 40e-9


def run_detection(context, code=None, logic=False, start=PRESET_LEAD, en_rise=40e-9, name="detect"):
    """Run the detection states and measure them. START is when the zero state begins."""
    plan = testbench.Plan(start=start)
    probes = ["v(done)", "v(dec)"] + [f"v(code{bit})" for bit in range(8)] if logic else []
    clock_from = 0.0
    deck, saved = testbench.detection_deck(
        context, plan, bench_loads(), f"DECAL detection ({name})", code=code,
        logic_vvp=LOGIC_VVP if logic else None, en_rise=en_rise, probes=probes, clock_from=clock_from)
    if logic and not LOGIC_VVP.is_file():
        raise spice.SimulationError(f"{LOGIC_VVP} is missing (make logic)")
    spice.run(deck, context["folder"], name)
    columns = [column[2:-1] if column.startswith("v(") else column for column in saved]
    waves = increasing(spice.load_wrdata(context["folder"] / "detect.txt", columns))
    return measure(waves, plan, context["vdd"])


def increasing(waves):
    """The waveforms without repeated timepoints, which the event-driven d_cosim parts leave."""
    steps = np.diff(waves["time"])
    if np.any(steps < 0):
        raise spice.SimulationError("the simulator's time runs backwards")
    keep = np.concatenate(([True], steps > 0))
    return {name: values[keep] for name, values in waves.items()}


def measure(waves, plan, vdd):
    """Gamma of each load, the worst errors, settling after each step and the mean supply power."""
    time = waves["time"]
    phasors = {}
    for index, state in enumerate(plan.states):
        i, q = readout.iq(time, waves["vip"], waves["vin"], waves["vqp"], waves["vqn"], plan.window(index))
        phasors[state] = readout.phasor(i, q)

    refnet = readout.load_refnet()
    truth = true_gammas()
    detected = {state: readout.detect(phasors[state], phasors["zero"], phasors["cal"], refnet)
                for state in plan.states if state.startswith("load_")}
    names = list(detected)
    phase, magnitude = readout.worst_errors([detected[n] for n in names], [truth[n] for n in names])

    # Settling of I and Q after every step, to 1% of the CAL reference, judged on the
    # one-period average because the readout averages the LO ripple away.
    # The final value comes from after the row's 40 ns, and the one-period average stops a
    # period short of the next state, whose step it would otherwise smear into this one.
    band = SETTLE_BAND * abs(phasors["cal"] - phasors["zero"])
    if plan.segment - plan.averaging < testbench.SETTLE - 1e-12:
        raise ValueError("the final-value window starts before the settling row's 40 ns")
    settle_times, unsettled = [], []
    for wave in (waves["vip"] - waves["vin"], waves["vqp"] - waves["vqn"]):
        grid, average = settle.period_average(time, wave, testbench.T_LO)
        for index in range(1, len(plan.states)):
            begin = plan.begin(index)
            stop = min(plan.end(index), grid[-1]) - testbench.T_LO
            tail = (stop - begin - testbench.SETTLE) / (stop - begin)
            try:
                settle_times.append(settle.settling_time(grid, average, begin, stop, band, tail=tail))
            except settle.SettleError as error:
                # A state that never settles is reported at its full length, which fails the row.
                print(f"{plan.states[index]}: {error}", file=sys.stderr)
                settle_times.append(plan.segment)
                unsettled.append(plan.states[index])

    # detection-mode supply power over the load states
    first = plan.states.index(names[0])
    power = -readout.window_mean(time, waves["i(vdd)"], (plan.begin(first), plan.stop)) * vdd

    return {
        "phasors": phasors,
        "detected": detected,
        "truth": truth,
        "phase_error_deg": phase,
        "mag_error": magnitude,
        "settle_ns": max(settle_times) * 1e9,
        "unsettled": unsettled,
        "analog_power_mw": power * 1e3,
        "waves": waves,
        "plan": plan,
        "refnet": refnet,
    }


# A sampling ADC takes each capture at one point of the LO period, where the window mean
# cancels the 2.4 GHz ripple. We sample the last period of each window at evenly spaced phases.
SAMPLED_PHASES = 16


def one_phase(result, phases=SAMPLED_PHASES):
    """Worst errors of captures taken as single samples in place of window means.

    Each state is sampled at PHASES evenly spaced LO phases in the last period of its window.
    The one-phase figures take the zero, CAL and load captures at the same phase, the mixed
    figures at any three phases of the grid. Also gives the peak-to-peak ripple of I and Q
    over the last period of the CAL state.
    """
    if phases < 2:
        raise ValueError("the LO period needs at least two sampling phases")
    waves, plan, refnet, truth = result["waves"], result["plan"], result["refnet"], result["truth"]
    time = waves["time"]
    period = testbench.T_LO

    # samples in the last whole LO period of each window
    offsets = np.arange(phases) / phases * period
    captures, lasts = {}, {}
    for index, state in enumerate(plan.states):
        first = (math.floor(plan.end(index) / period + 1e-6) - 1) * period
        if first < plan.window(index)[0] - 1e-15:
            raise ValueError(f"the window of {state} is shorter than one LO period")
        i, q = readout.samples(time, waves["vip"], waves["vin"], waves["vqp"], waves["vqn"], first + offsets)
        captures[state] = [readout.phasor(a, b) for a, b in zip(i, q)]
        lasts[state] = first

    loads = [state for state in plan.states if state.startswith("load_")]
    same = [readout.worst_errors(
        [readout.detect(captures[load][k], captures["zero"][k], captures["cal"][k], refnet) for load in loads],
        [truth[load] for load in loads]) for k in range(phases)]

    # every load capture against every pair of zero and CAL captures
    phase_worst, magnitude_worst = 0.0, 0.0
    for zero in captures["zero"]:
        for cal in captures["cal"]:
            for load in loads:
                for value in captures[load]:
                    phase, magnitude = readout.errors(readout.detect(value, zero, cal, refnet), truth[load])
                    phase_worst = max(phase_worst, phase or 0.0)
                    magnitude_worst = max(magnitude_worst, magnitude)

    # Ripple over the CAL state's last period, from the simulator's own timepoints. The period
    # is open at its end, where the next state's step begins.
    begin = lasts["cal"]
    inside = (time > begin) & (time < begin + period)
    start = readout.samples(time, waves["vip"], waves["vin"], waves["vqp"], waves["vqn"], [begin])
    ripple = []
    for plus, minus, edge in (("vip", "vin", start[0]), ("vqp", "vqn", start[1])):
        values = np.concatenate(((waves[plus] - waves[minus])[inside], edge))
        ripple.append(float(np.ptp(values)) * 1e3)

    return {
        "one_phase_phase_error_deg": max(phase for phase, _ in same),
        "one_phase_mag_error": float(max(magnitude for _, magnitude in same)),
        "mixed_phase_phase_error_deg": phase_worst,
        "mixed_phase_mag_error": float(magnitude_worst),
        "ripple_i_mv": ripple[0],
        "ripple_q_mv": ripple[1],
    }


def report(result, folder):
    """Print the figures and write the table of detected against true Gamma."""
    print(f"phase_error_deg = {result['phase_error_deg']:.4g}")
    print(f"mag_error = {result['mag_error']:.4g}")
    print(f"settle_ns = {result['settle_ns']:.4g}")
    print(f"analog_power_mw = {result['analog_power_mw']:.4g}")
    rows = ["Gamma at ANT: detected from the captures, true from scikit-rf on each load's element values",
            "load       true |G|  true deg  detected |G|  detected deg  phase error deg  mag error"]
    for name, value in result["detected"].items():
        true = result["truth"][name]
        phase, magnitude = readout.errors(value, true)
        true_deg = "-" if true == 0 else f"{np.degrees(np.angle(true)):.2f}"
        phase_text = "-" if phase is None else f"{phase:.3f}"
        rows.append(f"{name:<10}{abs(true):>9.4f}{true_deg:>10}{abs(value):>14.4f}"
                    f"{np.degrees(np.angle(value)):>14.2f}{phase_text:>17}{magnitude:>11.4f}")
    (folder / "detect_gamma.txt").write_text("\n".join(rows) + "\n")


def logic_power_uw(context, done_by=0.8e-6, periods=5):
    """Supply power of the routed search logic in the DONE state with CLK_SYS running.

    d_cosim draws no supply current, so the logic's share of the detection power comes from
    its standard-cell netlist on the kit's SPICE, run here on its own. DONE is due 0.76 us
    into the run, and the power is the mean over PERIODS whole CLK_SYS periods from DONE_BY.
    """
    stop = done_by + periods * testbench.T_SYS
    if not LOGIC_NETLIST.is_file():
        raise spice.SimulationError(f"{LOGIC_NETLIST} is missing (make logic)")
    vdd = context["vdd"]
    high = testbench.T_SYS / 2 - 100e-12
    deck = f"""Search logic supply power after DONE
.include {context['header']}
.include {spice.STDCELL_SPICE}
.include {LOGIC_NETLIST}
.option num_threads=1
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
{testbench.driven("clk_sys", f"pulse(0 {vdd} 10n 100p 100p {high:.6e} {testbench.T_SYS:.6e})")}
{testbench.driven("rst_n", f"pwl(0 0 20n 0 20.2n {vdd})")}
{testbench.driven("en", f"pwl(0 0 40n 0 40.2n {vdd})")}
Vdec dec 0 0
Xlogic clk_sys rst_n en dec code7 code6 code5 code4 code3 code2 code1 code0
+ strobe en_dtc en_pd en_comp en_rx done vdd 0 decal_search
.control
save i(vdd) v(done)
tran 1n {stop:.6e}
meas tran logic_a avg i(vdd) from={done_by:.6e} to={stop:.6e}
meas tran done_v min v(done) from={done_by:.6e} to={stop:.6e}
print logic_a done_v
rusage all
.endc
.end
"""
    log = spice.run(deck, context["folder"], "logic_power")
    if spice.printed(log, "done_v") < 0.8 * vdd:
        raise spice.SimulationError("the search logic had not raised DONE by the power window")
    return -spice.printed(log, "logic_a") * vdd * 1e6


def shortened(waves, plan, averaging):
    """The waveforms that a run on a plan with a shorter AVERAGING window would give, cut from
    a run on PLAN, and that shorter plan.

    Each state keeps its first SETTLE plus AVERAGING and is moved up against the state before.
    Every state has settled long before its cut, so the next step starts from the same value as
    in a shorter run. The moves must be whole LO periods, so that the ripple stays in phase.
    """
    short = testbench.Plan(start=plan.start, states=list(plan.states), averaging=averaging)
    if short.segment > plan.segment + 1e-15:
        raise ValueError("the recorded run's windows are shorter than the one asked for")
    cycles = (plan.segment - short.segment) / testbench.T_LO
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError("the windows differ by a fraction of an LO period")

    time = waves["time"]
    pieces = [time < plan.start]
    shifts = [0.0]
    for index in range(len(plan.states)):
        begin = plan.begin(index)
        last = index == len(plan.states) - 1
        cut = begin + short.segment + (testbench.T_LO if last else 0.0)
        pieces.append((time >= begin) & (time < cut))
        shifts.append(short.begin(index) - begin)
    result = {}
    for name, values in waves.items():
        parts = [values[keep] + (shift if name == "time" else 0.0) for keep, shift in zip(pieces, shifts)]
        result[name] = np.concatenate(parts)
    if result["time"][-1] < short.stop:
        raise ValueError("the recorded run ends before the shortened plan")
    return result, short


def main():
    """Re-measure a detect run's saved waveforms with shorter averaging windows."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the run folder that holds detect.txt")
    parser.add_argument("--periods", type=int, nargs="+", default=[36], help="window lengths in LO periods")
    parser.add_argument("--recorded", type=int, default=36, help="the recorded run's window in LO periods")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    columns = ["vip", "vin", "vqp", "vqn", "i(vdd)"]
    waves = increasing(spice.load_wrdata(arguments.folder / "detect.txt", columns))
    recorded = testbench.Plan(start=PRESET_LEAD, averaging=arguments.recorded * testbench.T_LO)
    vdd = float(spice.corners()[arguments.corner]["vdd"])
    print("periods  phase error deg  mag error  settle ns  unsettled  power mW  one-phase deg  one-phase mag"
          "  moved deg  moved mag")
    first = None
    for periods in arguments.periods:
        cut, plan = shortened(waves, recorded, periods * testbench.T_LO)
        result = measure(cut, plan, vdd)
        sampled = one_phase(result)
        # the largest change of any load's detected Gamma against the first window listed
        first = first or result["detected"]
        moved = [(abs(np.degrees(np.angle(result["detected"][name] / value))),
                  abs(abs(result["detected"][name]) - abs(value))) for name, value in first.items()]
        print(f"{periods:>7}{result['phase_error_deg']:>17.4f}{result['mag_error']:>11.5f}"
              f"{result['settle_ns']:>11.2f}{len(result['unsettled']):>11}{result['analog_power_mw']:>10.4f}"
              f"{sampled['one_phase_phase_error_deg']:>15.3f}{sampled['one_phase_mag_error']:>15.4f}"
              f"{max(m[0] for m in moved):>11.4f}{max(m[1] for m in moved):>11.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

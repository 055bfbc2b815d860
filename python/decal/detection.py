"""Detection runs of the whole analog top: Gamma of the bench loads, settling and supply power."""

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
    if plan.segment - testbench.WINDOW < testbench.SETTLE - 1e-12:
        raise ValueError("the final-value window starts before the settling row's 40 ns")
    settle_times = []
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
        "analog_power_mw": power * 1e3,
        "waves": waves,
    }


def report(result, folder):
    """Print the figures and write the table of detected against true Gamma."""
    print(f"phase_error_deg = {result['phase_error_deg']:.4g}")
    print(f"mag_error = {result['mag_error']:.4g}")
    print(f"settle_ns = {result['settle_ns']:.4g}")
    print(f"analog_power_mw = {result['analog_power_mw']:.4g}")
    rows = ["load         true |G|  true deg   detected |G|  detected deg"]
    for name, value in result["detected"].items():
        true = result["truth"][name]
        rows.append(f"{name:<12}{abs(true):>9.3f}{np.degrees(np.angle(true)):>10.1f}"
                    f"{abs(value):>15.3f}{np.degrees(np.angle(value)):>14.1f}")
    (folder / "detect_gamma.txt").write_text("\n".join(rows) + "\n")


def logic_power_uw(context, stop=1.25e-6, done_by=1.1e-6):
    """Supply power of the synthesised search logic in the DONE state with CLK_SYS running.

    d_cosim draws no supply current, so the logic's share of the detection power comes from
    its standard-cell netlist on the kit's SPICE, run here on its own.
    """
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

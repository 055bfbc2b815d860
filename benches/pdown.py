"""Power-down current: DECAL entered off from detection, CLK_SYS, CLK and a 0 dBm PA running."""

import sys

from decal import spice, testbench

LOGIC_NETLIST = spice.ROOT / "build" / "logic" / "decal_search.spice"

# Time plan: calibrate with CLK held (DONE is due 0.72 us after EN), drop EN, let the
# blocks discharge for 150 ns, measure with CLK held, then with CLK running. The PA starts
# 20 ns before the first window, because its 2.4 GHz sets the run time. A second held window
# before the first shows whether the current has settled. Each window is one whole CLK_SYS
# period, so that it holds one rising and one falling edge of the synchroniser's clock.
EN_RISE = 40e-9
EN_FALL = 0.88e-6
PA_START = 1.01e-6
EARLY = (1.03e-6, 1.03e-6 + testbench.T_SYS)
HELD = (EARLY[1], EARLY[1] + testbench.T_SYS)
CLOCK_START = HELD[1]
RUNNING = (CLOCK_START + 30e-9, CLOCK_START + 30e-9 + testbench.T_SYS)
STOP = RUNNING[1]


def deck(context):
    vdd = context["vdd"]
    if not LOGIC_NETLIST.is_file():
        raise spice.SimulationError(f"{LOGIC_NETLIST} is missing (make logic)")
    high = testbench.T_SYS / 2 - 100e-12
    return f"""DECAL power-down current after detection
{testbench.includes(context, [LOGIC_NETLIST])}
.option num_threads=1

{testbench.supplies_and_clock(vdd, clock_from=CLOCK_START)}

* system clock, reset and enable from the bench
{testbench.driven("clk_sys", f"pulse(0 {vdd} 10n 100p 100p {high:.6e} {testbench.T_SYS:.6e})")}
{testbench.driven("rst_n", f"pwl(0 0 20n 0 20.2n {vdd})")}
{testbench.driven("en", f"pwl(0 0 {EN_RISE:.6e} 0 {EN_RISE + 2e-10:.6e} {vdd} {EN_FALL:.6e} {vdd} {EN_FALL + 2e-10:.6e} 0)")}
Vcal cal 0 0

* routed search logic on DECAL's own supply
Xlogic clk_sys rst_n en dec code7 code6 code5 code4 code3 code2 code1 code0
+ strobe en_dtc en_pd en_comp en_rx done vdd 0 decal_search

Xdut clk strobe en_dtc en_pd en_comp en_rx cal code0 code1 code2 code3 code4 code5 code6 code7 dec
+ xa xt xo ant vip vin vqp vqn vdd 0 decal
{testbench.output_loads()}

* PA at 0 dBm in off mode, antenna at |Gamma| 0.7
Xpa sp sn amp pa
Vamp amp 0 pwl(0 0 {PA_START:.6e} 0 {PA_START + 1e-9:.6e} {testbench.PA_OFF_MODE})
Xhybrid xa xt xo sp sn hybrid
Rant ant 0 283.33

.control
save i(vdd) v(done) v(en_dtc) v(en_rx)
tran 20p {STOP:.6e} 0 1n
meas tran early_a avg i(vdd) from={EARLY[0]:.6e} to={EARLY[1]:.6e}
meas tran held_a avg i(vdd) from={HELD[0]:.6e} to={HELD[1]:.6e}
meas tran run_a avg i(vdd) from={RUNNING[0]:.6e} to={RUNNING[1]:.6e}
meas tran done_before max v(done) from={EN_FALL - 50e-9:.6e} to={EN_FALL:.6e}
meas tran enable_after max v(en_dtc) from={HELD[0]:.6e} to={STOP:.6e}
print early_a held_a run_a done_before enable_after
rusage all
.endc
.end
"""


def main():
    context = spice.signoff_context()
    log = spice.run(deck(context), context["folder"], "pdown")
    early = -spice.printed(log, "early_a") * 1e6
    held = -spice.printed(log, "held_a") * 1e6
    running = -spice.printed(log, "run_a") * 1e6
    done_before = spice.printed(log, "done_before")
    enable_after = spice.printed(log, "enable_after")
    vdd = context["vdd"]

    # the bench must have reached detection and left it
    if done_before < 0.8 * vdd:
        raise spice.SimulationError(f"DONE was {done_before:.3f} V before EN fell: detection never reached")
    if enable_after > 0.2 * vdd:
        raise spice.SimulationError(f"en_dtc stayed at {enable_after:.3f} V after EN fell")

    print(f"held_ua = {held:.4g}")
    print(f"held_drift_ua = {abs(held - early):.4g}")
    print(f"running_ua = {running:.4g}")
    print(f"clock_delta_ua = {abs(running - held):.4g}")
    print(f"current_ua = {max(held, running):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"pdown: {error}", file=sys.stderr)
        sys.exit(1)

"""Bench decks around the DECAL top: network, PA, loads, drivers and the detection time plan."""

import math
from dataclasses import dataclass, field

from decal import spice

F_LO = 2.4e9
T_LO = 1 / F_LO
T_SYS = 31.25e-9
PA_DETECT = 0.49        # differential source amplitude for -6 dBm into a matched antenna
PA_OFF_MODE = 0.977     # 0 dBm
# Averaging window at the end of each state, in whole LO periods. The settling measure takes its
# final value from this window, and below 17 periods it read single-pole states that settle in
# 45 ns as settled in 37 ns, so we keep 20.
WINDOW = 20 * T_LO
SETTLE = 40e-9          # the settling row; the averaging window starts after it
SEGMENT = SETTLE + WINDOW
STATES = ["zero", "cal", "load_45", "load_135", "load_225", "load_315"]
OUTPUT_LOAD = 0.5e-12   # the sampling input of the ADC on each TIA output


@dataclass
class Plan:
    """When each detection state starts, and what the bench drives in it.

    Each state lasts SEGMENT and is captured over its last AVERAGING seconds.
    """
    start: float
    states: list = field(default_factory=lambda: list(STATES))
    segment: float = None
    averaging: float = WINDOW

    def __post_init__(self):
        if self.segment is None:
            self.segment = SETTLE + self.averaging

    def begin(self, index):
        return self.start + index * self.segment

    def end(self, index):
        return self.begin(index + 1)

    @property
    def stop(self):
        return self.end(len(self.states) - 1)

    def window(self, index):
        return self.end(index) - self.averaging, self.end(index)

    def stop_text(self):
        """The transient's stop time for a deck, in whole ps and never short of the last window.

        A stop time printed to six digits rounds 4.8000000000000004e-07 down to 4.8e-07, and
        the last state's window then ends past the data, so we round up and add a ps.
        """
        return f"{math.ceil(self.stop * 1e12) + 1}p"


def pwl(points, edge=200e-12):
    """A PWL source text stepping through (time, value) pairs with EDGE-long ramps."""
    text = []
    last = None
    for time, value in points:
        if last is not None and value != last:
            text.append(f"{time:.6e} {last:.6g}")
            text.append(f"{time + edge:.6e} {value:.6g}")
        elif last is None:
            text.append(f"0 {value:.6g}")
        last = value
    return "pwl(" + " ".join(text) + ")"


def includes(context, extra=()):
    lines = [
        f".include {context['header']}",
        f".include {context['netlist']}",
        f".include {spice.STDCELL_SPICE}",
        f".include {spice.ROOT}/benches/lib/hybrid.spice",
        f".include {spice.ROOT}/spice/decal.spice",
    ]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


def supplies_and_clock(vdd, clock_from=0.0):
    """DECAL's VDD, the bench driver supply and the 2.4 GHz clock through a kit buffer.

    CLK is held low until CLOCK_FROM. Bench drivers sit on vdrv so that only DECAL's own
    current flows in Vdd.
    """
    high = T_LO / 2 - 50e-12
    return "\n".join([
        f"Vdd vdd 0 {vdd}",
        f"Vdrv vdrv 0 {vdd}",
        f"Vclk clk_src 0 pulse(0 {vdd} {clock_from:.6e} 50p 50p {high:.6e} {T_LO:.6e})",
        "Xclk_buf clk clk_src vdrv 0 sg13g2_buf_4",
    ])


def output_loads():
    return "\n".join(f"Cload_{node} {node} 0 {OUTPUT_LOAD:.3g}" for node in ("vip", "vin", "vqp", "vqn"))


def driven(node, source_text):
    """A bench control signal behind 200 ohm, so the cells see a real source and real edges."""
    return f"V{node} {node}_src 0 {source_text}\nR{node}_src {node}_src {node} 200"


def load_lines(node, suffix, resistance, inductance=None, capacitance=None):
    """An ideal series R with L or C from NODE to ground."""
    if inductance and capacitance:
        raise ValueError("a bench load has an L or a C, not both")
    if not inductance and not capacitance:
        return [f"Rload{suffix} {node} 0 {resistance:.6g}"]
    part = f"Lload{suffix} {node}_m 0 {inductance:.6g}" if inductance else f"Cload{suffix} {node}_m 0 {capacitance:.6g}"
    return [f"Rload{suffix} {node} {node}_m {resistance:.6g}", part]


def network(plan, loads, amplitude=PA_DETECT, zero_state="zero"):
    """PA, hybrid and the antenna loads stepped by bench switches.

    LOADS maps each load state of the plan to (R, L, C) with L or C None.
    """
    lines = [
        "Xpa sp sn amp pa",
        "Xhybrid xa xt xo sp sn hybrid",
        ".model bench_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e9",
    ]

    # PA off only in the zero state
    amp_points = [(0, amplitude)]
    for index, state in enumerate(plan.states):
        amp_points.append((plan.begin(index), 0.0 if state == zero_state else amplitude))
    lines.append(f"Vamp amp 0 {pwl(amp_points, edge=1e-9)}")

    # antenna loads: the first one also stands during the zero and CAL states
    order = [state for state in plan.states if state.startswith("load_")]
    for number, name in enumerate(order):
        points = [(0, 1.0 if number == 0 else 0.0)]
        for index, state in enumerate(plan.states):
            if state.startswith("load_"):
                points.append((plan.begin(index), 1.0 if state == name else 0.0))
        lines.append(f"Vsel_{name} sel_{name} 0 {pwl(points, edge=100e-12)}")
        lines.append(f"S_{name} ant ld_{name} sel_{name} 0 bench_switch")
        lines += load_lines(f"ld_{name}", f"_{name}", *loads[name])
    return "\n".join(lines)


def cal_control(plan):
    points = [(0, 0.0)]
    for index, state in enumerate(plan.states):
        points.append((plan.begin(index), 1.0 if state == "cal" else 0.0))
    return points


def detection_deck(context, plan, loads, title, code=None, logic_vvp=None, en_rise=40e-9, probes=(),
                   clock_from=0.0):
    """The whole analog top in detection, with the code either preset or set by the search logic.

    With a preset CODE the bench drives the code bits and enables through kit buffers on vdrv.
    With LOGIC_VVP the search logic runs in Icarus through d_cosim, from a rising EN, and the
    detection states of PLAN must start after DONE.
    """
    vdd = context["vdd"]
    # trapezoidal at 12 ps read the four loads within 0.04 degree of trap at 4 ps and reltol 1e-4,
    # where gear at 25 ps was 0.28 degree off and took a quarter more CPU
    lines = [title, includes(context), ".option num_threads=1 method=trap", ""]
    lines.append(supplies_and_clock(vdd, clock_from))

    if logic_vvp is None:
        for bit in range(8):
            level = vdd if (code >> bit) & 1 else 0
            lines.append(driven(f"code{bit}", f"dc {level}"))
        # enabled from the operating point, because start-up has its own row
        lines.append(driven("en_dtc", f"dc {vdd}"))
        lines.append(driven("en_rx", f"dc {vdd}"))
        lines += ["Ven_pd en_pd 0 0", "Ven_comp en_comp 0 0", "Vstrobe strobe 0 0"]
    else:
        cosim = (spice.ROOT / "benches" / "lib" / "search_cosim.spice").read_text()
        lines.append(cosim.replace("$ROOT/build/logic/decal_search.vvp", str(logic_vvp)))
        high = T_SYS / 2 - 100e-12
        lines.append(driven("clk_sys", f"pulse(0 {vdd} 10n 100p 100p {high:.6e} {T_SYS:.6e})"))
        lines.append(driven("rst_n", f"pwl(0 0 20n 0 20.2n {vdd})"))
        lines.append(driven("en", f"pwl(0 0 {en_rise:.6e} 0 {en_rise + 2e-10:.6e} {vdd})"))
        lines.append("Xsearch clk_sys rst_n en dec code0 code1 code2 code3 code4 code5 code6 code7"
                     " strobe en_dtc en_pd en_comp en_rx done vdd 0 search")

    cal = cal_control(plan)
    lines.append(driven("cal", pwl([(t, v * vdd) for t, v in cal])))
    lines.append("Xdut clk strobe en_dtc en_pd en_comp en_rx cal code0 code1 code2 code3 code4 code5"
                 " code6 code7 dec xa xt xo ant vip vin vqp vqn vdd 0 decal")
    lines.append(output_loads())
    lines.append(network(plan, loads))

    saved = ["v(vip)", "v(vin)", "v(vqp)", "v(vqn)", "i(vdd)"] + list(probes)
    lines.append(".control")
    if logic_vvp is not None:
        # ngspice cuts trtol from 7 to 1 once a deck holds an XSPICE device, which cost 1.6 times
        # the CPU over the first 150 ns at tt. The logic's events are breakpoints anyway, so the
        # whole-circuit run keeps the truncation tolerance of every other bench.
        lines.append("set xtrtol=7")
    lines += [
        "save " + " ".join(saved),
        f"tran 10p {plan.stop_text()} 0 12p",
        "wrdata detect.txt " + " ".join(saved),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved

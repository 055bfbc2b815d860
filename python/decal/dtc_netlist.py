"""Writes spice/dtc.spice: two RC-loaded inverter chains with an 8-bit switched cap_cmim bank."""

import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "spice" / "dtc.spice"

UNIT = "w=1.14u l=1.14u"       # the kit's smallest cap_cmim, 2.13 fF at tt
STAGES = 6
DRIVER = (2.0, 4.5)            # wn, wp of every chain inverter, um
RESISTOR_L = 1.6               # rppd length at w = 0.5u, about 0.9 kohm
SWITCH_PER_UNIT = 0.8          # switch width per unit cap, um

# Bank slices: (bit, stage, units). Bit 7 has 30 units rather than 32, because the nodes
# compress at high codes: with 32 the step from code 127 to 128 was 6.9 degrees at tt.
# Bits 7 to 5 are spread over all six stages, so every node
# carries the same mix and a bit's weight does not depend on which nodes it loads. Neighbouring
# stages have opposite polarity and equal slices, so their rise and fall loads cancel pair by
# pair. Bits 1 and 0 are half and quarter units, made by a unit in series with one or three units
# that the switch shorts.
SLICES = [
    (7, 1, 5), (7, 2, 5), (7, 3, 5), (7, 4, 5), (7, 5, 5), (7, 6, 5),
    (6, 1, 3), (6, 2, 3), (6, 3, 3), (6, 4, 3), (6, 5, 2), (6, 6, 2),
    (5, 1, 2), (5, 2, 2), (5, 3, 1), (5, 4, 1), (5, 5, 1), (5, 6, 1),
    (4, 3, 1), (4, 4, 1), (4, 5, 1), (4, 6, 1),
    (3, 1, 1), (3, 2, 1),
    (2, 5, 1),
]
FRACTIONS = [(1, 6, 1), (0, 6, 3)]   # (bit, stage, units that the switch shorts)


def mos(name, drain, gate, source, kind, width, comment="", fingers=None):
    fingers = fingers or max(1, round(width / 2.5))
    body = "vdd" if kind == "pmos" else "vss"
    line = f"XM{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={width:g}u l=0.13u ng={fingers}"
    return line + (f" ; {comment}" if comment else "")


def inverter(name, a, y, wn, wp, comment=""):
    return [mos(f"n{name}", y, a, "vss", "nmos", wn, comment), mos(f"p{name}", y, a, "vdd", "pmos", wp)]


def caps(prefix, top, bottom, count):
    return [f"XC{prefix}_{index} {top} {bottom} cap_cmim {UNIT}" for index in range(count)]


def bank(path, gates):
    """The bank of one path; GATES maps a bit to the node on its switch gates, None for off.

    The I path's switches are always off, so each node's slices share one plate and one switch
    of the summed width: a junction that scales with the units gives the same series load as
    separate switches, with a fifth of the devices.
    """
    lines = []
    shared = {}
    for bit, stage, units in SLICES:
        node = f"{path}n{stage}"
        if gates is None:
            plate = f"{path}p{stage}"
            shared[stage] = shared.get(stage, 0) + units
        else:
            plate = f"{path}b{bit}s{stage}"
        lines += caps(f"{path}{bit}s{stage}", node, plate, units)
        if gates is not None:
            lines.append(mos(f"s{path}{bit}s{stage}", plate, gates[bit], "vss", "nmos",
                             SWITCH_PER_UNIT * units, fingers=1))
    for bit, stage, shorted in FRACTIONS:
        node = f"{path}n{stage}"
        plate = f"{path}b{bit}s{stage}"
        lines += caps(f"{path}{bit}s{stage}", node, plate, 1)
        lines += caps(f"{path}{bit}f{stage}", plate, "vss", shorted)
        lines.append(mos(f"s{path}{bit}s{stage}", plate, "vss" if gates is None else gates[bit],
                         "vss", "nmos", SWITCH_PER_UNIT * shorted, fingers=1))
    # single fingers everywhere, so that drain junctions scale with width alike in both paths
    for stage, units in sorted(shared.items()):
        lines.append(mos(f"s{path}p{stage}", f"{path}p{stage}", "vss", "vss", "nmos",
                         SWITCH_PER_UNIT * units, fingers=1))
    return lines


def chain(path, gates):
    wn, wp = DRIVER
    lines = [f"* {path.upper()} path"]
    previous = "ck"
    for stage in range(1, STAGES + 1):
        comment = "0.6 kohm at tt, beside 1 kohm of rppd" if stage == 1 else ""
        lines += inverter(f"{path}{stage}", previous, f"{path}d{stage}", wn, wp, comment)
        resistor = f"XR{path}{stage} {path}d{stage} {path}n{stage} vss rppd w=0.5u l={RESISTOR_L:g}u b=0"
        if stage == 1:
            resistor += " ; sets part of the delay, so the range spreads less over the corners"
        lines.append(resistor)
        previous = f"{path}n{stage}"

    # restore, split into complementary outputs, align, buffer
    lines += inverter(f"{path}r3", previous, f"{path}r3", 2.0, 4.5)
    lines += inverter(f"{path}a", f"{path}r3", f"{path}t", 1.5, 3.4, "one inverter against two faster ones")
    lines += inverter(f"{path}b1", f"{path}r3", f"{path}u1", 1.5, 3.4)
    lines += inverter(f"{path}b2", f"{path}u1", f"{path}c", 2.5, 5.6)
    lines += inverter(f"{path}x1", f"{path}t", f"{path}c", 0.5, 1.1, "aligns the two branches")
    lines += inverter(f"{path}x2", f"{path}c", f"{path}t", 0.5, 1.1)
    out, outb = ("loi", "loib") if path == "i" else ("loq", "loqb")
    lines += inverter(f"{path}o", f"{path}t", out, 3.0, 7.0, "drives 55 fF of LO line in 25 ps at tt")
    lines += inverter(f"{path}ob", f"{path}c", outb, 3.0, 7.0)
    lines.append("")
    lines.append(f"* {path.upper()} bank")
    lines += bank(path, gates)
    lines.append("")
    return lines


def netlist():
    lines = [
        "* DTC quadrature generator, written by python/decal/dtc_netlist.py",
        ".subckt dtc clk en c0 c1 c2 c3 c4 c5 c6 c7 loi loib loq loqb vdd vss",
        "",
        "* clock gate, shared by both paths",
        mos("ng1", "ck", "clk", "ngx", "nmos", 3.0),
        mos("ng2", "ngx", "en", "vss", "nmos", 3.0),
        mos("pg1", "ck", "clk", "vdd", "pmos", 3.5),
        mos("pg2", "ck", "en", "vdd", "pmos", 3.5, "holds ck high and the chains still when off"),
        "",
    ]
    lines += chain("i", None)
    lines += chain("q", {bit: f"c{bit}" for bit in range(8)})
    lines += [
        "* estimated wiring, removed once drawn",
        "Cwck ck vss 5f",
    ]
    for path in "iq":
        lines += [f"Cw{path}n{stage} {path}n{stage} vss 2f" for stage in range(1, STAGES + 1)]
        lines += [f"Cw{path}t {path}t vss 2f", f"Cw{path}c {path}c vss 2f"]
    lines += [".ends dtc", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args()
    pathlib.Path(arguments.out).write_text(netlist())


if __name__ == "__main__":
    main()

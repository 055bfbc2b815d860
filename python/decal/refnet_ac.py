"""Refnet at 2.4 GHz: Gamma_cal at XA in the CAL state and S_ANT's two-port in the antenna state."""

import argparse
import json
import pathlib

import numpy as np
import skrf

from decal import spice

DATA = pathlib.Path(__file__).resolve().parent / "data"
FREQ_HZ = 2.4e9
Z0 = 50.0
PROBES = ("zcal", "z11", "z21", "z12", "z22")


def deck(corner):
    vdd = spice.corners()[corner]["vdd"]
    return f"""refnet AC at {corner}
{spice.corner_header(corner)}
.option num_threads=1
.include {spice.ROOT}/spice/refnet.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcal cal 0 {vdd}

* CAL state, antenna side loaded with 50 ohm as in the detect bench
Xcal xa0 xo0 ant0 cal en vdd 0 refnet
Rant0 ant0 0 50
Rxo0 xo0 0 1
Icala 0 xa0 dc 0 ac 1

* antenna state, driven at XA and at ANT in turn (open-circuit Z parameters)
Xant1 xa1 xo1 ant1 0 en vdd 0 refnet
Xant2 xa2 xo2 ant2 0 en vdd 0 refnet
Ia1 0 xa1 dc 0 ac 1
Ia2 0 ant2 dc 0 ac 1

* DC returns, as the transformer and antenna give them. A 1 Gohm return lets gate leakage
* float the switch channels to 0.45 V and more than doubles the S_ANT loss.
Ldc1 xa1 0 1
Ldc2 xa2 0 1
Ldc3 ant1 0 1
Ldc4 ant2 0 1

.control
ac lin 1 {FREQ_HZ} {FREQ_HZ}
let zcal = v(xa0)
let z11 = v(xa1)
let z21 = v(ant1)
let z12 = v(xa2)
let z22 = v(ant2)
{chr(10).join(f'let {name}_re = real({name}){chr(10)}let {name}_im = imag({name}){chr(10)}echo "{name}_re = $&{name}_re"{chr(10)}echo "{name}_im = $&{name}_im"' for name in PROBES)}
.endc
.end
"""


def impedances(log):
    return {name: complex(spice.printed(log, f"{name}_re"), spice.printed(log, f"{name}_im"))
            for name in PROBES}


def result(z, corner):
    gamma_cal = (z["zcal"] - Z0) / (z["zcal"] + Z0)
    zmatrix = np.array([[[z["z11"], z["z12"]], [z["z21"], z["z22"]]]])
    network = skrf.Network(frequency=skrf.Frequency.from_f([FREQ_HZ], unit="hz"),
                           z=zmatrix, z0=Z0)
    s = network.s[0]
    pair = lambda value: [float(np.real(value)), float(np.imag(value))]
    return {
        "generated_by": f"python/decal/refnet_ac.py --corner {corner}",
        "corner": corner,
        "freq_hz": FREQ_HZ,
        "gamma_cal": pair(gamma_cal),
        "s_ant": [[pair(s[row, column]) for column in range(2)] for row in range(2)],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "refnet_ac"))
    parser.add_argument("--out", default=None, help="JSON path (default: data/refnet_CORNER.json)")
    args = parser.parse_args()
    log = spice.run(deck(args.corner), pathlib.Path(args.folder), f"refnet_{args.corner}")
    data = result(impedances(log), args.corner)
    path = pathlib.Path(args.out) if args.out else DATA / f"refnet_{args.corner}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    gamma = complex(*data["gamma_cal"])
    s21 = complex(*data["s_ant"][1][0])
    print(f"{args.corner}: |gamma_cal| = {abs(gamma):.4f} at {np.degrees(np.angle(gamma)):.2f} deg, "
          f"S21 = {20 * np.log10(abs(s21)):.3f} dB")


if __name__ == "__main__":
    main()

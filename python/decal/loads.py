"""Bench antenna loads and the CAL reference, as ideal R with a series L or C."""

import argparse
import math
from dataclasses import dataclass

import numpy as np
import skrf as rf

FREQ_HZ = 2.4e9
Z0 = 50.0
R_CAL = 150.0


@dataclass(frozen=True)
class Load:
    name: str
    target: complex
    r: float
    l: float = 0.0
    c: float = 0.0

    def impedance(self, freq=FREQ_HZ):
        omega = 2 * math.pi * freq
        z = complex(self.r, 0.0)
        if self.l:
            z += 1j * omega * self.l
        if self.c:
            z += 1 / (1j * omega * self.c)
        return z


def gamma_to_z(gamma, z0=Z0):
    return z0 * (1 + gamma) / (1 - gamma)


def load_for(gamma, name, freq=FREQ_HZ):
    """Series R with an L (inductive side) or a C (capacitive side) that shows GAMMA at FREQ."""
    if not abs(gamma) < 1:
        raise ValueError(f"|Gamma| = {abs(gamma):.3f} needs a negative resistance")
    z = gamma_to_z(gamma)
    omega = 2 * math.pi * freq
    if z.imag > 1e-9:
        return Load(name, gamma, z.real, l=z.imag / omega)
    if z.imag < -1e-9:
        return Load(name, gamma, z.real, c=-1 / (omega * z.imag))
    return Load(name, gamma, z.real)


def bench_loads(magnitude=0.5, phases=(45, 135, 225, 315), freq=FREQ_HZ):
    loads = []
    for phase in phases:
        gamma = magnitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
        loads.append(load_for(gamma, f"p{phase}", freq))
    return loads


def cal_reference():
    return Load("cal", (R_CAL - Z0) / (R_CAL + Z0), R_CAL)


def true_gamma(load, freq=FREQ_HZ):
    """Gamma of the element values, built and terminated in scikit-rf."""
    frequency = rf.Frequency(freq, freq, 1, "hz")
    media = rf.media.DefinedGammaZ0(frequency=frequency, z0=Z0)
    network = media.resistor(load.r)
    if load.l:
        network = network ** media.inductor(load.l)
    if load.c:
        network = network ** media.capacitor(load.c)
    return complex((network ** media.short()).s[0, 0, 0])


def main():
    parser = argparse.ArgumentParser(description="Bench antenna loads at 2.4 GHz")
    parser.add_argument("--magnitude", type=float, default=0.5)
    arguments = parser.parse_args()
    print("| Load | R (ohm) | L (nH) | C (pF) | true |Gamma| | true phase (deg) |")
    print("|---|---|---|---|---|---|")
    for load in bench_loads(arguments.magnitude) + [cal_reference()]:
        gamma = true_gamma(load)
        print(f"| {load.name} | {load.r:.4f} | {load.l * 1e9:.4f} | {load.c * 1e12:.4f} "
              f"| {abs(gamma):.5f} | {math.degrees(np.angle(gamma)):.3f} |")


if __name__ == "__main__":
    main()

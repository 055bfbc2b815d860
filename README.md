# DECAL

DECAL reads the complex reflection coefficient of a 2.4 GHz antenna from the electrical-balance
leakage at the tap (r = 0.16) of the PA balun, on IHP SG13G2. We amplify the tap voltage, mix it
down with I and Q clocks that are delayed copies of the PA's own carrier, and read two DC
voltages. A switched 150 ohm reference gives the complex gain of the path, which the readout
divides out. The I and Q clocks come from a DTC that delays the 2.4 GHz clock by a quarter
period; at enable, a binary search sets its code with an XOR/XNOR phase detector and a StrongARM
comparator, so that no trim is needed.

```
 PA drive --2x30 ohm--+ secondary       XA --+-- S_ANT ---------------- ANT --> antenna (Gamma)
 (2.4 GHz)            | 2.9 nH               +-- S_CAL -- R_CAL (CAL = 1)           refnet
                  2.5 pF  k = 0.85       XO ----- R_OPT 8 ohm
                      |                  XT --> gm (I and Q halves)
           primary 3.5 nH, A--T--O                 |               |
                                               mixer I         mixer Q   <-- LO, AC coupled
                                                   |               |
                                               TIA I+, I-      TIA Q+, Q-  --> VIP VIN VQP VQN
 CLK 2.4 GHz --> dtc: I path (fixed) --> LOI, LOIB --+--> mixers
                      Q path (CODE)  --> LOQ, LOQB --+--> pd --> comp --> DEC
 CLK_SYS 32 MHz, RST_N, EN --> search logic --> CODE<7:0>, STROBE, enables, DONE
```

## Results

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine (Debian, as root, with the kit under
`PDK_ROOT`); each installs what it needs (Debian packages, then a Python virtual environment in
`build/venv`).

| Command | What it does |
|---|---|
| `make sim` | the main job: the detect bench at tt, then the detected Gamma of the four loads beside the true ones |
| `make test` | the unit tests, the logic test in Icarus, and `signoff run` on each configuration in `signoff/` |

Other targets: `make blocks` runs the block benches that no row names (refnet large-signal, mixer
conduction, gm harmonics, pd settling, comparator decisions) at their worst corners,
`make budget` prints the phasor budget of the detected error per corner, `make tables` rebuilds
the gm/ID and delay tables and the DTC netlist, and `make function-corners` runs the whole
circuit at the four corners that CI leaves out.

The project needs the sign-off command `signoff`, installed on this machine, with ngspice 45,
Icarus Verilog and Yosys. Only a last line of SIGNOFF PASS from `signoff run` means signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which
CI prints.

## Conventions

Q lags I by a quarter period, so the readout forms V = I - jQ with I = VIP - VIN and
Q = VQP - VQN (I + jQ would mirror every phase). The readout takes three captures: the PA off
(V0), CAL = 1 (Vcal) and the antenna (V), computes Gamma at XA as (V - V0) / (Vcal - V0) times
Gamma_cal, and de-embeds S_ANT's two-port to give Gamma at ANT. Gamma_cal and the two-port come
from the refnet AC run at tt in `python/decal/data/refnet_tt.json`, written by
`python -m decal.refnet_ac`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file (dtc, pd, comp, gm, mixer, tia, refnet) and the top, `decal.spice` |
| `benches/` | ngspice decks and command benches, named as the rows expect; `benches/blocks/` for block benches |
| `rtl/` | the search logic, its synthesis script and its Icarus test |
| `python/decal/` | readout, measurements, bench decks, table generators and the phasor budget |
| `signoff/` | `decal.toml`, the copy of the locked limits, and `pending` |
| `tests/` | unit tests, `tests/cases/`, `tests/faults/` |
| `doc/` | datasheet, design notes, design review, plots |

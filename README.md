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

The table below is signoff's own table from one `.ci/run` in a fresh clone of commit dfc40ad, started 2026-12-20 at 00:20 UTC on this project's eight-core machine. Every figure comes from the schematic with estimated wire loads; nothing is drawn yet. Rows with mismatch samples are judged at tt over their samples, the others at every corner that the row names. Rows that are not met stand in `signoff/pending` with their reasons and best figures.

That run's spec check failed, for three rows that the commits after it address. The whole-circuit run at tt simulated to the end, but its measurement refused the 10 repeated timepoints that the co-simulated logic leaves; measured again from that run's own waveforms after the fix, the search settled at code 149 with DONE 1.31 us after EN, and the four loads read within 1.70 degrees and 0.015 of their true Gamma (function_typical, limit 20 degrees). The detect bench printed no detection power at nominal tt, because it missed its nominal run; the analog blocks drew 3.78 mW there, and the logic's netlist alone 19 uW in an earlier run, about 3.80 mW in all (limit 4 mW). iq_flip missed in 3 of 8 samples and was not yet on the pending list. A run of the final commit had not finished when this table was written.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IQ phase error after calibration at the settled code, at the mixer gates | at most 6 | 1.166 | deg | tt sample 3 | 0.194 | 1.166 | met on the schematic |
| comparator decisions change exactly once, between the settled code and one neighbour | at least 1, at most 1 | 0 |  | tt sample 3 | 0 | 1 | missed on the schematic |
| Q-to-I phase range covers 90 degrees (margin on the nearer side) | at least 0 | 47.823 | deg | tt sample 2 | 47.823 | 56.973 | met on the schematic |
| largest phase step between adjacent DTC codes | at most 3 | 3.4174 | deg | tt sample 2 | 3.2452 | 3.4174 | missed on the schematic |
| detected phase error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 20 | 1.822 | deg | tt sample 2 | 1.172 | 1.822 | met on the schematic |
| detected magnitude error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 0.1 | 0.02094 |  | tt sample 3 | 0.01314 | 0.02094 | met on the schematic |
| detected magnitude error, stretch goal | at most 0.05 |  |  |  |  |  | not measured (stretch) |
| TIA outputs settle after each load step | at most 40 |  | ns |  |  |  | not measured |
| detection-mode supply power | at most 4 |  | mW |  |  |  | not measured |
| detection-mode supply power, stretch goal | at most 2 |  | mW |  |  |  | not measured (stretch) |
| supply current with every block powered down, clocks and PA drive running | at most 10 | 4.217 | uA | ff_hot | 4.217 | 4.217 | met on the schematic |
| whole circuit from enable: search, reference, four phases; detected phase error | at most 20 |  | deg |  |  |  | not measured |
| whole circuit from enable at every corner; detected phase error | at most 20 |  | deg |  |  |  | not measured |
| worst loop phase margin of the TIAs and the self-biased gm stage | at least 60 | 92.5 | deg | ss_cold | 92.5 | 111.53 | met on the schematic |
| self-biased nodes within 1% of VDD of their final value after enable, from either rail | at most 1000 | 423.59 | ns | ss_cold | 281.45 | 423.59 | met on the schematic |
| calibration complete after enable, full binary search on the model | at most 5 |  | us |  |  |  | not measured |
| IQ phase after calibration, model against transistors at the same corner | at most 3 |  | deg |  |  |  | not measured |
| failures of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |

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

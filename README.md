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

The table below is signoff's own table (`spec/table.md`) from one `.ci/run` in a fresh clone of
commit 004899c, started 2026-12-20 at 09:11 UTC on this project's eight-core machine. Its last
line was SIGNOFF OPEN: every row that failed stands in `signoff/pending`, so nothing is signed
off yet. Every figure comes from the schematic with estimated wire loads, because nothing is drawn
yet. Rows with mismatch samples are judged at tt over their samples. Each row that the
specification binds at every corner also has a nominal row at all five corners, which reads "not
measured" while any corner gives no figure.

The nominal rows gave figures at some corners only. At ss_cold and ss_hot the DTC stops passing
the 2.4 GHz clock, so the dtc, iqcal and detect benches find no LO component there. At ff_cold
the iqcal and detect benches stop in their code search, on a phase window cut shorter than one LO
period from the simulator's timepoints. The whole-circuit run is held at tt in CI. The figures
of the nominal runs below are read from the same run's bench logs.

| Nominal run | tt | ff_cold | ff_hot |
|---|---|---|---|
| IQ phase error at the settled code (deg) | 0.444 at code 153 | no figure | 0.342 at code 218 |
| comparator flips around the settled code | 1 | no figure | 1 |
| DTC range margin (deg) | 53.89 | 15.86 | 15.78 |
| largest DTC step (deg) | 3.399 | 2.571 | 2.537 |
| detected phase error (deg) | 1.666 | no figure | 5.022 |
| detected magnitude error | 0.0098 | no figure | 0.0396 |
| TIA settling (ns) | 29.45 | no figure | 26.85 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IQ phase error after calibration at the settled code, at the mixer gates | at most 6 | 1.166 | deg | tt sample 3 | 0.194 | 1.166 | met on the schematic |
| IQ phase error after calibration at the settled code, nominal run at every corner | at most 6 |  | deg |  |  |  | not measured |
| comparator decisions change exactly once, between the settled code and one neighbour | at least 1, at most 1 | 0 |  | tt sample 3 | 0 | 1 | missed on the schematic |
| comparator decisions change exactly once, nominal run at every corner | at least 1, at most 1 |  |  |  |  |  | not measured |
| Q-to-I phase range covers 90 degrees (margin on the nearer side) | at least 0 | 47.823 | deg | tt sample 2 | 47.823 | 56.973 | met on the schematic |
| Q-to-I phase range covers 90 degrees, nominal run at every corner | at least 0 |  | deg |  |  |  | not measured |
| largest phase step between adjacent DTC codes | at most 3 | 3.4174 | deg | tt sample 2 | 3.2452 | 3.4174 | missed on the schematic |
| largest phase step between adjacent DTC codes, nominal run at every corner | at most 3 |  | deg |  |  |  | not measured |
| detected phase error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 20 | 1.77 | deg | tt sample 2 | 1.104 | 1.77 | met on the schematic |
| detected phase error after calibration at \|Gamma\| 0.5, nominal run at every corner | at most 20 |  | deg |  |  |  | not measured |
| detected magnitude error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 0.1 | 0.02129 |  | tt sample 3 | 0.014 | 0.02129 | met on the schematic |
| detected magnitude error after calibration at \|Gamma\| 0.5, nominal run at every corner | at most 0.1 |  |  |  |  |  | not measured |
| detected magnitude error, stretch goal | at most 0.05 |  |  |  |  |  | not measured (stretch) |
| TIA outputs settle after each load step | at most 40 |  | ns |  |  |  | not measured |
| detection-mode supply power | at most 4 | 3.802 | mW | tt | 3.802 | 3.802 | met on the schematic |
| detection-mode supply power, stretch goal | at most 2 | 3.802 | mW | tt | 3.802 | 3.802 | missed on the schematic (stretch) |
| supply current with every block powered down, clocks and PA drive running | at most 10 | 4.217 | uA | ff_hot | 4.217 | 4.217 | met on the schematic |
| whole circuit from enable: search, reference, four phases; detected phase error | at most 20 | 1.649 | deg | tt | 1.649 | 1.649 | met on the schematic |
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

The whole-circuit run settled at code 152, with DONE 1.314 us after EN, and read the four loads
within 1.649 degrees and 0.0089 of their true Gamma. Of the two planted faults, the clock-gate
fault was caught by the power-down row, and the DTC bit-swap fault stays on the pending list,
because the step row already fails without it.

The run took 82 minutes of wall time and 473 minutes of ngspice CPU (user and system time of each
ngspice process): 437 for the rows and 36 for the faults. That is over the plan's 300 CPU minutes,
and over its 15 minutes a run in five runs: the whole-circuit run (41.1), detect at ff_hot
(31.6), the clock-gate fault's pdown (20.0), iqcal at ff_hot (19.7) and pdown (16.7). `.ci/run`
prints the CPU of each bench after the pending list.

A second `.ci/run`, in a fresh clone of commit 60ba71b (the same circuits and benches, with one
writer for the CPU record), started at 10:41 UTC and ended SIGNOFF OPEN with the same table, in a spec check of 3904 s, the clock-gate fault caught, and exit status 0. It used 502.7
ngspice CPU minutes.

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
the gm/ID and delay tables and the DTC netlist, `make crossed` runs each block's shortest bench
at the crossed corners (sf and fs, cold and hot, at both supplies, fast and hot at the low
supply, the locked corners with typical passives, and passives against the transistors) from
`signoff/crossed/decal_crossed.toml`, `make mismatch-corners` runs detect with its mismatch
samples at ss_hot and ff_cold, and `make cputime` prints the ngspice CPU of every run under
`build/signoff`. None of these runs in CI.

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
| `layout/` | the KLayout script that draws the phase detector from the kit's PCells (`make layout`) |
| `python/decal/` | readout, measurements, bench decks, table generators and the phasor budget |
| `signoff/` | `decal.toml`, the copy of the locked limits, and `pending`; `drawn/` holds the drawn phase detector's own configuration (`make drawn`) and `crossed/` the crossed corners (`make crossed`), neither in CI |
| `tests/` | unit tests, `tests/cases/`, `tests/faults/` |
| `doc/` | datasheet, design notes, design review, plots |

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
commit e88daef, started 2026-12-20 at 21:34 UTC on this project's eight-core machine. Its last
line for the main configuration was SIGNOFF OPEN: every row that failed stands in
`signoff/pending`, so nothing is signed off yet. Every figure comes from the schematic with
estimated wire loads. The drawn phase detector passed its own configuration in the same run
(SIGNOFF PASS: 0 DRC errors, an LVS match, an extracted offset of 0.020 to 0.079 degrees against
0.3, and its planted layout fault caught), but no bench of the main configuration simulates its
extracted netlist yet. Rows with mismatch samples are judged at tt over their samples. Each row
that the specification binds at every corner also has a nominal row at all five corners, which
reads "not measured" while any corner gives no figure.

The DTC in CI is still the third attempt, a six-stage RC chain. At ss_cold and ss_hot it stops
passing the 2.4 GHz clock, so the iqcal, detect and dtc benches find no LO component there, and
the whole-circuit runs end at code 255. The dtc bench holds each code until its last two LO
periods agree within 0.1 degree, and this chain's floating bank plates fail that at every corner
where it runs (code 128 moves 5.11 degrees at tt, 0.60 at ff_cold, code 64 0.56 at ff_hot), so
the dtc rows read no figure. The fourth attempt (design notes, DTC) passes the clock at every
corner but misses the fast corners and the power row, and is kept on a branch. The figures of
the nominal runs below are read from the same run's bench logs.

| Nominal run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IQ phase error at the settled code (deg) | 0.854 at code 149 | no LO | no LO | 0.601 at code 214 | 0.008 at code 215 |
| comparator flips over the codes visited | 1 | no LO | no LO | 1 | 1 |
| dtc bench | code 128 unsettled (5.11 deg) | no LO | no LO | code 128 unsettled (0.60 deg) | code 64 unsettled (0.56 deg) |
| detected phase error (deg) | 1.095 | no LO | no LO | 3.589 | 5.455 |
| detected magnitude error | 0.0127 | no LO | no LO | 0.0310 | 0.0431 |
| TIA settling (ns) | 22.49 | no LO | no LO | 16.59 | 19.43 |
| whole circuit: detected phase error (deg) | 1.398 at code 149 | 133.9 at code 255 | 148.1 at code 255 | 3.533 at code 214 | 5.515 at code 215 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IQ phase error after calibration at the settled code, at the mixer gates | at most 6 | 1.835 | deg | tt sample 6 | 0.003 | 1.835 | met on the schematic |
| IQ phase error after calibration at the settled code, nominal run at every corner | at most 6 |  | deg |  |  |  | not measured |
| comparator decisions change exactly once, between the settled code and one neighbour | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| comparator decisions change exactly once, nominal run at every corner | at least 1, at most 1 |  |  |  |  |  | not measured |
| Q-to-I phase range covers 90 degrees (margin on the nearer side) | at least 0 |  | deg |  |  |  | not measured |
| Q-to-I phase range covers 90 degrees, nominal run at every corner | at least 0 |  | deg |  |  |  | not measured |
| largest phase step between adjacent DTC codes | at most 3 |  | deg |  |  |  | not measured |
| largest phase step between adjacent DTC codes, nominal run at every corner | at most 3 |  | deg |  |  |  | not measured |
| detected phase error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 20 | 1.098 | deg | tt sample 2 | 0.5585 | 1.098 | met on the schematic |
| detected phase error after calibration at \|Gamma\| 0.5, nominal run at every corner | at most 20 |  | deg |  |  |  | not measured |
| detected magnitude error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 0.1 | 0.02047 |  | tt sample 2 | 0.01358 | 0.02047 | met on the schematic |
| detected magnitude error after calibration at \|Gamma\| 0.5, nominal run at every corner | at most 0.1 |  |  |  |  |  | not measured |
| detected magnitude error, stretch goal | at most 0.05 |  |  |  |  |  | not measured (stretch) |
| TIA outputs settle after each load step | at most 40 |  | ns |  |  |  | not measured |
| detection-mode supply power | at most 4 | 3.887 | mW | tt | 3.887 | 3.887 | met on the schematic |
| detection-mode supply power, stretch goal | at most 2 | 3.887 | mW | tt | 3.887 | 3.887 | missed on the schematic (stretch) |
| supply current with every block powered down, clocks and PA drive running | at most 10 | 4.364 | uA | ff_hot | 4.364 | 4.364 | met on the schematic |
| whole circuit from enable: search, reference, four phases; detected phase error | at most 20 | 1.398 | deg | tt | 1.398 | 1.398 | met on the schematic |
| whole circuit from enable at every corner; detected phase error | at most 20 | 148.1 | deg | ss_hot | 1.398 | 148.1 | missed on the schematic |
| worst loop phase margin of the TIAs and the self-biased gm stage | at least 60 | 80.78 | deg | ss_cold | 80.78 | 103.54 | met on the schematic |
| self-biased nodes within 1% of VDD of their final value after enable, from either rail | at most 1000 | 430.59 | ns | ss_cold | 280.06 | 430.59 | met on the schematic |
| calibration complete after enable, full binary search on the model | at most 5 |  | us |  |  |  | not measured |
| IQ phase after calibration, model against transistors at the same corner | at most 3 |  | deg |  |  |  | not measured |
| failures of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |

The transient benches that judge the phase detector's output now integrate with the
trapezoidal method at a 10 to 12 ps maximum step. Gear at a 50 ps step, used before, read the pd
output almost three codes high at tt, which was the systematic part of the offsets that earlier
runs showed between the comparator's crossing and the gates' 90 degrees (design notes, Bench
cost). In this run every one of the eight IQ mismatch samples flips exactly once, six of them
within one code of the gates' code, and the whole circuit at tt settled at code 149 with DONE
0.939 us after EN. Its operating point with EN low now converges at ss_cold too, because the
disabled receive-path stages are held at vss.

The spec check took 4939 s, and its ngspice runs used 595.5 CPU minutes (user and system time
of each ngspice process): function 194.1 over 5 runs, iqcal 187.2 over 13, detect 138.2 over 9,
dtc 56.4 over 9, pdown 17.6, startup 1.9 and stab 0.1. That is about twice the plan's 300 CPU
minutes before the planted faults, and 21 runs exceed the plan's 15 minutes a run, the longest
the whole-circuit run at ff_cold (40.3). Up to 40 runs shared the eight cores, which raises each
run's CPU time against a run with a core to itself (a dtc run took 6.2 CPU minutes here and 4.5
alone). `.ci/run` prints the CPU of every run, the total and the wall time it means on eight and
on two cores after the pending list.

Of the two planted faults of the main configuration, the clock-gate fault was caught by the
power-down row, and the DTC bit-swap fault stays on the pending list, because dtc_step_corners
reads no figure without it. With the faults (30.2 and 17.4 CPU minutes) the run used 643.1
ngspice CPU minutes (the drawn pd's five offset runs recorded no time in that run; their deck now
records it, 4.1 minutes in a `make drawn` run). `.ci/run` took 103 minutes of wall time (21:34:34
to 23:17:35 UTC) and exited with status 0.

## Using it

Two commands do all the set-up on a fresh machine (Debian, as root, with the kit under
`PDK_ROOT`); each installs what it needs (Debian packages, then a Python virtual environment in
`build/venv`).

| Command | What it does |
|---|---|
| `make sim` | the main job: the detect bench at tt, with a line for each ngspice run as it starts and ends, then the detected Gamma of the four loads beside the true ones and their errors |
| `make test` | the unit tests, the logic test in Icarus, the search logic through the OpenROAD flow (`make logic`), the drawn phase detector (`make layout`), and `signoff run` on `signoff/decal.toml` and, beside it, `signoff/drawn/pd.toml` |

Other targets: `make blocks` runs the block benches that no row names (refnet large-signal, mixer
conduction, gm harmonics, pd settling, comparator decisions) at their worst corners,
`make budget` prints the phasor budget of the detected error per corner, `make dtc-sweep` runs
the dtc bench at all 256 codes at tt and ff_cold, `make tables` rebuilds
the gm/ID and delay tables and the DTC netlist, `make crossed` runs each block's shortest bench
at the crossed corners (sf and fs, cold and hot, at both supplies, fast and hot at the low
supply, the locked corners with typical passives, and passives against the transistors) from
`signoff/crossed/decal_crossed.toml`, `make mismatch-corners` runs detect with its mismatch
samples at ss_hot and ff_cold, and `make cputime` prints the ngspice CPU of every run under
`build/signoff`. None of these runs in CI.

The project needs the sign-off command `signoff`, installed on this machine, with ngspice 45,
Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, KLayout and
Netgen. Only a last line of SIGNOFF PASS from `signoff run` means signed off;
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
| `rtl/` | the search logic, its Icarus test and its reset test |
| `flow/` | the script, configuration and SDC that take the search logic through the OpenROAD flow |
| `layout/` | the KLayout script that draws the phase detector from the kit's PCells (`make layout`) |
| `python/decal/` | readout, measurements, bench decks, table generators and the phasor budget |
| `signoff/` | `decal.toml`, the copy of the locked limits, and `pending`; `drawn/` holds the drawn phase detector's own configuration (`make drawn`, also run by `make test`) and `crossed/` the crossed corners (`make crossed`, not in CI) |
| `tests/` | unit tests, `tests/cases/`, `tests/faults/` |
| `doc/` | datasheet, design notes, design review, plots |

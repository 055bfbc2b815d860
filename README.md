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
commit 4d9cdee, started 2026-12-22 at 00:06 UTC on an eight-core machine; the runs of 798e174 and
e5f0036 (2026-12-21) gave the same table row for row. Its spec check ended SIGNOFF OPEN with 15 of
26 items met: every row that failed stands in `signoff/pending`, so nothing is signed off yet. Every
transistor figure comes from the schematic with estimated wire loads. The logic rows come from
Icarus on the RTL and the routed netlist, and from the OpenROAD flow. The drawn phase detector
passed its own configuration in the same run (SIGNOFF PASS: 0 DRC errors, an LVS match, its
extracted offset row at five corners and its planted layout fault caught), but no bench of the main
configuration simulates its extracted netlist yet. Rows with mismatch samples are judged at tt over
their samples. Each row that the specification binds at every corner also has a nominal row at all
five corners, which reads "not measured" while any corner gives no figure.

The every-corner detection rows now read the whole-circuit run. The search ends 0.720 us after EN
at every corner (three clocks for bits 7 to 4, two for bits 3 to 0), against 0.939 us before. The
DTC in CI is still the third attempt, a six-stage RC chain. At ss_cold and ss_hot it stops passing
the 2.4 GHz clock, so the iqcal and dtc benches find no LO component there, and the whole-circuit
runs end at code 255 with nothing to detect. The TIA settling row is met there only because the
TIAs settle after the CAL and load steps of a receive path whose mixers do not switch. The dtc
bench holds each code for a number of LO periods set by the bank weight that switches, fails
unless its last two periods agree within 0.1 degree, and gives figures at tt and the fast corners:
the range is met, and the step row misses by the backward MSB step of this bank (3.149 degrees at
tt). The step figures are read a few LO periods after each code change, with the codes entered in
ascending order. The off plates of the bank float, so a code keeps creeping long after that, and
the step grows as the plates settle: the figures understate the settled step, and at the fast
corners, where they are met, the settled step lies closer to the limit than they show. The figures
of the nominal runs below are read from the bench logs of the run of 798e174.

| Nominal run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IQ phase error at the settled code (deg) | 0.232 at code 150 | no LO | no LO | 0.601 at code 214 | 0.008 at code 215 |
| comparator flips over the codes visited | 3 | no LO | no LO | 1 | 1 |
| dtc bench, a few LO periods after each code change: range margin, largest step (deg) | 53.81, 3.149 back at 127 | no LO | no LO | 15.88, 2.543 back at 127 | 15.93, 2.438 back at 127 |
| whole circuit: code, DONE after EN (us) | 149, 0.720 | 255, 0.720 | 255, 0.720 | 214, 0.720 | 215, 0.720 |
| whole circuit: detected phase error (deg) | 1.39 | 133.9 | 148.1 | 3.549 | 5.518 |
| whole circuit: detected magnitude error | 0.0133 | 0.325 | 0.423 | 0.0304 | 0.0434 |
| whole circuit: TIA settling (ns) | 22.38 | 29.41 | 30.56 | 16.58 | 19.45 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from enable: search, reference, four phases; detected phase error | at most 20 | 1.39 | deg | tt | 1.39 | 1.39 | met on the schematic |
| whole circuit from enable at every corner; detected phase error | at most 20 | 148.1 | deg | ss_hot | 1.39 | 148.1 | missed on the schematic |
| detected phase error after calibration at \|Gamma\| 0.5, whole circuit from enable at every corner | at most 20 | 148.1 | deg | ss_hot | 1.39 | 148.1 | missed on the schematic |
| detected magnitude error after calibration at \|Gamma\| 0.5, whole circuit from enable at every corner | at most 0.1 | 0.4228 |  | ss_hot | 0.01328 | 0.4228 | missed on the schematic |
| TIA outputs settle after each load step, whole circuit from enable at every corner | at most 40 | 30.56 | ns | ss_hot | 16.58 | 30.56 | met on the schematic |
| detected magnitude error, stretch goal, whole circuit from enable at every corner | at most 0.05 | 0.4228 |  | ss_hot | 0.01328 | 0.4228 | missed on the schematic (stretch) |
| IQ phase error after calibration at the settled code, at the mixer gates | at most 6 | 1.835 | deg | tt sample 6 | 0.003 | 1.835 | met on the schematic |
| IQ phase error after calibration at the settled code, nominal run at every corner | at most 6 |  | deg |  |  |  | not measured |
| comparator decisions change exactly once, between the settled code and one neighbour | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| comparator decisions change exactly once, nominal run at every corner | at least 1, at most 1 |  |  |  |  |  | not measured |
| detected phase error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 20 | 1.105 | deg | tt sample 2 | 0.5606 | 1.105 | met on the schematic |
| detected magnitude error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 0.1 | 0.02051 |  | tt sample 2 | 0.01362 | 0.02051 | met on the schematic |
| detection-mode supply power | at most 4 | 3.895 | mW | tt | 3.895 | 3.895 | met on the schematic |
| detection-mode supply power, stretch goal | at most 2 | 3.895 | mW | tt | 3.895 | 3.895 | missed on the schematic (stretch) |
| supply current with every block powered down, clocks and PA drive running | at most 10 | 4.694 | uA | ff_hot | 4.694 | 4.694 | met on the schematic |
| Q-to-I phase range covers 90 degrees (margin on the nearer side) | at least 0 | 47.693 | deg | tt sample 2 | 47.693 | 56.857 | met on the schematic |
| Q-to-I phase range covers 90 degrees, nominal run at every corner | at least 0 |  | deg |  |  |  | not measured |
| largest phase step between adjacent DTC codes | at most 3 | 3.1719 | deg | tt sample 2 | 2.9508 | 3.1719 | missed on the schematic |
| largest phase step between adjacent DTC codes, nominal run at every corner | at most 3 |  | deg |  |  |  | not measured |
| worst loop phase margin of the TIAs and the self-biased gm stage | at least 60 | 80.78 | deg | ss_cold | 80.78 | 103.54 | met on the schematic |
| self-biased nodes within 1% of VDD of their final value after enable, from either rail | at most 1000 | 430.59 | ns | ss_cold | 280.06 | 430.59 | met on the schematic |
| calibration complete after enable, full binary search on the model | at most 5 |  | us |  |  |  | not measured |
| IQ phase after calibration, model against transistors at the same corner | at most 3 |  | deg |  |  |  | not measured |
| failures of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 4.283 | ns | tt | 4.283 | 4.283 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.134 | ns | tt | 0.134 | 0.134 | met |

The three flips at tt come from code 150, the gates' own code, which reads +0.12 mV at the
comparator when entered from 148 and -0.52 mV after the half-range jump: the tail of the third
DTC's floating plates after bit 7 switches (design notes, Half-range jump in the IQ calibration).
All eight mismatch samples flip exactly once. The detect bench at tt also printed the error of
captures taken as single samples of the TIA outputs: 1.257 degrees and 0.0132 when all three
captures sit at one LO phase, 2.173 and 0.0211 at any three phases, with 1.44 and 1.54 mV of
2.4 GHz ripple on I and Q (datasheet, Operation).

The spec check took 1486 s and the planted faults 759 s. `.ci/run` took 39.0 minutes of wall time
(00:06:03 to 00:45:05 UTC) and exited with status 0, inside the 60 on eight cores that the plan
allows. Its ngspice runs used 166.6 CPU minutes (user and system time of each ngspice process),
inside the plan's 300: function 50.5 over 5 runs (9.7 to 10.5 each), iqcal 51.6 over 13 (0.1 at
the slow corners, where no LO runs, and 4.0 to 7.3 elsewhere), detect 28.5 over 5 (4.4 to 6.7),
pdown 10.5, dtc 6.6 over 9, the drawn pd's offset runs 1.8, startup 0.7 and stab under 0.1, and in
the planted faults the power-down rerun 12.6 and the dtc reruns 3.8. Every bench is inside its
share of the plan, but some single runs are over theirs: two iqcal runs (6.7 and 7.3 against 5),
three detect runs (6.2 to 6.7 against 6), and the power-down run and its rerun (10.5 and 12.6
against 8). The same circuits and benches took 71.5 minutes and 387.5 CPU minutes in the CI run of
798e174, 57.4 and 267.7 in that of e5f0036 and 93.5 and 498.9 in that of 5ec3272, each on the
machine of its session, so whether CI fits the plan depends on the machine. In the slower runs the
power-down run, late in the locked order, ended the spec check, and its rerun by the clock-gate
fault took nearly all of the planted faults' time after it (design notes, Cost of the CI run after
the shorter search). `.ci/run` prints the CPU of every run, the total and the wall time it means on
eight and on two cores after the pending list.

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

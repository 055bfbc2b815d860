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
commit 9c672e0, started 2026-12-20 at 16:17 UTC on this project's eight-core machine. Its last
line was SIGNOFF OPEN: every row that failed stands in `signoff/pending`, so nothing is signed off
yet. Every figure comes from the schematic with estimated wire loads. The phase detector is drawn
(`make layout`, `make drawn`), with no DRC errors and an LVS match, but it is checked in its own
configuration outside CI, and no bench of the main configuration simulates its extracted netlist.
Rows with mismatch samples are judged at tt over their samples. Each row that the specification
binds at every corner also has a nominal row at all five corners, which reads "not measured"
while any corner gives no figure.

The DTC in CI is still the third attempt, a six-stage RC chain. At ss_cold and ss_hot it stops
passing the 2.4 GHz clock, so the iqcal, detect and dtc benches find no LO component there, and
the whole-circuit run at ss_cold fails at its operating point. The dtc bench now holds each code
until its last two LO periods agree within 0.1 degree, and this chain's floating bank plates fail
that at every corner where it runs (code 128 moves 5.07 degrees at tt, code 64 about 0.6 degrees
at ff_cold and ff_hot), so the dtc rows read no figure. The fourth attempt (design notes, DTC)
passes the clock at every corner but misses the fast corners and the power row, and is kept on
a branch. The figures of the nominal runs below are read from the same run's bench logs.

| Nominal run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IQ phase error at the settled code (deg) | 0.767 at code 152 | no LO | no LO | 0.577 at code 217 | 1.923 at code 220 |
| comparator flips over the codes visited | 1 | no LO | no LO | 1 | 1 |
| dtc bench | code 128 unsettled (5.07 deg) | no LO | no LO | code 64 unsettled (0.62 deg) | code 64 unsettled (0.57 deg) |
| detected phase error (deg) | 1.772 | no LO | no LO | 3.993 | 5.414 |
| detected magnitude error | 0.0140 | no LO | no LO | 0.0307 | 0.0438 |
| TIA settling (ns) | 22.42 | no LO | no LO | 16.62 | 19.38 |
| whole circuit: detected phase error (deg) | 1.617 at code 152 | operating point fails | 139.1 at code 255 | 3.908 at code 217 | 5.442 at code 220 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IQ phase error after calibration at the settled code, at the mixer gates | at most 6 | 2.493 | deg | tt sample 3 | 0.334 | 2.493 | met on the schematic |
| IQ phase error after calibration at the settled code, nominal run at every corner | at most 6 |  | deg |  |  |  | not measured |
| comparator decisions change exactly once, between the settled code and one neighbour | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| comparator decisions change exactly once, nominal run at every corner | at least 1, at most 1 |  |  |  |  |  | not measured |
| Q-to-I phase range covers 90 degrees (margin on the nearer side) | at least 0 |  | deg |  |  |  | not measured |
| Q-to-I phase range covers 90 degrees, nominal run at every corner | at least 0 |  | deg |  |  |  | not measured |
| largest phase step between adjacent DTC codes | at most 3 |  | deg |  |  |  | not measured |
| largest phase step between adjacent DTC codes, nominal run at every corner | at most 3 |  | deg |  |  |  | not measured |
| detected phase error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 20 | 1.775 | deg | tt sample 3 | 1.064 | 1.775 | met on the schematic |
| detected phase error after calibration at \|Gamma\| 0.5, nominal run at every corner | at most 20 |  | deg |  |  |  | not measured |
| detected magnitude error after calibration, worst of four phases at \|Gamma\| 0.5 | at most 0.1 | 0.01615 |  | tt sample 1 | 0.01218 | 0.01615 | met on the schematic |
| detected magnitude error after calibration at \|Gamma\| 0.5, nominal run at every corner | at most 0.1 |  |  |  |  |  | not measured |
| detected magnitude error, stretch goal | at most 0.05 |  |  |  |  |  | not measured (stretch) |
| TIA outputs settle after each load step | at most 40 |  | ns |  |  |  | not measured |
| detection-mode supply power | at most 4 | 3.901 | mW | tt | 3.901 | 3.901 | met on the schematic |
| detection-mode supply power, stretch goal | at most 2 | 3.901 | mW | tt | 3.901 | 3.901 | missed on the schematic (stretch) |
| supply current with every block powered down, clocks and PA drive running | at most 10 | 4.171 | uA | ff_hot | 4.171 | 4.171 | met on the schematic |
| whole circuit from enable: search, reference, four phases; detected phase error | at most 20 | 1.617 | deg | tt | 1.617 | 1.617 | met on the schematic |
| whole circuit from enable at every corner; detected phase error | at most 20 |  | deg |  |  |  | not measured |
| worst loop phase margin of the TIAs and the self-biased gm stage | at least 60 | 80.79 | deg | ss_cold | 80.79 | 103.55 | met on the schematic |
| self-biased nodes within 1% of VDD of their final value after enable, from either rail | at most 1000 | 430.62 | ns | ss_cold | 279.12 | 430.62 | met on the schematic |
| calibration complete after enable, full binary search on the model | at most 5 |  | us |  |  |  | not measured |
| IQ phase after calibration, model against transistors at the same corner | at most 3 |  | deg |  |  |  | not measured |
| failures of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |

In the whole-circuit run at tt the search settled at code 152 with DONE 0.939 us after EN, and
the four loads read within 1.617 degrees and 0.0128 of their true Gamma. The settling row reads
"not measured" only because the slow corners give no detect figure; the three corners that run
settle in 16.6 to 22.4 ns into the 0.5 pF load. Every one of the eight IQ mismatch samples flips
exactly once over the codes it visited; four of them needed a second window, three or four codes
above the gates' code.

The spec check took 5975 s, and its ngspice runs used 683.8 CPU minutes (user and system time
of each ngspice process): iqcal 239.7 over 13 runs, detect 191.0 over 9, function 146.7 over 5,
dtc 88.1 over 9, pdown 16.6, startup 1.6 and stab 0.1. That is more than twice the plan's 300 CPU
minutes before the planted faults, and 22 runs exceed the plan's 15 minutes a run, the longest
the whole-circuit run at ff_cold (45.2). During its first quarter hour other simulations of ours
shared the machine. `.ci/run` prints the CPU of every run, the total and the wall time it means
on eight and on two cores after the pending list.

Of the two planted faults, the clock-gate fault was caught by the power-down row, and the DTC
bit-swap fault stays on the pending list, because dtc_step_corners reads no figure without it.
With the faults (38.4 and 16.2 CPU minutes) the run used 738.4 ngspice CPU minutes, and
`.ci/run` took 117 minutes of wall time (16:17:51 to 18:14:41 UTC), close to the two hours that
CI allows. The log shows no "sign-off failed" line; the exit status itself was not recorded.

## Using it

Two commands do all the set-up on a fresh machine (Debian, as root, with the kit under
`PDK_ROOT`); each installs what it needs (Debian packages, then a Python virtual environment in
`build/venv`).

| Command | What it does |
|---|---|
| `make sim` | the main job: the detect bench at tt, then the detected Gamma of the four loads beside the true ones |
| `make test` | the unit tests, the logic test in Icarus, the drawn phase detector (`make layout`), and `signoff run` on `signoff/decal.toml` and `signoff/drawn/pd.toml` |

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
Icarus Verilog, Yosys, KLayout and Netgen. Only a last line of SIGNOFF PASS from `signoff run` means signed off;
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
| `signoff/` | `decal.toml`, the copy of the locked limits, and `pending`; `drawn/` holds the drawn phase detector's own configuration (`make drawn`, also run by `make test`) and `crossed/` the crossed corners (`make crossed`, not in CI) |
| `tests/` | unit tests, `tests/cases/`, `tests/faults/` |
| `doc/` | datasheet, design notes, design review, plots |

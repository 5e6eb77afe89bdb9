# Seaquad

Seaquad is a quadrature direct-conversion downmixer hard macro on IHP SG13G2 for a
multi-band UWB receiver (bands centred on 3.432, 3.96 and 4.488 GHz). It runs from one
supply of 1.08 to 1.32 V over -40 to 85 C, takes a single-ended RF input from a 50 ohm
source through an off-core coil, a 0/90/180/270 degree LO at 0 dBm, EN and a 4-bit gain
trim code, and drives four baseband pins (BBIP, BBIN, BBQP, BBQN). Every block is built
from the kit's sg13_lv devices, rppd, rhigh and cap_cmim.

```
 RF pin -- coil (off-core) -- Cblk --+-- RFG: gates of the 4 transconductors, Rg to VBIAS
                                     |
 LO0   -> lo_buffer -> I+ switch     +-> mixer_core I -- IP/IN --> bb_coupling -> sf_buffer -> BBIP/BBIN
 LO180 -> lo_buffer -> I- switch     |
 LO90  -> lo_buffer -> Q+ switch     +-> mixer_core Q -- QP/QN --> bb_coupling -> sf_buffer -> BBQP/BBQN
 LO270 -> lo_buffer -> Q- switch                              ^ VCM, WAKE           ^ VSF
 EN, T3..T0 -> bias_gen --> VBIAS, VCM, VSF, WAKE, ENL -------+---------------------+
```

Each mixer core has two branches, an NMOS transconductor with an NMOS switch on its drain
and an rppd load. The bias generator holds the transconductors' gm over temperature and
supply with a PTAT beta-multiplier current plus a CTAT current, and sets their current with
a binary-weighted DAC of repeated units into a replica (VBIAS). After EN rises, a wake timer
holds WAKE high for 55 to 83 ns (startup bench), which boosts the VBIAS and VCM replicas and shorts the
coupling resistors. With EN low, every current path is cut and the pins sit at VSS.

## Sign-off and tools

The project needs `signoff`, the sign-off command on this machine, and ngspice with the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. Rows that are not met yet are listed in `signoff/pending`, which every run
prints. Python 3.11 with numpy runs the measurement and trim scripts, and pytest runs
their tests; `make` installs both into `build/venv`.

You need two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | one conversion at tt, code 8, 3.96 GHz, printing the gain of I and Q |
| `make check` | gm/ID tables, the project's tests, `signoff run` on each configuration, and the open items |

`.ci/run` installs what is missing and runs `make check`. You can run any bench at one
corner with `make BENCH CORNER=slow_cold` (for example `make dac CORNER=fast_hot`), and
`make gmid` writes the gm/ID tables to `build/gmid/`.

`make crossings` runs each block's shortest bench at the crossings of the ranges that
the four corners leave out (for example ff at 1.08 V and 85 C, or ss devices with bcs
passives). It uses `crossings/crossings.toml`, which CI does not run, and `JOBS=3` caps
the simulations that run at once. Its last table of figures is in the design notes.

## Results

Every figure below is from the schematic (no layout is drawn yet) and was printed by
`signoff run signoff/seaquad.toml` inside `.ci/run` on a clean clone of commit 530f242,
on 2026-12-22. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C),
slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), with wcs passives on the slow
corners and bcs on the fast one. Rows gain_trim and gain_untrimmed run at 27 C and 1.2 V
on each process corner's models. Mismatch rows take fixed seeds at tt. The last column is
the bench and its CPU time at tt without mismatch samples, from `tools/bench_cpu.sh`
(user plus system time of signoff and ngspice).

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Bench, CPU s at tt |
|---|---|---|---|---|---|---|
| convert_typ | at least 2 dB | 6.50 |  |  |  | convert, 29 |
| gain | at least 2 dB | 4.49 | 3.53 | 3.43 | 4.05 | gain, 182 |
| gain_trim | 4.25 to 5.75 dB | 5.14 | 4.89 |  | 5.05 | trim, 107 |
| gain_untrimmed | none (printed) | 6.51 | 6.91 |  | 6.40 | trim, 107 |
| p1db | at least -15 dBm | -0.7 | -4.4 | -3.7 | 1.2 | p1db, 291 |
| s11 | at most -7 dB | -11.1 | -10.6 | -10.6 | -11.3 | s11, 92 |
| wake | at most 150 ns | 83 | 105 | 103 | 64 | wake, 236 |
| wake_mismatch | at most 150 ns | 86 (worst of 4 samples) |  |  |  | wake, 236 |
| idd_active | at most 17 mA | 5.62 |  |  |  | gain, 182 |
| idd_off | at most 5 uA | 0.10 | 0.06 | 0.12 | 1.64 | powerdown, 57 |
| hp_corner | at most 4.125 MHz | 1.68 | 1.06 | 1.40 | 2.80 | baseband, 2 |
| dac_span | at least 6 dB | 7.13 | 7.26 | 7.15 | 6.47 | dac, 281 |
| dac_step | at most 1.2 dB | 0.92 | 0.95 | 0.95 | 0.84 | dac, 281 |
| dac_step_mismatch | at most 1.2 dB | 0.99 (worst of 20 samples) |  |  |  | dac, 281 |
| bias_startup | at most 50 ns | 28.9 | 31.8 | 33.9 | 33.6 | startup, 26 |
| lo_startup | at most 30 ns | 3.3 | 5.7 | 5.7 | 2.1 | lostart, 30 |
| nf | at most 15 dB (stretch) | 43.0 | 40.6 | 47.1 | 34.4 | noise, 29 |
| sink_headroom | at least 0.15 V (own row) | 0.304 | 0.154 | 0.249 | 0.378 | p1db, 291 |
| wake_rearm | 0.95 to 1.05 (own row) | 1.000 | 1.000 | 1.000 | 1.000 | startup, 26 |
| dac_monotonic | at least 0 dB (own row) | 0.22 | 0.24 | 0.22 | 0.23 | dac, 281 |
| dac_monotonic_mismatch | at least 0 dB (own row) | 0.18 (worst of 20 samples) |  |  |  | dac, 281 |
| model_gain | at most 0.5 dB | not built | | | | model |
| iip3 | at least -5 dBm (model, stretch) | not built | | | | model |

The gain row is the worst of I, Q and the three bands with the code trimmed at 27 C and
1.2 V. The noise figure is an estimate from `.noise` at the operating point with the LO
stopped, where both switches of a branch pair sit half on, so it is not the mixer's
noise figure; the row is a stretch row and stays open in `signoff/pending`.

A whole-circuit transient of 100 ns (the convert deck run to 100 ns at tt) costs 48 s of
CPU. The CI run of commit 530f242 took 1681 s of wall time on 8 cores, of which the spec
check took 1645 s; the 16-code DAC bench with its 20 mismatch samples is the largest part.
The benches were made cheaper after that run (design review case V5), and the VCM
generator was redesigned (case V3). The design notes give each bench's CPU time and the
estimated total since then, from runs of single benches; CI has not run them yet.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `mixer_core`, `lo_buffer`, `rf_core`, `bias_gen`, `bb_coupling`, `sf_buffer` and the top level `seaquad` |
| `benches/` | plain ngspice decks and the evaluation board (`board.inc`) |
| `seaquad/` | waveform measurements, the posts of the decks, the command benches and the production trim script (`trim.py`) |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, run by `make crossings` and not by CI |
| `tests/` | tests of the measurement and trim code, their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `tools/` | the gm/ID sweep (`gmid.py`) and the per-bench CPU timer (`bench_cpu.sh`) |
| `doc/` | the design review of the plan and the design notes |

## Production trim

The trim applies the tester stimulus (3.96 GHz LO, RF at -30 dBm and LO + 100 MHz, 27 C,
1.2 V), measures the baseband tone by a DFT over whole baseband periods, and
binary-searches the code from 8, keeping the nearer of its two bracketing codes against
5.1 dB. The target sits 0.1 dB over the middle of the 4.25 to 5.75 dB window because
4.488 GHz converts about 0.3 dB under 3.96 GHz. `seaquad/trim.py` holds the search, and
`python3 -m seaquad.trim --table FILE --target 5.1` runs it on a measured table of gain by
code. On the whole circuit it runs as `python3 -m seaquad.benches trim` inside the `trim`
bench, which signoff starts at each process corner. The bench then converts the three band
centres at the trimmed code, still at 27 C and 1.2 V, and judges the value of I or Q farthest
from 5 dB (gain_trim).

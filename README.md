# Seaquad

Seaquad is a quadrature direct-conversion downmixer hard macro on IHP SG13G2 for a
multi-band UWB receiver (bands centred on 3.432, 3.96 and 4.488 GHz). It runs from one
supply of 1.08 to 1.32 V over -40 to 85 C, takes a single-ended RF input from a 50 ohm
source through an off-core coil, a 0/90/180/270 degree LO at 0 dBm, EN and a 4-bit gain
trim code, and drives four baseband pins (BBIP, BBIN, BBQP, BBQN). Every block is built
from the kit's sg13_lv devices, rppd, rhigh and cap_cmim, and the RF core is drawn and
simulated from its extraction.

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
prints. Python 3.11 runs the measurement, trim and layout scripts. `make` installs numpy,
pytest, klayout and psutil (which the kit's PCell library imports) into `build/venv`.

| Command | What it does |
|---|---|
| `make convert` | one conversion at tt, code 8, 3.96 GHz, printing the gain of I and Q and their phase |
| `make check` | gm/ID tables, the project's tests, the layout and its extraction, `signoff run` on each configuration, and the open items |
| `make gds` | draws the RF core into `build/gds/rf_core.gds` |
| `make layout` | the GDS, its Magic extraction through `signoff extract`, and the merge of its fingers into `build/extracted/rf_core_fingers.spice` |
| `make layout-png` | the picture `doc/rf_core_layout.png` from the GDS |
| `make BENCH CORNER=C` | one bench at one corner, for example `make dac CORNER=fast_hot` |
| `make core CORNER=C` | the RF core's own row (`signoff/rf_core.toml`) at one corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges, through `crossings/crossings.toml`, which CI does not run (`JOBS=3` caps the runs at once) |
| `make gmid` | the gm/ID tables in `build/gmid/` |

`.ci/run` installs what is missing and runs `make check`.

## Layout

The RF core (Cblk, both mixer cores and the four LO buffers) is drawn by
`layout/rf_core.py` with IHP's PCells, and the LO buffer cell by `layout/lo_buffer.py`.
The I core lies above the RF axis and the Q core is its mirror image below it. The RF pin
and Cblk sit at the west edge on the axis, and the RFG buses of both cores meet on it. In
each core the two transconductors are drawn as units A B B A with a dummy at each end,
each switch unit sits directly over its own transconductor unit on a drain strap of
1.0 um, and the loads and filter capacitors lie beyond the switches. The LO buffers of I
(LO0, LO180) sit at the north edge and those of Q (LO90, LO270) at the south edge, each
pair mirrored about the core's centre line, so every LO path has the same length and
layers. The outputs leave at the east edge as matched pairs, and VSS (Metal1) and VDD
(Metal2) form a ring.

![RF core layout](doc/rf_core_layout.png)

The core is 104.6 x 203.3 um (21,265 um2). In the CI run of commit 557b738, DRC in the kit's
KLayout deck gave no error, LVS matched through Magic and netgen, and the planted layout
fault (one LO buffer wired on to the other channel's switches) failed LVS. Magic extracts
every finger as a device of its own, which the kit's model gives the gate fringe of a
whole device, so `make layout` merges the fingers of each schematic instance and both
configurations simulate that netlist (design notes). The extracted wiring against the
schematic's estimates of the first cut, read from `build/extracted/rf_core.spice` as `make layout` writes it:

| Net | Estimate | Extracted |
|---|---|---|
| RFG | 22 fF | 39.7 fF (the top-up capacitor is 28 fF a core to match) |
| each LO pin | 15 fF | 5.3 fF |
| each switch gate (LOIP, LOIN) | 9 fF | 15.0 and 15.9 fF |
| each transconductor drain node (DP1, DP2, DN1, DN2) | 3 fF | 3.6 fF |
| each mixer output to the east edge | 6 fF | 17.0 and 17.5 fF |

## Results

The figures below were printed by `signoff run` inside `.ci/run` on a clean clone of
commit 557b738, on 2026-12-23. Every bench that holds the RF core simulates its extracted
netlist with the other blocks as schematics (source "extracted"); the baseband bench
holds no RF core (source "schematic"). The signoff report labels every row of
`signoff/seaquad.toml` "on the schematic" because three of its four cells are schematics
(listed in `signoff/pending`). The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), with wcs passives on
the slow corners and bcs on the fast one. Rows gain_trim and gain_untrimmed run at 27 C
and 1.2 V on each process corner's models, where the trim lands on code 6 (tt), 5 (ss)
and 6 (ff). Mismatch rows take fixed seeds at tt, and headroom_mismatch at slow_cold.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| convert_typ | at least 2 dB | 6.00 |  |  |  | extracted | convert |
| gain | at least 2 dB | 4.98 | 4.63 | 4.31 | 4.23 | extracted | gain |
| gain_trim | 4.25 to 5.75 dB | 5.17 | 5.20 |  | 4.79 | extracted | trim |
| gain_untrimmed | none (printed) | 5.99 | 6.54 |  | 5.81 | extracted | trim |
| p1db | at least -15 dBm | 0.7 | -1.8 | -1.8 | 2.3 | extracted | p1db |
| s11 | at most -7 dB | -8.3 | -7.9 | -7.7 | -8.9 | extracted | s11 |
| wake | at most 150 ns | 77.5 | 96.3 | 95.0 | 63.8 | extracted | wake |
| wake_mismatch | at most 150 ns | 78.8 (worst of 4) |  |  |  | extracted | wake |
| idd_active | at most 17 mA | 6.15 |  |  |  | extracted | gain |
| idd_off | at most 5 uA | 0.20 | 0.13 | 0.28 | 2.58 | extracted | powerdown |
| hp_corner | at most 4.125 MHz | 1.67 | 1.05 | 1.39 | 2.79 | schematic | baseband |
| dac_span | at least 6 dB | 6.92 | 6.97 | 6.94 | 6.48 | extracted | dac |
| dac_step | at most 1.2 dB | 0.92 | 0.92 | 0.92 | 0.98 | extracted | dac |
| dac_step_mismatch | at most 1.2 dB | 1.14 (worst of 20) |  |  |  | extracted | dac |
| bias_startup | at most 50 ns | 30.5 | 39.9 | 38.8 | 32.3 | extracted | startup |
| lo_startup | at most 30 ns | 2.1 | 3.4 | 3.4 | 1.5 | extracted | lostart |
| nf | at most 15 dB (stretch) | 40.0 | 43.4 | 45.8 | 32.5 | extracted | noise |
| model_gain | at most 0.5 dB | not built |  |  |  | model | model |
| iip3 | at least -5 dBm (model, stretch) | not built |  |  |  | model | model |
| sink_headroom | at least 0.15 V (own row) | 0.368 | 0.250 | 0.334 | 0.410 | extracted | p1db |
| headroom_mismatch | at least 0.26 V (own row) |  | 0.328 (worst of 12) |  |  | extracted | headroom |
| wake_rearm | 0.95 to 1.05 (own row) | 1.000 | 1.000 | 1.000 | 1.000 | extracted | startup |
| dac_monotonic | at least 0 dB (own row) | 0.25 | 0.23 | 0.23 | 0.22 | extracted | dac |
| dac_monotonic_mismatch | at least 0 dB (own row) | 0.19 (worst of 20) |  |  |  | extracted | dac |
| quad_phase | 85 to 95 deg (own row) | 90.07 | 90.01 | 90.02 | 90.25 | extracted | convert |
| iq_gain_mismatch | at most 0.5 dB (own row) | 0.45 (worst of 20) |  |  |  | extracted | dac |
| iq_phase_mismatch | at most 5 deg (own row) | 2.21 (worst of 20) |  |  |  | extracted | dac |
| bb_offset_mismatch | at most 10 mV (own row) | 6.77 (worst of 20) |  |  |  | extracted | dac |
| core_gain | at least 6 dB (own row, `signoff/rf_core.toml`) | 7.69 |  | 7.58 | 6.86 | extracted | core |

The gain row is the worst of I, Q and the three bands with the code trimmed at 27 C and
1.2 V. core_gain is the differential gain at the core's outputs into the coupling
network at code 8 and 4.488 GHz. The noise figure is an estimate from `.noise` at the
operating point with the LO stopped, where both switches of a branch pair sit half on, so
it is not the mixer's noise figure; the row is a stretch row and stays open in
`signoff/pending`. The crossings of the ranges (for example ff at 1.08 V and 85 C, where
the gain reads 3.13 dB) are in the design notes with the command that made them.

### CI cost

The CPU time of each bench at tt, from `JOBS=4 tools/bench_cpu.sh` (user plus system time
of signoff and its ngspice runs, one run each, extracted core), and the runs that CI
makes of it:

| Bench | CPU s at tt | Runs in CI |
|---|---|---|
| dac | 116 | 24 (4 corners, 20 samples) |
| wake | 109 | 8 (4 corners, 4 samples) |
| p1db | 166 | 4 |
| gain | 75 | 4 |
| trim | 66 | 3 |
| s11 | 50 | 4 |
| powerdown | 32 | 4 |
| lostart | 26 | 4 |
| startup | 22 | 8 (4 corners, and 4 for the start-up fault) |
| convert | 14 | 8 (4 corners, and 4 for the swapped-LO fault) |
| noise | 12 | 4 |
| core | 32 | 3 |
| headroom | 2 | 16 (4 corners, 12 samples) |
| baseband | 1 | 4 |

The sum is about 95 core-minutes at tt rates. A second clean-clone run of `.ci/run` on
commit 557b738, timed whole, took 5670 s of CPU (94.5 core-minutes, with the package
install, the gm/ID tables, the tests, the layout and both configurations with their
faults) and 769 s of wall time on 8 cores, and printed the same figures as the first,
which took 815 s. On a 2-core machine that is about 48 minutes.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `mixer_core`, `lo_buffer`, `rf_core`, `bias_gen`, `bb_coupling`, `sf_buffer` and the top level `seaquad` |
| `benches/` | plain ngspice decks and the evaluation board (`board.inc`) |
| `seaquad/` | waveform measurements, the finger merge of the extracted netlist, the posts of the decks, the command benches and the production trim script (`trim.py`) |
| `signoff/` | the models configuration, the RF core's analog configuration, the copy of the locked limits and the pending list |
| `layout/` | the RF core and LO buffer layout scripts, and the extraction configuration |
| `crossings/` | the configuration of the crossings, run by `make crossings` and not by CI |
| `tests/` | tests of the measurement, trim and finger-merge code, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | the gm/ID sweep (`gmid.py`), the per-bench CPU timer (`bench_cpu.sh`) and the layout picture (`layout_png.py`) |
| `doc/` | the design review, the design notes and the layout picture |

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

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
holds WAKE high for 60 to 90 ns, which boosts the VBIAS and VCM replicas and shorts the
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

## Results

RESULTS

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `mixer_core`, `lo_buffer`, `rf_core`, `bias_gen`, `bb_coupling`, `sf_buffer` and the top level `seaquad` |
| `benches/` | plain ngspice decks and the evaluation board (`board.inc`) |
| `seaquad/` | waveform measurements, the posts of the decks, the command benches and the production trim script (`trim.py`) |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | tests of the measurement and trim code, their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `tools/` | the gm/ID sweep (`gmid.py`) and the per-bench CPU timer (`bench_cpu.sh`) |
| `doc/` | the design review of the plan and the design notes |

## Production trim

The trim applies the tester stimulus (3.96 GHz LO, RF at -30 dBm and LO + 100 MHz, 27 C,
1.2 V), measures the baseband tone by a DFT over whole baseband periods, and
binary-searches the code from 8, keeping the nearer of its two bracketing codes against
5 dB. `seaquad/trim.py` holds the search, and `python3 -m seaquad.trim --table FILE
--target 5` runs it on a measured table of gain by code. On the whole circuit it runs as
`python3 -m seaquad.benches trim` inside the `trim` bench, which signoff starts at each
process corner.

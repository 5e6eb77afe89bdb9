Design notes
============

Each design failure met so far, with its cause and its fix. Figures are from the
schematic (no layout is drawn yet), from ``signoff sim signoff/seaquad.toml BENCH
--corner C`` runs or from scratch ngspice runs of the same decks, as each entry says.

Measurement code
----------------

- **Four-column wrdata read as two pairs.** ngspice's ``wrdata`` repeats the scale
  before each vector unless ``wr_singlescale`` is set, so a file of four columns can
  be two vectors with their scales or three vectors on one scale. ``read_wrdata``
  treats the file as pairs only where every second column repeats the scale, and
  refuses a file that does not hold the number of vectors its caller expects.
- **Header-only file.** A wrdata file with a header and no rows raised an
  ``IndexError``. ``read_wrdata`` now refuses fewer than 16 rows with a
  ``MeasureError``.
- **Numbers like ``1_000``.** Python's ``float`` accepts underscores, which ngspice
  never writes, so a garbled field could have been read as a number. Each field is
  matched against a regular expression for a number first.
- **A waveform that never settles.** ``settle_time`` refuses a waveform that ends
  outside its band rather than returning the last crossing, and ``wake_time``
  refuses data that end before EN rises.
- **S11 data too coarse.** The first CI run refused the s11 waveforms: a 10 ps
  largest step leaves fewer than 32 points a period at the 4.728 GHz tone. The deck
  now steps at 8, 7 and 6 ps for the three bands.
- **No data for .noise.** A ``save`` of two nodes before ``noise`` left ngspice with
  nothing to save for the noise analysis ("no data saved for Noise analysis"). The
  ``save`` line was removed from the noise part of the deck.
- **DAC bench at 100 MHz.** The first DAC deck measured the 100 MHz gain from RF to
  the BB pins with the LO held. At 100 MHz, Cblk, Rg and the VBIAS node form a divider
  whose impedance falls as the replica's gm rises with the code, so the span read
  4.6 dB at fast_hot where the transconductor's own span is about 5.5 dB. The deck
  now measures at 3.96 GHz at the mixer output, where the 0.66 pF LO filter sets the
  impedance and the voltage follows the transconductor's signal current.
- **LO start-up before the first period.** ``settle_time`` needs its start inside
  the data, but the first per-period swing stands half a period after EN. The post
  starts at the first period and adds the half period.
- **A generator that never starts.** With the start-up device disabled, the post
  exited with an error, which signoff counts as no value rather than a miss. A case
  that never reaches the current floor or never settles now prints the judged window
  as a lower bound (``start_ns = 600 (at least: ...)``), which fails the row.

Bias generator
--------------

- **M2 drain on the wrong node.** The first netlist put the K = 4 device's drain on
  VN, so the multiplier had no loop gain and sat at the start-up device's current.
  M2's drain is on VP, the PMOS diode.
- **Start-up device that kept pulling.** A strong start-up path held VP low after
  the multiplier had started and set the current instead of RS. The start-up
  inverter is now a weak 0.3u/3u PMOS against a 4u/0.5u NMOS on VN, so SU falls as
  soon as VN rises.
- **VP loaded by the VCM boost.** The VCM boost PMOS (96u) hung on VP and slowed
  the multiplier loop to tens of nanoseconds. VCM and VSF now take their current
  from a separate mirror (VPC) fed by eight NMOS units on VN.
- **VCM moved when the boost switched.** The VCM boost branch had a switch the
  main branch lacked, so VCM shifted by tens of millivolts with WAKE. The main
  branch carries a 1.33u switch, a 24th of the boost switch.
- **Kick at the release of the boost (three attempts).** WAKEB rises before WAKE
  falls, so for a fraction of a nanosecond the boost sinks ran without their
  sources and pulled VBIAS and VCM down; at slow_cold VCM fell from 0.77 to 0.59 V
  after the re-arm edge. Attempt 1, slow switch drivers: the sources and sinks then
  overlapped for longer and VBIAS overshot. Attempt 2, decoupling on VPD and VPC:
  start-up slowed and the dip was no smaller. Both were reverted. Attempt 3, a
  copy of the node with its own boost diode, joined to the main node by one
  transmission gate, so that the two switch signals part two nodes at one voltage:
  on VBIAS (0.56 V from 1.08 V at slow_cold) neither device of the gate conducts
  well and the VBIAS start-up slowed from 37 to 55 ns, so VBIAS keeps its separate
  switches; on VCM (near VDD) the PMOS conducts well, and the gate is kept. The VCM
  release now moves VCM by under 1 % (slow_cold, scratch run of the startup deck).
- **Follower gates slow at slow_cold.** With the VCM kick gone, the startup run
  at slow_cold still took 58 ns: the 4u PMOS wake switches in bb_coupling see only
  0.77 V of gate drive from VCM and needed 60 ns to pull the follower gates up.
  They are now 16u (and the NMOS 4u). With the supply fixes below, the startup bench
  reads 39 ns at slow_cold (signoff sim, startup, slow_cold).
- **Replica current fell with the supply.** From 1.2 to 1.08 V (ss, 27 C, code 8)
  the replica current fell 13.7 %, 8 % of it in the multiplier. The replica's series
  PMOS switch (2u) dropped 0.25 V and squeezed the DAC mirror; it is now 8u (and the
  boost switch 56u, keeping 1:7). The multiplier's PMOS mirror went from 3u/0.5u to
  6u/1u. The fall is now 12 %. Making M2 2 um long brought it to 10 % but raised
  the current by a third, which moves the DAC span the wrong way at fast_hot, so it
  was not kept.

RF core and trim
----------------

- **Gain at slow_cold (row gain, open).** Trimmed at 27 C and 1.2 V on the ss
  models to 4.97 dB (code 5), the gain at slow_cold is 2.7 dB at 3.96 GHz and 1.18 dB
  (Q) at 4.488 GHz (gain bench, first CI run). Against 27 C and 1.2 V it loses about
  1.1 dB to the supply (bias current and switch drive), 0.8 dB to the cold (the
  multiplier's current is PTAT, and the transconductor's gm in moderate inversion
  does not follow it), 1.1 dB from 3.96 to 4.488 GHz, and Q is 0.3 dB under I.
  Attempt 1: halving the transconductor's current density (replica 1:4, RL 910 ohm)
  made it worse, 0.55 dB, because the switch's 1/gm rises; reverted. Attempt 2: the
  supply fixes above (PMOS mirror, replica switch). Attempt 3 (scratch runs at
  slow_cold, code 8): the switch width; 8u loses 0.7 dB and 32u gains 0.4 dB at both
  3.96 and 4.488 GHz, the same at 27 C, so the trim takes it back. The fix in view is
  a constant-gm multiplier built from the transconductor's own finger, so that gm
  rather than current is held over temperature and supply.
- **DAC span at fast_hot (row dac_span, open).** At fast_hot the transconductor
  reaches strong inversion above code 8 and gm rises only as about I^0.5, so the
  span is 5.55 dB against 6. Attempt 1: half the current density, 5.68 dB, reverted
  for the gain above. Attempt 2: I0 of 5 units instead of 6 gave 6.35 dB but a first
  step of 1.30 dB at slow_cold, over the 1.2 dB limit; reverted. Attempt 3: the
  supply fixes above, 5.64 dB. The span and the slow_cold first step pull the
  ratio Ilsb/I0 in opposite directions because the inversion level spreads by about
  seven times over the corners; the constant-gm bias above would narrow that spread.

Simulation cost
---------------

- **reltol.** With ``reltol=1e-4`` and a 4 ps largest step, the convert bench took
  twice the CPU time of the default ``reltol=1e-3`` with a 10 ps step and ``gear``,
  and the gains differed by 0.13 dB (7.08 and 6.76 dB against 6.95 and 6.61 dB, tt).
  The benches use the default reltol with gear.

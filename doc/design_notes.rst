Design notes
============

Each design failure met so far, with its cause and its fix. Figures are from the
schematic unless an entry says otherwise, from ``signoff sim signoff/seaquad.toml BENCH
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
  4.6 dB at fast_hot. A second deck measured the RF current at 3.96 GHz with the LO
  held, which reads the transconductor alone: it gave 5.6 dB at fast_hot and a first
  step of 1.04 dB at slow_cold, where whole-circuit conversion runs gave 6.35 dB and
  1.53 dB, because the switching efficiency also rises with the current. The deck now
  converts at every code (16 whole-circuit runs of 40 ns from the operating point).
- **A fitted line took part of the tone.** The baseband tone was measured after a
  straight line fitted to the window had been subtracted, to remove the drift of the
  AC coupling. A line fitted over whole periods of a sine correlates with it, so part
  of the tone went with the line, by an amount set by its phase: I and Q, 90 degrees
  apart, read 0.3 dB apart over four periods and 1.4 dB apart over two. The line and
  the tone are now fitted together (``tone_on_ramp``), and I and Q agree within
  0.01 dB. Every conversion figure (convert, gain, trim, p1db, noise, dac) uses it.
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
  release now kicks VCM by about 3 % for a few nanoseconds instead of pulling it 23 %
  down (slow_cold, scratch run of the startup deck).
- **Follower gates slow at slow_cold.** With the VCM kick gone, the startup run
  at slow_cold still took 58 ns: the 4u PMOS wake switches in bb_coupling see only
  0.77 V of gate drive from VCM and needed 60 ns to pull the follower gates up.
  They are now 16u (and the NMOS 4u). With the later bias changes, the startup bench
  reads 31.8 ns at slow_cold (CI run of commit 530f242).
- **Replica current fell with the supply.** From 1.2 to 1.08 V (ss, 27 C, code 8)
  the replica current fell 13.7 %, 8 % of it in the multiplier. The replica's series
  PMOS switch (2u) dropped 0.25 V and squeezed the DAC mirror; it is now 8u (and the
  boost switch 56u, keeping 1:7). The multiplier's PMOS mirror went from 3u/0.5u to
  6u/1u, which brought the fall to 12 %. The rest came from drain-induced barrier
  lowering: M2's drain sat on VP and the DAC units' drains near VPD, and both follow
  VDD. M2 now has a cascode whose gate is the CTAT node Y (0.8 V, set from ground), and
  the DAC switches are driven from VSS to Y rather than to VDD, so they hold the unit
  drains at a fixed voltage. The switches are 2u a unit, since with the lower gate
  drive a 2u MSB switch starved its eight units and code 8 converted less than code 7
  at fast_hot. The transconductor's gm now falls 0.26 dB from 1.2 to 1.08 V, against
  0.79 dB before (scratch operating points, ss, 27 C).
- **Sink headroom at slow_cold.** The first CI run read 0.098 V across the follower
  sinks at slow_cold and -15 dBm (row sink_headroom, 0.15 V). The VCM replica's
  resistor added too little, because at slow_cold its current is 18 uA rather than 35.
  It went from 8 to 14.6 kohm (rppd 1u/55u, and 24u/55u in the boost copy), which puts
  about 0.26 V across the sinks at slow_cold with no signal (scratch operating point)
  and 0.154 V at -15 dBm (CI run of commit 530f242).

RF core and trim
----------------

- **Gain at slow_cold.** Trimmed at 27 C and 1.2 V on the ss models, the gain at
  slow_cold was 1.18 dB at 4.488 GHz in the first CI run, against 2 dB. It lost about
  1.1 dB to the supply, 0.8 dB to the cold and 1.1 dB from 3.96 to 4.488 GHz, and the
  tone measurement took another 0.3 dB from Q (see above). Attempt 1, half the
  transconductor current density (replica 1:4, RL 910 ohm): 0.55 dB, because the
  switch's 1/gm rises; reverted. Attempt 2, the supply fixes above and a 3.2 nH coil in
  place of 3.6 nH, which moves the match under LO switching from 3.7 to 4.0 GHz
  (S11 at tt from -8.9 to -11.0 dB): 1.77 dB. Attempt 3, a CTAT current added to the
  multiplier's PTAT one at the DAC reference (VND), so that the transconductor's gm
  rather than its current holds over temperature: the gm moves 0.0 dB from 27 to
  -40 C and -0.24 dB to 85 C, against -0.86 and +0.49 dB before (scratch operating
  points, ss). The row now reads 3.53 dB at slow_cold and 3.43 dB at slow_hot (CI run
  of commit 530f242).
- **DAC span and first step.** With the multiplier alone, the conversion span at
  fast_hot was 6.29 dB but the first step at slow_cold was 1.53 dB, over the 1.2 dB
  limit, because the inversion level spread about seven times over the corners. Two
  earlier attempts were judged on the RF-current DAC deck (see above) and reverted:
  an I0 of 5 units instead of 6 widened the span but made the first step worse, and
  half the transconductor current density changed the span by 0.1 dB. With the CTAT
  part the curves of gain against code nearly coincide over the corners. Scratch runs
  of the conversion deck then tried the DAC reference at 4 or 5 units and I0 at 7 or 8
  units; 5 and 7 was kept. The largest step is 0.95 dB (slow_hot) and the smallest
  span 6.47 dB (fast_hot) in the CI run of commit 530f242.
- **Switch width.** Scratch runs at slow_cold and code 8: an 8u switch loses 0.7 dB
  and a 32u switch gains 0.4 dB, the same at 3.96 and 4.488 GHz and at 27 C, so the
  trim would take either back. The switch stays 16u.

Simulation cost
---------------

- **reltol.** With ``reltol=1e-4`` and a 4 ps largest step, the convert bench took
  twice the CPU time of the default ``reltol=1e-3`` with a 10 ps step and ``gear``,
  and the gains differed by 0.13 dB (7.08 and 6.76 dB against 6.95 and 6.61 dB, tt).
  The benches use the default reltol with gear.

LO buffer layout
----------------

The cell is drawn by ``layout/lo_buffer.py``. The entries below were found with
``signoff run`` (``--only drc,lvs``) on a scratch analog configuration that lists the
cell alone.

- **pSD gap between the enable PMOS and the header.** With 0.6 um between their
  active areas, the two PCells' pSD ended 0.24 um apart (pSD.b, 0.31 um). The devices
  are now 0.7 um apart, so their pSD merges.
- **Hold gate strip too small.** The Metal1 strip over the single gate contact of the
  hold device was 0.079 um2 (M1.d, 0.09 um2). It is 0.05 um longer at each end.
- **Fixed bus ends under other sizes.** The script was run with scratch netlists of
  larger drivers (25u/13 to 50u/20 PMOS, 10u/5 to 20u/10 NMOS) to check that a size
  change stays clean. With a 16-finger PMOS driver the RAIL bus stopped short of the
  last source strip, and with an NMOS driver as long as its PMOS the OUT bus over the
  PMOS stopped short of the OUT stub. In both cases LVS split the driver into two
  devices. The bus ends now follow the strips, and the driver group is placed from the
  longer of its two rows. Every variant then passed DRC and LVS.

RF core layout
--------------

The core is drawn by ``layout/rf_core.py``, which places the LO buffer cell of
``layout/lo_buffer.py``. The entries below were found with ``signoff run
--only drc,lvs`` on scratch analog configurations of the mixer core alone and of
the whole core, and with ``signoff sim signoff/seaquad.toml convert --corner tt``.

- **Inner metals of via stacks too small.** The kit's ``via_stack`` PCell draws
  each inner metal only as large as its cut, under the least area of Metal2 to
  Metal4 (M2.d, 0.144 um2). Every stack now gets 0.4 um pads on its inner metals.
- **Rg on the axis.** The first mixer core put the head of Rg on the RFG bus,
  which lies on the axis, so the Q core's mirror image drew its own Rg head over
  it. The head now sits 0.75 um above the bus, with a Metal2 strap down to it.
- **VBIAS shorted to RFG.** The first VBIAS entry ran along the axis on Metal3 and
  crossed the via stack that takes RFG from Cblk's bottom plate down to Metal2, so
  LVS found the Rg ends and the transconductor gates on one net. VBIAS now enters
  1.5 um above the I core's VBIAS line.
- **Magic's fingers simulate a larger gate fringe.** Magic extracts every finger
  as a device of its own with ng=1. The kit's model divides the outer fringe
  capacitance (``cfrw``) by ng, because it is fitted to whole devices, so a finger
  extracted alone carries the fringe of a whole device. For one 16 um switch of
  four fingers, the drain current's response to the gate at 1 GHz gives 10.3 fF of
  gate-drain capacitance as four fingers and 7.7 fF as one device of four fingers
  (scratch ngspice run, tt, same areas and perimeters). With the extracted core,
  the convert bench read 5.98 dB in 47 s of CPU from Magic's netlist and 6.59 dB in
  28 s from the same netlist with its fingers merged, against 6.50 dB in 28 s from
  the schematic (tt, code 8, 3.96 GHz). ``make layout`` therefore merges the fingers
  that share every terminal and length into one device (``seaquad/extracted.py``),
  summing widths, areas and perimeters and counting ng, and both configurations
  simulate that netlist through the ``extracted`` key. Every wiring capacitor of
  Magic's extraction is kept.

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
  trim would take either back. The switch stayed 16u until the band tilt work below
  moved it to 24u.

Band tilt after trim
--------------------

The macro is trimmed once at 3.96 GHz and used in all three bands, so the trim bench
converts 3.432 and 4.488 GHz at the trimmed code as well, still at 27 C and 1.2 V, and
prints the value of I or Q farthest from 5 dB as gain_trim_db (review item V1). On the
first cut (commit 1b0fc80) the ss models trimmed to code 4 and converted at 5.27, 4.89
and 4.10 dB, so the high band lay 0.9 dB under 5 dB.

The attempts in the table were judged by scratch whole-circuit runs built like the
convert deck (60 ns from the operating point, RF at LO + 100 MHz, the RFG node saved
too), on the ss models with wcs passives at 27 C and 1.2 V. Each run after the first
row carries 3 fF on each DP and DN node in place of the drawn core. The figures are
the I gains in dB, and Q agrees within 0.03 dB. Each step keeps the ones marked kept
before it.

.. list-table::
   :header-rows: 1
   :widths: 6 50 6 10 10 8 10

   * - Step
     - Change
     - Code
     - 3.432 GHz
     - 4.488 GHz
     - Tilt
     - Kept
   * - 0
     - first cut, no DP load
     - 4
     - 5.27
     - 4.10
     - 1.17
     -
   * - 0
     - first cut, 3 fF on DP and DN
     - 4
     - 5.14
     - 3.90
     - 1.24
     -
   * - 1
     - coil 3.2 to 3.15 nH, RFG top-up 96 to 56 fF a core
     - 4
     - 5.21
     - 4.42
     - 0.79
     - until step 5
   * - 2
     - LO output stage 1.5 times wider
     - 4
     - 5.13
     - 4.25
     - 0.88
     - no
   * - 3
     - LO first stage twice as wide (20u and 8u)
     - 4
     - 5.29
     - 4.66
     - 0.63
     - yes
   * - 3a
     - LO first stage three times as wide
     - 4
     - 5.19
     - 4.74
     - 0.45
     - no
   * - 3b
     - ideal 20 ps LO edges at the switch gates, a bound only
     - 4
     - 5.39
     - 4.85
     - 0.54
     - no
   * - 4
     - switch 16u to 24u
     - 4
     - 5.52
     - 4.86
     - 0.66
     - yes
   * - 5
     - coil 3.0 nH, RFG top-up 36 fF a core
     - 4
     - 5.46
     - 4.99
     - 0.47
     - yes
   * - 6
     - load 610 to 525 ohm
     - 6
     - 5.32
     - 5.04
     - 0.28
     - yes

- **Input network.** On the first cut the gate voltage fell 0.85 dB from 3.432 to
  4.488 GHz and the mixer core 0.32 dB. The coil sees the 150 ohm shunt transformed
  to R/(1 + Q^2), where Q is the RFG node's, so the real part falls with frequency. At
  the high band more of the power then goes into the coil's series loss (19 % of the
  available power against 15 %) and the match is poorer. A smaller RFG capacitance
  lowers Q and flattens the real part. With a 36 fF top-up the node is about 0.33 pF
  (ss), and the gate voltage falls 0.12 dB over the bands. The cost is S11 at the
  3.192 GHz tone, the lowest of the s11 bench, which now sets the worst figure.
- **LO edges.** At 4.488 GHz the switch gate rose in 45 ps and fell in 39 ps (ss),
  a fifth of the period. The first stage twice as wide brings the edges to 40 and
  34 ps. A wider output stage made them slower (48 ps), because the first stage then
  drives more. The first stage three times as wide looked better at code 4 but read
  5.37 and 5.03 dB at code 6, no better than twice as wide (5.32 and 5.04 dB).
- **Tilt at low codes.** With step 5 the trim bench at slow_cold trimmed to code 3 and
  read 4.85, 4.71 and 4.15 dB, out of the window. The tilt from 3.432 to 4.488 GHz was
  0.70, 0.47, 0.32 and 0.24 dB at codes 3, 4, 6 and 8, because with less current the
  switch's 1/gm is larger and DP refills more slowly after each LO edge. Step 6 takes
  1.2 dB off the code-8 gain, so that the process corners trim to code 6 or 7 with the
  3 fF load.
- **Tester target.** After step 6, 4.488 GHz converts about 0.3 dB under 3.96 GHz and
  3.432 GHz up to 0.13 dB over it, and one code moves the gain by 0.4 to 0.5 dB. With a
  target of 5.0 dB the trim bench read 4.57 (tt, code 6), 4.46 (ss, code 5) and
  5.21 dB (ff, code 7). The tester's target (TARGET_DB) is now 5.1 dB, which puts the
  spread of the bands across the 5 dB centre.
- **Wider switch.** A 32u switch on top of step 6 gains 0.10 dB at the trim condition
  and 0.11 dB at the V4 crossing below (ff, code 7), so the trim takes it back. The
  switch stays 24u.

The trim bench gives the figures below on the ss, tt and ff models at 27 C and 1.2 V.
The first three rows were run with 3 fF on each DP and DN node in a scratch copy of
the worktree, the last three on the schematic as committed, each with ``signoff sim
signoff/seaquad.toml trim --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 14 14 14 14

   * - Corner
     - Code
     - 3.432 GHz, I and Q
     - 3.96 GHz
     - 4.488 GHz
     - gain_trim
   * - tt, 3 fF
     - 7
     - 5.36, 5.36
     - 5.31, 5.33
     - 5.07, 5.06
     - 5.36
   * - slow_cold, 3 fF
     - 6
     - 5.32, 5.31
     - 5.31, 5.28
     - 5.04, 5.03
     - 5.32
   * - fast_hot, 3 fF
     - 7
     - 5.20, 5.21
     - 5.07, 5.08
     - 4.95, 4.94
     - 5.21
   * - tt
     - 6
     - 4.98, 5.00
     - 4.97, 5.01
     - 4.70, 4.70
     - 4.70
   * - slow_cold
     - 5
     - 4.90, 4.90
     - 4.86, 4.91
     - 4.62, 4.62
     - 4.62
   * - fast_hot
     - 7
     - 5.28, 5.27
     - 5.13, 5.15
     - 5.09, 5.08
     - 5.28

The other locked rows that the change touches were run once a corner with ``signoff sim
-j 1 --samples 0 signoff/seaquad.toml BENCH --corner C``. The gain row and the active
current were run with the 3 fF DP load, the others on the schematic as committed. The
first cut's figures (CI run of commit 530f242, in the README) are in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16

   * - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gain, dB
     - 5.06 (4.49)
     - 4.58 (3.53)
     - 4.36 (3.43)
     - 4.28 (4.05)
   * - s11, dB
     - -8.85 (-11.1)
     - -8.55 (-10.6)
     - -8.28 (-10.6)
     - -9.31 (-11.3)
   * - p1db, dBm
     - -0.2 (-0.7)
     - -4.0 (-4.4)
     - -2.5 (-3.7)
     - 1.3 (1.2)
   * - idd_active, mA
     - 6.25 (5.62)
     -
     -
     -
   * - lo_startup, ns
     - 2.5 (3.3)
     - 4.3 (5.7)
     - 4.3 (5.7)
     - 1.7 (2.1)
   * - dac_span, dB
     - 7.12 (7.13)
     - 7.21 (7.26)
     - 7.23 (7.15)
     - 6.53 (6.47)
   * - dac_step, dB
     - 0.99 (0.92)
     - 0.94 (0.95)
     - 0.95 (0.95)
     - 0.90 (0.84)
   * - dac_monotonic, dB
     - 0.19 (0.22)
     - 0.23 (0.24)
     - 0.23 (0.22)
     - 0.15 (0.23)

The wake bench at slow_cold reads 103.8 ns (105) and the powerdown bench at fast_hot
1.70 uA (1.64). The mismatch rows (dac_step_mismatch, dac_monotonic_mismatch,
wake_mismatch), the wake and powerdown benches at the other corners, and the baseband,
startup and noise benches were not run after the change.

Weakest crossing and drain node
-------------------------------

- **Fast and hot at low supply (V4).** On the ff models at 1.08 V and 85 C with bcs
  passives, the trimmed code converted 4.488 GHz at 2.82 dB on the first cut. It now
  converts at 3.25 dB with the 3 fF DP load (code 7, ``signoff sim
  signoff/seaquad.toml gain --corner fast_hot --at vdd=1.08``). Of the 1.7 dB between
  the trim condition and this crossing, the heat takes 1.1 dB and the supply 0.6 dB
  (scratch runs at 85 C and 1.2 V, and at 27 C and 1.08 V), nearly all in the mixer
  core. With ideal 20 ps LO edges the heat still costs 1.0 dB, and the transconductor's
  gm at the operating point falls 0.57 dB from 27 to 85 C (3.93 to 3.68 mS at code 7),
  which the bias generator sets.
- **Drain node capacitance (V6).** On the new sizes, at tt, code 8 and 4.488 GHz, the
  conversion reads 5.63 dB with no wire on DP and DN, 5.50 dB with 3 fF on each and
  5.27 dB with 10 fF, so each femtofarad costs about 0.04 dB (scratch runs built like
  the convert deck). On the ss models at code 6, 3 fF costs 0.12 dB. About a third of
  the loss is at the gate node, since the DP load also loads RFG through the
  transconductor's gate-drain capacitance. On the first cut, 3 fF cost 0.20 dB at
  4.488 GHz (ss, code 4) and 10 fF cost 0.41 dB (tt, code 8). The drawn core must keep
  the DP strap within the 3 fF budget, or the trim window loses its margin at the high
  band.

Quadrature
----------

The convert post prints the phase of Q relative to I from the two baseband phasors
(quad_phase_deg) and the gain of Q over I (iq_gain_db, printed only), and the project's
row quad_phase holds the phase to 85 to 95 degrees at every corner (review item V2). On
the board LO90 lags LO0 by 90 degrees and the RF lies 100 MHz above the LO, so the Q
tone leads the I tone by 90 degrees. With the RF below the LO, or with the I and Q
LO pairs exchanged, the phase reads near -90 degrees. The convert bench reads 90.00,
89.93, 89.95 and 90.03 degrees at tt, slow_cold, slow_hot and fast_hot on the
schematic.

With LO90 and LO180 swapped at the core (the planted fault ``swapped_lo``), the I pair
is driven 90 degrees apart. At tt the convert bench then reads 2.76 dB for I against
5.79 dB without the fault, and 180.0 degrees, so Q equals minus I and the quad_phase
row fails.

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

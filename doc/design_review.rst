Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was designed. Each finding came with a worked failing case, and the plan was corrected before sizing. A second set of cases, also found by reading, was worked through against the first-cut circuit.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold (3.0 V, -20 C) with 1 mA p-p into 500 ohm, out reaches 1.75 V. A sense-pair tail at gm/ID 4 needs about 0.4 V and has 0.30 V, so THD falls to -38 to -48 dBc and Gm drops by 0.4 to 0.7%.
     - serious
     - Tails at gm/ID 7 to 8, saturated below 0.25 V, made long and large for matching. Each pair device sits in its own n-well.
     - headroom row at every corner, thd and gm_error rows at ss_cold
   * - R2
     - Each folding sink carries 2 It + Ib. At 500 uA and 0.28% mismatch the input-referred sigma is 8 to 15 mV, so a 30-sample run fails about half the time.
     - serious
     - Ib near 60 uA, long sinks of large area, and an offset budget that takes each source at its own current.
     - idc_mismatch row, 30 samples
   * - R3
     - The mirror doubles the single-ended output current, so Gm1 = 2/(Rdeg + 2/gm). Sizing Cm from half that value gives a GBW of 160 MHz and a phase margin of 15 to 40 degrees.
     - serious
     - Cm sized from the corrected Gm1, 0.25 pF on each output gate.
     - phase_margin row
   * - R4
     - Non-dominant poles at 2.2 and 5 times the crossover already cost 36 degrees, and at ff_cold on 100 ohm the crossover reaches 75 to 80 MHz.
     - serious
     - Phase losses budgeted at the ff_cold crossover, with a small, fast mirror.
     - phase_margin row at ff_cold, rload = 100
   * - R5
     - With the pair wells on vdd, the sense pair's common mode moves by 0.5 V peak on 500 ohm while the input pair's stays put, giving HD2 near -40 dBc at tt.
     - serious
     - Each pair device in its own n-well tied to its source.
     - thd row on 500 ohm at every corner
   * - R6
     - Behind a series blocking capacitor the DC loop gain to V(iout) is zero. About 5 uA of offset charges 1 uF at 5 V/s and drives the output to a rail, where the sense pair cuts off.
     - serious (system)
     - The benches return the load to vret, and the datasheet requires a DC path at the electrode. An electrode DC servo is the first mode beyond the specification.
     - blocking bench and its two rows, pending
   * - R7
     - A break that leaves the sense input on the amplifier side measures only the path through Rf and the load (T near -0.33 on 500 ohm), which never crosses 0 dB.
     - moderate
     - Tian's probe in fennel_out's output lead, ahead of the node that joins Rf and the sense input.
     - loop bench, which also prints the low-frequency loop gain
   * - R8
     - Opening the iref path against the bench's 10 Mohm source drives V(iref) far above vdd, and the wake-up figure then measures that recovery.
     - moderate
     - The iref diode stays connected in power-down, and only the mirror gate line is cut.
     - drive bench (V(iref) across pd falling) and pdoff bench (across pd rising)
   * - R9
     - At 1.2 mA p-p out peaks at 1.9 V, and the stack needs 3.15 V at 3.0 V for any vret.
     - moderate
     - Headroom is judged at 1 mA p-p from each device's own saturation voltage.
     - headroom row
   * - R10
     - Zout at 500 kHz is capacitive (150 kohm is 2.1 pF), so each 0.1 pF that the IP adds at iout costs about 5%.
     - moderate
     - At most 0.3 pF at iout from Rf, the sense gate and wiring.
     - zout row, on the extracted core once it is drawn

The reviews also found sound the supply current, the input-pair headroom, the sense pair at the bottom of the swing, MN sinking 0.6 mA at 0.25 V, the Gm error from finite loop gain, the wake-up bias charging and the CI time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Behind the 1 uF blocking capacitor and 100 kohm bleed, the permitted 20 uA of output DC error heads for a 2 V shift with a 0.1 s time constant, although V(iout) moves only 20 mV in the first 1 ms. One sigma of offset already gives 0.44 V against 50 mV of headroom.
     - serious (system)
     - An electrode DC servo of about 0.85 mS turns the error into a settled shift of about 25 mV.
     - blocking_shift_pos and blocking_shift_neg rows at full drive, at every corner and over 30 mismatch samples
   * - S2
     - With Rf 10% high at ss_cold, a fixed 1 V p-p input gives only 0.91 mA p-p, so the Gm and THD rows would pass without the specified drive.
     - moderate
     - The gm and headroom benches take Rf from the reference resistor at each corner and set the input to 1 mA p-p times that Rf.
     - gm bench (prints iout_pp_ma), headroom row at every corner, ss_hot having the highest Rf
   * - S3
     - No bench raises pd while the driver runs, so a missing gate clamp would leave MN pulling current from the electrode unnoticed.
     - moderate
     - Rows of the project's own: iout current from 1 us after pd rises at full drive, leakage with iout swept over the supply, and impedance at 500 kHz in power-down.
     - pd_current, pd_leakage and pd_impedance rows

Review of the first cut, by simulation
--------------------------------------

The first cut was measured on its schematic outside CI: crossings of process, supply, temperature and passives, cases at limits and mode changes, the phase margin by other methods, Zout over frequency, the origin of HD2, noise and offset against common mode.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_cold, 1 mA p-p, with V(iout) at 2.0 V (vret at 2.0 V with the load returned to it, or behind a charged 1 uF), the sense tails XT3 and XT4 starve, out sticks at 2.98 V, and the current is 17.5% above the command.
     - serious
     - XMK, an NMOS in MP's drain with its gate on vdd, stops out below the level where the sense tails starve, so the current clips below the command.
     - compliance row (excess at most +2% at every corner), recovery target
   * - L2
     - ff MOS at 3.0 V and 85 C, wcs passives, is worse than every locked corner on THD (-55.6 dBc), Gm error, function error, output DC current and Zout (113.2 kohm).
     - serious
     - A fifth locked corner, ff_hot.
     - every row at ff_hot
   * - L3
     - The drive bench at ff with wcs passives reached its operating point only by ngspice's transient fallback, because ma and the translinear references floated in power-down.
     - moderate
     - Switches define ma, rn and rp while pd is asserted. The servo's nodes are defined in power-down too.
     - no fallback note in any bench of the signoff run
   * - L4
     - The wake figure read 2.85 us at every corner, set by its one-period sliding window, while the current settled within 2% in about 1 us.
     - moderate
     - The wake time is the last instant at which the current differs from its fitted steady state by more than 2% of the amplitude.
     - wakeup row, with a unit test of known answer
   * - L5
     - HD2 sets the THD (-55.6 dBc at ff_hot) and comes from the sense pair's common-mode swing.
     - moderate
     - One attempt, recorded in the design notes: longer sense devices lower HD2 by up to 3.8 dB but cost up to 12 degrees of phase margin, so the pairs stay at 0.5 um. The margin revision (M1) took it further.
     - thd row at ff_hot; thd_stretch, see M1
   * - L6
     - With vdd at 0 V and the electrode network at 1.0 V, 274 uA flows from iout through Rf and MP's drain junction into vdd.
     - moderate
     - The swing limit XMK, added for L1, now separates out from MP's drain, which removes the path. The datasheet states the power sequencing.
     - unpowered target (design/unpowered.toml), power sequencing in the datasheet
   * - L7
     - Zout is limited by the loop gain, so more bandwidth alone cannot reach the 300 kohm stretch.
     - moderate
     - The lead zero of D10 lets Cm drop to 75 fF a side, and Zout at 500 kHz is now 352 kohm or more at every corner.
     - zout_stretch row, met, and the zout_300k row that holds it

Review of the electrode DC servo
--------------------------------

The electrode DC servo changes the architecture, so its plan was reviewed the same way before the servo was designed.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At 3.0 V, ss, -20 C, waking at full drive behind 1 uF with iout at 2.2 V, the sense tails starve on positive peaks and the rectified +0.1 mA is three times the servo's range, so the DC settles near 2.4 V.
     - serious
     - The swing limit XMK (see L1) makes the current clip below the command, so the rectified error points back toward vret.
     - compliance row, recovery target
   * - V2
     - A sense stage in weak inversion is linear over only about ±70 mV, so at ±0.25 V of signal G0 falls to a fifth and the shift at -20 uA reaches about 0.2 V.
     - serious
     - A degenerated sense pair with It R of 0.8 V, the leak defined on rppd like the sense degeneration, and the blocking case run at full drive.
     - blocking rows at full drive and servo_gain row
   * - V3
     - Two coincident 400 Hz poles under a loop gain of 50 to 100 leave 11 to 16 deg of margin with the electrode open on the bleed.
     - moderate
     - A first-order servo with fp near 400 Hz, and a 500 kHz budget on the real part of Ys.
     - servo_margin row, bleed-alone case included, and servo_admittance_500k row
   * - V4
     - The model leaves the servo out, so at 1 kHz it gives 10 Mohm where the servo sets Zout to about 7 kohm.
     - moderate
     - The model carries Ys = G0/(1 + jf/fp), fitted to the servo's transadmittance at each corner.
     - model bench, which prints the model's and the transistors' Zout at 1 kHz at every corner


Review of the drawn core, by reading and simulation
---------------------------------------------------

The drawn core and the model were read as at a design review and measured outside CI: the extracted core with the kit's gate fringe kept, a trial of the loop's compensation, and limit and mode-change cases at the corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Extracted MOS devices are simulated with pre_layout=0, which drops part of the kit's gate capacitance that Magic does not add back. One 185/0.5 um sense device reads 245 fF of Cgg instead of 351 fF, and the core's phase margin read 4 deg high.
     - serious
     - layout/fingers.py writes pre_layout=1 on every merged device of fennel_dda and fennel_core. The design notes give the phase margin and Zout with both settings from one run (5 deg and 4 to 7%).
     - phase_margin, zout and iout_cap rows on the extracted core; tests/test_fingers.py
   * - D2
     - The model has no capacitance on the output gates' node, so its fitted Cm rises and its Zout at 500 kHz reads about 10% low.
     - serious (model)
     - A gate capacitance cg, fitted from the gates' admittance at 500 kHz, with the second pole refitted, and the IP's own capacitance on iout.
     - model_zout_500k row (within 5% at every corner); tests/test_model.py
   * - D3
     - The folding sinks, the largest offset source, are not common centroid: their centroids are 3.1 um apart.
     - moderate
     - Two rows of four slots of equal pitch, AABB over BBAA, with units chosen so that both devices share one centroid for any finger count.
     - tests/test_layout.py, which reads the GDS and checks every matched group within 0.1 um
   * - D4
     - Each head of Rf carries the 0.5 mA peak through one 0.19 um Via1.
     - moderate
     - A Metal2 pad on a row of two Via1 cuts on each head, and the out and iout straps on Metal2 onto those pads.
     - DRC and LVS of core.toml and fennel_core.toml
   * - D5
     - layout/core.py holds a channel search for each stub, which is a router rather than a short script.
     - moderate
     - Not fixed here. The additions of this revision (Cz, the sinks' slots, Rf's pads) are placed by the script, and the rewrite with explicit straps is part of drawing the whole IP.
     - open
   * - D6
     - The datasheet says that every model parameter is fitted at each corner, but some are fixed.
     - moderate
     - The datasheet's model section names the fixed parameters and their values.
     - datasheet
   * - D7
     - The vret window is narrow at 3.0 V, and the nominal 1.0 V sat on its upper edge at the slow corners.
     - serious
     - The compliance bench prints the window with Gm within 1% and THD at most -50 dBc at every corner, and the benches' nominal vret is 0.95 V, the centre of the window that the 3.0 V corners share. XMK is not widened.
     - compliance bench (window_low_v, window_high_v), datasheet
   * - D8
     - Waking at a command peak, the current sat 27 to 31% above the command for about 0.3 us.
     - serious
     - fennel_wake holds the output stage until the sinks' bias has run a timer down, and shunts the DDA's input while the output is released, then opens the shunt slowly.
     - wake_excess row (at most 2% at every corner) on the drive bench's second case
   * - D9
     - Outside the compliance range the current exceeds the command (17% at ss_cold with the return at 3.0 V).
     - moderate
     - The compliance bench records the excess from vret 0 to 3.0 V, and the datasheet's ratings give the range in which the current stays below the command and state that the blocking capacitor blocks the DC beyond it.
     - compliance bench, datasheet ratings
   * - D10
     - Zout is loop-gain bound (74 to 89 at 500 kHz), and the excess phase at the crossover is spread over the mirror, the folding nodes and the pair sources.
     - serious
     - A lead capacitor Cz of 0.23 pF across each Rdeg, equal in both pairs, Cm of 75 fF a side, the folded-cascode branch at 140 uA for the folding pole, and the folding nodes lowered so that XC2 stays saturated. On the extracted core with the gate fringe kept: Zout 352 kohm or more, phase margin 63.9 deg or more and gain margin 11.4 dB or more at every corner.
     - zout_stretch, then the zout_300k row; phase_margin row; make crossings

Review of the margin revision
-----------------------------

The revision (lead zero, sense-pair linearity, vret window, gate fringe, drawing the whole IP) was worked by reading, hand calculation and short schematic runs before it was designed.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A drain cascode on the sense devices has no room at out's negative peak, so THD cannot reach -60 dBc by that way as the circuit stood.
     - serious
     - Four attempts, recorded in the design notes. The folding nodes were lowered by 0.15 V and MN narrowed to 48 um, which lifts gn and leaves room for the sinks and cascodes. THD is -59.2 dBc at ss_hot and -60.1 dBc or better at the other corners, so the stretch is missed at one corner.
     - thd_stretch row, printed; headroom bench
   * - M2
     - The top of the vret window is set by XMK, and its width cannot buy it.
     - serious
     - XMK keeps its width. The window is stated per corner.
     - compliance bench, phase_margin row
   * - M3
     - The headroom budget used the typical Rf. At the 3.0 V corners Rf is about 1.10 kohm, so out spans vret ± 0.80 V.
     - moderate
     - Swing and headroom taken at vret ± 0.80 V. At vret = 0.95 V out's negative peak is 0.15 V, where MN cannot hold 50 mV of saturation margin at any practical width.
     - headroom row, pending with its attempts
   * - M4
     - The 0.3 pF budget on iout was set at 150 kohm. At about 360 kohm each 0.1 pF costs about 10%.
     - moderate
     - At most 0.1 pF in total on iout.
     - iout_cap row of the core assembly, at 100 fF

Review of the loop over the swing, by simulation
------------------------------------------------

The landed loop was probed with the output held at each peak of full drive.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At the positive peak of 1 mA p-p, MP's higher gm raises the stage's gain, and the margin falls to 39.7 deg (ss_cold, 100 ohm).
     - serious
     - A Zobel network of 0.6 kohm and 10 pF from out to vss.
     - phase_margin_peaks row

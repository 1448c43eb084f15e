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
     - One attempt, recorded in the design notes: longer sense devices lower HD2 by up to 3.8 dB but cost up to 12 degrees of phase margin, so the pairs stay at 0.5 um.
     - thd row at ff_hot; thd_stretch missed
   * - L6
     - With vdd at 0 V and the electrode network at 1.0 V, 274 uA flows from iout through Rf and MP's drain junction into vdd.
     - moderate
     - The swing limit XMK, added for L1, now separates out from MP's drain, which removes the path. The datasheet states the power sequencing.
     - unpowered target (design/unpowered.toml), power sequencing in the datasheet
   * - L7
     - Zout is limited by the loop gain, so more bandwidth alone cannot reach the 300 kohm stretch.
     - moderate
     - None yet. A compensation that raises the gain at 500 kHz without moving the crossover is left until the specification stands.
     - zout_stretch row, missed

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


fennel-drive datasheet
======================

fennel-drive is a current driver for one electrode of a wearable electrical impedance tomography (EIT) chip, on IHP SG13G2 with its 3.3 V sg13_hv devices. You give it a differential voltage, and it drives a current of Vin/Rf into the electrode, where Rf is an on-chip rppd resistor of 1 kohm. At full drive it delivers 1 mA p-p at 500 kHz into a 500 ohm electrode.

A differential difference amplifier (DDA) compares the input with the voltage across Rf. Its two degenerated PMOS pairs, one on the input and one on the two ends of Rf, share a folded cascode, which drives the gates of a Miller-compensated class-AB output stage. The stage drives Rf, and Rf drives the electrode. The loop forces the voltage across Rf to equal the input, so the transconductance is 1/Rf and the output impedance is Rf times the loop gain. A lead capacitor across each pair's degeneration resistor returns phase near the crossover, so the Miller capacitors can stay small and the loop gain at 500 kHz high. A Zobel network from the stage's output to vss makes the stage's load resistive near the crossover, so the loop keeps its margin at the peaks of the swing, where the output devices carry more current and the stage's gain rises. An electrode DC servo compares V(iout) with vret and, below a few hundred hertz, steers a small differential current into the DDA's folding nodes. It holds the electrode's DC at vret behind the electrode's series blocking capacitor.

.. code-block:: text

    inp ─┐
    inn ─┴─► input pair ──┐                   Miller Cm to out      swing limit
                          ├─► folded cascode ─► gp, gn ─► class-AB ───► out ──Rf──┬──► iout
         ┌─► sense pair ──┘   fa, fb ▲                                  │         │
         │                           │                                  │         │
         ├────────────── out and iout, the two ends of Rf ◄─────────────┴─────────┤
         │                           │                                            │
         │            fennel_servo: V(iout) - V(vret), low-pass near 400 Hz ◄──────┘ ◄── vret
    iref, pd ─► fennel_bias ─► bias lines and power-down to every block
                pdb, bns ─► fennel_wake ─► hold to fennel_out, shunt across inp and inn

Ports
-----

=========  =========  ================================================================================
Port       Direction  Function
=========  =========  ================================================================================
vdd        supply     3.0 to 3.6 V
vss        supply     0 V
inp, inn   input      differential signal, Gm = 1/Rf, common mode 1.0 V; shunted while waking
iout       output     electrode current, into the electrode's series blocking capacitor
vret       input      electrode return voltage, sensed by one gate of the servo and carrying no current
iref       input      10 uA sunk from a source referred to vdd
pd         input      power-down, active high, 3.3 V CMOS; asserted, iout is high impedance
=========  =========  ================================================================================

Operating conditions
--------------------

=============================  ===========================================================
Condition                      Range
=============================  ===========================================================
Supply                         3.0 to 3.6 V
Temperature                    -20 to 85 C
Input                          1 V p-p differential for 1 mA p-p, through 1 kohm per input
Input common mode              1.0 V
Electrode                      100 to 500 ohm with 10 pF, behind a series blocking capacitor
vret                           0.95 V nominal, 0 to 2.5 V rated (see Output range)
Reference current              10 uA into iref
=============================  ===========================================================

Results
-------

Every figure below names its run. "make test" is the sign-off run of this version, `signoff run` on every configuration in signoff/, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V, -20 C, bcs passives) and ff_hot (3.0 V, 85 C, wcs passives), with vret at 0.95 V. The view says what was simulated. "Extracted core" means that fennel_dda and fennel_rf are simulated as extracted from their layout (capacitance only, with the kit's gate fringe kept) and fennel_bias, fennel_out, fennel_servo and fennel_wake from their schematics with junction areas and estimated wire loads. "Model" means the Verilog-A model, calibrated at that corner by the model bench from block runs on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 18 12 10

   * - Figure
     - Limit
     - tt
     - Worst (corner)
     - Run
     - View
   * - Output current against Vin/Rf after wake-up, 1 V p-p at 500 kHz into 500 ohm and 10 pF
     - within ±2%
     - -0.080%
     - -0.179% (ff_hot)
     - make test, drive bench
     - extracted core
   * - Wake-up, pd falling to the current within 2% of its final value, two wake phases
     - at most 5 us
     - 3.27 us
     - 3.37 us (ss_hot)
     - make test, drive bench
     - extracted core
   * - Largest current during the wake against the command amplitude, two wake phases
     - at most +2%
     - +1.03%
     - +1.24% (ff_cold)
     - make test, drive bench
     - extracted core
   * - Gm against 1/Rf, 500 kHz, 1 mA p-p into 500 ohm and 10 pF
     - within ±1%
     - -0.080%
     - -0.176% (ff_hot)
     - make test, gm bench
     - extracted core
   * - Output impedance at 500 kHz
     - at least 100 kohm, stretch 300 kohm
     - 409.3 kohm
     - 339.1 kohm (ff_hot)
     - make test, zout bench
     - extracted core
   * - THD at 1 mA p-p, 500 kHz, into 500 ohm and 10 pF
     - at most -50 dBc, stretch -60 dBc
     - -63.8 dBc
     - -59.2 dBc (ss_hot)
     - make test, gm bench
     - extracted core
   * - Phase margin of the current loop, 100 to 500 ohm with 10 pF, at zero input and with the output held at each peak of 1 mA p-p
     - at least 60 deg
     - 73.3 deg at zero input, 71.4 deg at the peaks (100 ohm)
     - 70.4 deg at zero input, 68.5 deg at the peaks (ff_cold, 100 ohm)
     - make test, loop and loop_peak benches
     - extracted core
   * - Gain margin of the current loop, 100 to 500 ohm with 10 pF, at zero input and with the output held at each peak of 1 mA p-p
     -
     - 20.3 dB at zero input, 10.1 dB at the positive peak (100 ohm)
     - 18.9 dB at zero input, 8.7 dB at the positive peak (ss_cold, 100 ohm)
     - make test, loop and loop_peak benches
     - extracted core
   * - Output DC current at zero input, 30 mismatch samples, untrimmed
     - within ±20 uA
     - -14.4 to 9.2 uA
     - -14.4 uA (sample 28)
     - make test, idle bench
     - extracted core
   * - Quiescent supply current
     - at most 3 mA
     - 1.24 mA
     - tt only
     - make test, idle bench
     - extracted core
   * - Model Gm against the transistors, 500 kHz
     - within ±0.5%
     - -0.019%
     - -0.022% (ff_cold)
     - make test, model bench
     - model against extracted core
   * - Zout at 1 kHz, model against transistors
     -
     - 2.995 / 2.990 kohm
     - +0.28% (ff_hot)
     - make test, model bench
     - model against extracted core
   * - Zout at 500 kHz, model against transistors
     - within ±5%
     - 414.8 / 406.8 kohm
     - +2.72% (ff_cold)
     - make test, model bench
     - model against extracted core
   * - Largest excess of the current over the command, vret 0.5 to 2.0 V
     - at most +2%
     - +0.55%
     - +0.76% (ff_cold)
     - make test, compliance bench
     - extracted core
   * - Current back within 2% after the electrode reconnects
     - at most 5 us
     - 0.06 us
     - 0.13 us (ss_cold)
     - make test, leadoff bench
     - extracted core
   * - V(iout) shift behind 1 uF and 100 kohm at full drive, ±20 uA of DC error
     - within ±50 mV
     - +19.5 / -26.6 mV
     - -29.4 mV (ff_hot), -43.6 mV over 30 samples
     - make test, blocking bench
     - extracted core
   * - Servo DC transadmittance G0 and pole
     - G0 0.5 to 1 mS
     - 0.86 mS, 423 Hz
     - 0.76 to 0.96 mS, 340 to 533 Hz
     - make test, blocking and model benches
     - extracted core
   * - Servo loop phase margin
     - at least 45 deg
     - 76.3 deg
     - 71.3 deg (ff_cold)
     - make test, servo bench
     - extracted core
   * - Output noise current at 500 kHz, iout held at vret (estimate)
     -
     - 63.5 pA/√Hz
     - 65.7 pA/√Hz (ff_hot)
     - make test, servo bench
     - extracted core
   * - Gm flatness, 10 kHz to 1 MHz, into 500 ohm and 10 pF
     -
     - -0.24%, +1.03 deg
     - -0.32% (ff_hot), +1.45 deg (ff_cold)
     - make records
     - model
   * - Largest load at 1 mA p-p before the amplitude falls by 1%, vret 0.95 V
     -
     - 1081 ohm
     - 712 ohm (ss_cold)
     - make records
     - model
   * - iout current in power-down, 1 us after pd rises at full drive, pd rising as the input crosses zero
     - at most 1 uA
     - 4.1 nA
     - 5.8 nA (ff_hot)
     - make test, pdoff bench
     - extracted core
   * - iout impedance at 500 kHz in power-down
     - at least 100 kohm
     - 184.7 kohm
     - 178.3 kohm (ff_hot)
     - make test, pdleak bench
     - extracted core
   * - Saturation margin of tails, sinks and the output NMOS at full drive
     - at least 50 mV
     - -55.5 mV
     - -183.0 mV (ss_hot), missed
     - make test, headroom bench
     - extracted core

The limits without a source in this table are the project's own. Every row that is missed stands, with its reason, in signoff/pending. The stretch limits gate nothing: Zout meets its stretch at every corner and a row of the project's own holds it there, and THD misses its stretch at ss_hot only.

Main curves
-----------

The curves below come from the model, calibrated at each corner, except where a caption names the transistors. They are made by `make records`, which also writes their tables to the model records (Model records), at the commit named in each picture's title.

.. figure:: zout.png

   Output impedance against frequency, model (lines) and transistors at 1 kHz and 500 kHz (points). Below about 10 kHz the servo sets Zout, which rises with frequency to a peak between about 200 and 300 kHz, where the servo's inductive and the loop's capacitive behaviour meet. The peak reaches several Mohm, and its height depends on the sweep's grid. Above the peak the loop gain sets Zout.

.. figure:: zout_load.png

   Effective Zout at 500 kHz and the amplitude error at 1 mA p-p, against the load resistance with 10 pF, model. The small-signal Zout does not depend on the load. The amplitude stays within 1% of Vin/Rf up to 712 ohm at ss_cold and 1081 ohm at tt, above which the output range clips the current.

.. figure:: loop_gain.png

   Loop gain of the current loop at tt on 500 ohm and 10 pF, transistors (Tian's probe between fennel_out and Rf) and the fitted model. The crossover is 38.0 MHz with 78.9 deg of margin (make records).

.. figure:: thd.png

   THD against output amplitude at 500 kHz into 500 ohm and 10 pF, model (lines) and transistors at 1 mA p-p (points). The model's second- and third-order input terms are fitted to the transistors at 1 mA p-p, so the lines below that level are an extrapolation, and above about 1.1 mA p-p at the 3.0 V corners the output range clips.

.. figure:: core.png

   fennel_dda with fennel_rf at its left edge, as drawn by layout/core.py.

Using the IP
------------

Place the electrode behind its series blocking capacitor. The capacitor is the system's DC safety element, because it keeps any DC current of the driver, from offset or from a fault, out of the body. The servo holds the electrode's DC at vret behind it. With 1 uF and a 100 kohm bleed, 20 uA of output DC error moves V(iout) by at most 29.4 mV at the corners and 43.6 mV over 30 mismatch samples at tt (blocking bench, make test, extracted core). Tie vret to the electrode network's return voltage.

Set the input for the current you need from Gm = 1/Rf. Absolute Gm follows the spread of rppd, because Gm is 1/Rf. The model bench measured Rf from 0.895 kohm (ff_cold, bcs passives) to 1.108 kohm (ss_hot and ff_hot, wcs passives) over the five corners (make test, extracted), so a fixed input gives that spread of current. Gm itself stays within 0.2% of 1/Rf at every corner. If your system needs an absolute current, calibrate the input against a second rppd resistor of the same size on the chip, as the benches do.

Use the driver well above the servo's pole. Below about 10 kHz the servo sets the output impedance (2.99 kohm at 1 kHz at tt, model bench) and takes part of the current into a load returned to vret. From 10 kHz to 1 MHz, Gm into 500 ohm and 10 pF stays within 0.32% of 1/Rf and its phase within 1.45 deg (make records, model).

Assert pd to turn the driver off. Both output devices are then off and iout is high impedance: 178 kohm or more at 500 kHz, with at most 3.7 nA of leakage over 0 V to vdd and at most 5.8 nA flowing 1 us after pd rises at full drive (make test, extracted core). That figure is for pd rising as the input crosses zero, and pd rising at other phases of the input leaves more current flowing 1 us later. The driver wakes to within 2% of its final current in at most 3.37 us after pd falls.

When pd falls, fennel_wake holds both output devices off until a timer, run from the folding sinks' bias, has run down about 1 us after that bias comes up. The folding sinks are the last bias to settle, and until they do the DDA would drive the output NMOS hard on. An input shunt of about 100 ohm between inp and inn then holds the DDA's input near zero while the output is released, and opens over about 1 us, so the loop closes on a small command and the current grows to the command without overshoot. For about 3 us after pd falls your input source therefore sees the shunt between its two sides. The shunt is open in power-down. Waking as the input crosses zero or at its peak, the driver is within 2% of its final current 3.09 to 3.37 us after pd falls, and its current stays at most 1.24% above the command amplitude from pd falling on, at every corner (drive bench, make test, extracted core). Without the sequencer the current sat at the output NMOS's limit, 36 to 38% above the command amplitude, for about 0.4 us (drive bench on the schematic).

Output range
------------

The output range is the span of vret over which the compliance bench drives 1 mA p-p into 500 ohm, stepped from 0 to 3.0 V and 50 mV apart from 0.5 to 2.0 V. Over 0.5 to 2.0 V the current never exceeds the command by more than +0.76% (ff_cold, make test, extracted core).

The window of vret in which Gm stays within 1% of 1/Rf and THD at most -50 dBc is narrower, because the THD rises first where either output device reaches its limit. Each edge below is the last level inside the window (same run).

=========  ===============  ==============  ==============
Corner     Window           Centre          Gm within 1%
=========  ===============  ==============  ==============
tt         0.85 to 1.40 V   1.125 V         0.75 to 1.50 V
ss_cold    0.85 to 1.00 V   0.925 V         0.80 to 1.10 V
ss_hot     0.90 to 1.05 V   0.975 V         0.80 to 1.10 V
ff_cold    0.75 to 1.75 V   1.25 V          0.70 to 1.85 V
ff_hot     0.90 to 1.15 V   1.025 V         0.80 to 1.25 V
=========  ===============  ==============  ==============

At the three 3.0 V corners the windows share 0.90 to 1.00 V, and the nominal vret of 0.95 V is its centre. Tie vret to the electrode network's return voltage, and keep that voltage at the nominal where you need the full drive at 3.0 V.

Ratings: the same bench records the current from vret = 0 to 3.0 V. From 0 to 2.5 V the largest peak stays within +1.4% of the command at every corner, although outside the window the current is distorted and its fundamental falls below the command. At 2.75 V the peak stays below the command except at ff_cold (+0.7%), and at 3.0 V it exceeds the command by 43.9% at ss_cold, so keep the electrode's DC level between 0 and 2.5 V. The blocking capacitor blocks the DC beyond that range. The levels from 2.25 to 3.0 V at tt and ff_cold, and 2.0 and 2.25 V at ss_cold, reach their operating point only by ngspice's transient fallback, which the sign-off run notes.

With the electrode's DC at vret, the driver clips below its command out of range, never above it, within the rated range. An NMOS (XMK) in the drain of the output PMOS, with its gate on vdd, stops out one threshold below vdd, just under the level where the sense pair would lose its tail current. The loop therefore keeps its feedback, and the positive peak is cut. At the bottom the output NMOS runs out of voltage and cuts the negative peak. The model reproduces these limits with out held between 8.7 and 15.1 mV above vss and 0.99 to 1.13 V below vdd.

Recovery from a charged blocking capacitor
------------------------------------------

If the blocking capacitor holds charge when the driver wakes, the driver pulls V(iout) back to vret while it drives, because out of range its rectified error points toward vret. Waking at full drive behind 1 uF charged so that iout starts at 0.3, 2.0, 2.2 or 2.5 V, the current is back within 2% of the command in 3.9 to 7.0 ms at tt and 4.4 to 8.0 ms at ss_cold, and V(iout) within 50 mV of vret in 9.4 to 17.2 ms and 9.2 to 12.2 ms, on the transistors (make recovery-transistors on the version before the Zobel network, extracted core; it has not been run on this version). The ss_cold case from 2.5 V did not finish within the 90 minutes that the run then allowed, and has no transistor figure. The model, calibrated at each corner on the extracted core, gives 1.5 to 9.1 ms and 9.5 to 24.0 ms at the five corners (make recovery), within 1.6 ms of the transistor figures above. While the servo recovers a charged capacitor, its current and the bleed's add to the command, so the current's peak exceeds the command until V(iout) is back near vret. The slowest case is ff_cold from 2.5 V, where V(iout) takes 24.0 ms, because at 3.6 V the output range is wider, so the current soon stops clipping and the servo, limited to about 47 uA, and the bleed bring the capacitor back for most of the way. The model's runs are in the recovery record (Recovery from a charged blocking capacitor), which compares them with the transistor figures of the version before the lead capacitors Cz.

Power sequencing
----------------

You can power the electrode network before vdd. With vdd at 0 V, XMK is off and separates out from the output PMOS's drain junction, so no path leads from iout into vdd. With the electrode at 1.0 V, iout carries 2.7 pA at tt, and at most 1.2 nA with the electrode at 3.0 V at ff_hot. Ramping vdd from 0 V to its corner's value with pd tied to vdd, so that it stays asserted, iout carries at most 2.2 nA (ff_hot). Keep the electrode above about -0.5 V while vdd is off, because the junctions of the output NMOS and XMK on out then conduct from vss: 215 to 296 uA with the electrode at -1 V through 500 ohm. These figures come from one run of `make unpowered` on this version, at the five corners, with fennel_dda and fennel_rf extracted.

The first cut, before XMK was added, fed 274 uA from an electrode network at 1.0 V through Rf and the output PMOS's drain junction into an unpowered vdd.

Noise
-----

The output noise current at 500 kHz, with iout held at vret, is 63.5 pA/√Hz at tt and 58.8 to 65.7 pA/√Hz over the corners. The servo adds at most 5.1% of the driver's own noise (servo bench, make test, extracted core). The folded-cascode branch of 140 uA, which raised the folding pole, raised the noise from about 52 pA/√Hz. The figure is an estimate from a small-signal .noise analysis at the quiet operating point. ngspice has no periodic noise analysis, so noise folded by the signal swing is not included.

Limits
------

- The saturation margin of the output NMOS at full drive is missed (-183.0 mV at ss_hot against 50 mV). At vret = 0.95 V the negative peak of out is 0.15 V at the 3.0 V corners, and the output NMOS runs in triode there while the loop lifts its gate. Gm, THD and the function rows meet their limits, and four attempts to restore the margin are recorded in the design notes (Headroom read at the last time point).
- THD misses its -60 dBc stretch at ss_hot (-59.2 dBc), and meets it at the other four corners.
- The real part of the servo's transadmittance at 500 kHz is negative (-0.25 to -0.14 uS), because the servo's sense mirror has a pole near 1 MHz.
- The model holds no distortion other than its calibrated second- and third-order input terms and its range limits, so at vret = 0.95 V its THD reads up to 3.8 dB low at full drive, where the transistors' output NMOS adds higher harmonics (make records).

Behavioural model
-----------------

model/fennel_drive.va is a Verilog-A model with the ports of the transistor top level, compiled by `make model` with OpenVAF into build/model/fennel_drive.osdi. It carries Gm = 1/Rf, the loop gain from Gm1 with the lead zero of Cz and a double second pole, the Miller capacitance Cm, the capacitance of the output devices' gates, the output stage's gain and its output node with the Zobel network, the IP's own capacitance on iout, the servo's Ys = G0/(1 + jf/fp), the output range, the offset and the supply current. Load it in ngspice with ``pre_osdi build/model/fennel_drive.osdi`` in a ``.control`` block, and take its ``.model`` card for a corner from model_card.spice in that corner's model bench folder.

The first stage's transconductance is gm1 (1 + jf/fz)/(1 + jf/fp2)^2. It drives the gate node x, which holds r1 and cg to ground and cm to out. The output stage sinks gm2 x from out, which holds zo, c2, cm and the Zobel network (rzobel in series with czobel, opened in power-down), and Rf joins out to iout, which holds ciout. The model bench fits the parameters below at each corner from block runs, in the same run that compares the model with the transistors:

* gm1 from the DDA's output current at 1 MHz into its gates held still, so that none of it goes into the DDA's own capacitance on gp and gn,
* cg + cm from the gates' admittance at 500 kHz with out held still,
* c2 + cm, rzobel and czobel from out's admittance from 10 kHz to 300 MHz with the gates held still, because near the crossover the Zobel network is far from a capacitor,
* cm from the magnitude of the loop gain at 1 MHz on 500 ohm, which leaves cg and c2,
* fz and fp2 so that the model's loop gain equals the transistors' in magnitude and phase at their crossover, where a loop with no lead to fit gets fp2 from the phase margin alone,
* ciout from the admittance of iout at 500 kHz with out moved together with iout, so that Rf carries no current.

The table gives the fitted values at tt and their range over the five corners, from the model bench of make test, calibrated on the extracted core. `make recovery` makes the same calibration before its runs. The model's T stays within 1.1% of the transistors' below the crossover at every corner.

.. list-table::
   :header-rows: 1
   :widths: 10 42 16 16 16

   * - Parameter
     - Meaning and block run
     - tt
     - Least
     - Greatest
   * - rf
     - Rf, from a drawn fennel_rf carrying 0.5 mA
     - 0.999 kohm
     - 0.895 kohm (ff_cold)
     - 1.108 kohm (ss_hot)
   * - gm1
     - DDA transconductance at 1 MHz, gates held still
     - 0.241 mS
     - 0.215 mS (ss_hot)
     - 0.270 mS (ff_cold)
   * - fz
     - lead zero of Cz across Rdeg, from the loop gain at its crossover on 500 ohm
     - 82.4 MHz
     - 68.5 MHz (ss_cold)
     - 100.8 MHz (ff_cold)
   * - fp2
     - double second pole, from the loop gain at its crossover on 500 ohm
     - 174.0 MHz
     - 154.8 MHz (ss_hot)
     - 194.8 MHz (ff_cold)
   * - cm
     - effective Miller capacitance, from the loop gain at 1 MHz
     - 0.212 pF
     - 0.200 pF (ff_cold)
     - 0.229 pF (ff_hot)
   * - cg
     - capacitance of the gates to ground, the rest of their admittance at 500 kHz
     - 0.757 pF
     - 0.722 pF (ss_hot)
     - 0.801 pF (ff_cold)
   * - r1
     - first stage's resistance, from the loop gain at 20 kHz
     - 0.93 Mohm
     - 0.58 Mohm (ff_hot)
     - 1.07 Mohm (ss_cold)
   * - gm2, zo
     - output stage, from its gain with 100 and 500 ohm behind Rf
     - 3.13 mS, 27.7 kohm
     - 2.52 mS (ss_hot), 22.2 kohm (ff_cold)
     - 3.87 mS (ff_cold), 34.4 kohm (ss_hot)
   * - c2
     - capacitance of out to ground, the rest of its fitted capacitance
     - 0.841 pF
     - 0.824 pF (ss_cold)
     - 0.857 pF (ff_hot)
   * - rzobel, czobel
     - Zobel network on out, with its switch, fitted to out's admittance
     - 0.690 kohm, 10.05 pF
     - 0.611 kohm, 9.02 pF (ff_cold)
     - 0.783 kohm (ss_hot), 11.08 pF (ss_cold)
   * - ciout
     - the IP's own capacitance on iout, with out moved together with iout
     - 55.2 fF
     - 53.9 fF (ss_cold)
     - 57.4 fF (ff_hot)
   * - g0, fps
     - servo, Ys = G0/(1 + jf/fp) fitted from 0.1 Hz to 10 kHz
     - 0.858 mS, 423 Hz
     - 0.765 mS, 340 Hz
     - 0.960 mS, 533 Hz
   * - isrv
     - servo's output range, sense swept 1.2 V out
     - 47.5 uA
     - 46.4 uA (ff_hot)
     - 47.8 uA (ss_hot)
   * - vlow, vdrop
     - output range of out, input swept far out into 2 kohm
     - 11.1 mV, 1.116 V
     - 8.7 mV, 0.990 V
     - 15.1 mV, 1.134 V
   * - ios
     - output DC current at zero input, iout at vret
     - 3.66 uA
     - 2.41 uA (ss_cold)
     - 5.17 uA (ff_cold)
   * - iq
     - supply current at zero input
     - 1.22 mA
     - 1.18 mA (ss_cold)
     - 1.26 mA (ff_cold)

Note that cm is the capacitance from the gates to out as the loop sees it, so it includes the output devices' gate-to-drain capacitance beside the 75 fF a side of Miller capacitors that fennel_out draws (0.212 pF against 0.150 pF drawn at tt). cg holds most of their gate-to-source capacitance and the DDA's own capacitance on gp and gn.

The model leaves out two effects near 500 kHz, each worth about 1% of Zout there. The servo's transadmittance lags its first-order fit by 14 to 20 deg, so its real part is negative (-0.14 to -0.25 uS), and the DDA turns the common mode of its sense inputs, which moves with iout, into a small output current. The model's Zout at 500 kHz reads -0.21 to +2.72% from the transistors'. Before the Zobel network it read -0.64 to +1.92%, and the rest of the difference was not traced.

The parameters below are fixed and are not fitted at any corner. k2 and k3, the input's second- and third-order terms, are zero in the model bench's cards, and `make records` fits them to the gm bench at each corner for its THD record.

=========  ================  =============================================================
Parameter  Value             Meaning
=========  ================  =============================================================
i1max      gm1 times 0.55 V  first stage's current limit, the input pair's linear range
xmax       0.5 V             the gate node x is held within ±xmax
vknee      10 mV             width of the knee of every limiter
gclamp     1 S               slope of the limiters on x and on out beyond the output range
gleak      1 pS              leak from out to vss
ioff       1 nA              supply current in power-down
riref      100 kohm          load on iref
=========  ================  =============================================================

With pd asserted the model turns off both stages and holds the servo's slow node at its null, as the transistors do. The model holds no temperature or supply dependence of its own, so use the card of the corner you simulate.

Design notes
============

Each entry records a failure met while designing, its cause and its fix. Every figure comes from the schematic in ngspice, at the corner given, on the circuit as it stood at that step, unless the entry names another view. Node voltages and offsets were read from operating points of a scratch deck, not kept in the project, that holds the same circuit as the idle bench (inputs quiet, 500 ohm and 10 pF to vret). The mismatch spread came from the idc_mismatch row of `signoff run signoff/fennel_drive.toml`. The split by device group came from 30-seed operating-point runs of the idle bench with mm_ok = 0 on all other devices, made by a script that is not kept in the project.

NMOS cascode bias too high
--------------------------

The first cascode bias diode (XD3, 1 um by 4 um) set bnc to 1.94 V at tt. The folding nodes sat at 0.97 V, and the cascode on the gn side was pushed into triode because gn is only one Vgs of MN above ground. XD3 is now 3.5 um wide, which puts bnc at 1.31 V and the folding nodes near 0.45 V.

PMOS cascode bias too low
-------------------------

The first PMOS cascode bias diode (XD4, 1 um by 2 um) set bpc to 0.87 V, far below the 2.15 V that the mirror cascodes need, and left them in triode. XD4 is now 12 um wide.

Systematic offset from unequal cascode drains
---------------------------------------------

With both biases corrected the output still carried -12.5 uA at zero input (tt). The two folded cascodes see very different drain voltages (about 2 V on the mirror side, 0.3 V on the gn side), and at L = 0.5 um their output conductances differed enough to hold fa and fb 31 mV apart. The folding sinks, at gm/ID 4 and close to the edge of saturation, and the pair devices turned that difference into a current error. The cascodes are now 1 um long and the sinks run at gm/ID 5 with a Vdsat near 0.3 V, which brought the offset to -1.9 uA.

Mismatch spread twice the budget
--------------------------------

The first mismatch run gave a sigma of about 10 uA over the 30 fixed seeds, with one sample at 20.45 uA. The contributions were separated by running the idle operating point on those 30 seeds with mismatch switched off (mm_ok = 0) on every device but one group: tails 4.0 uA, sinks 3.9 uA, mirror 2.4 uA, pairs 2.3 uA, everything else below 0.15 uA. The kit's 3 nm of absolute length mismatch dominates the short devices, beside the usual threshold term. The tails are now 2.5 um long at gm/ID 7, the sinks 5 um long and the mirror 1 um long. The same separation then gave tails 1.85 uA, sinks 2.38 uA, mirror 1.39 uA and pairs 2.32 uA, and the 30-sample run spans -11.7 to 12.2 uA.

Floating nodes in power-down
----------------------------

With pd high the pair sources and the folding nodes floated near 2.4 V, held only by leakage. The operating point at the start of the drive bench then needed gmin stepping and, at some corners, ngspice's transient fallback. Small NMOS switches now pull s1 to s4, fa and fb to ground while pd is asserted, so every node of the DDA is defined in power-down.

Latched state behind a blocking capacitor
-----------------------------------------

In the blocking bench the DC solver found a second state at ss_hot and ss_cold even with no added offset: iout at 2.96 V, out at the rail and the sense pair's tail without headroom. At 3.0 V, above about 1.9 V at iout, the sense pair leaves its common-mode range, the loop loses its gain, and nothing pulls the output back. The bench now raises the bleed resistance from 500 ohm to 100 kohm in a DC sweep, so the solution follows the working state up to the point where the output clips. The hazard itself stays: the electrode needs a DC path to vret, and the blocking rows stay open until the electrode DC servo is built.

Current above the command out of range
--------------------------------------

With vret and the load's return stepped from 0.5 to 2.0 V at full drive, the current at ss_cold followed the command up to vret = 1.0 V and was clipped below it from 1.25 to 1.75 V. At 2.0 V the loop latched with out at 2.98 V, and the positive peak was 24% above the command. Above about 2.1 V at iout the sense tail XT4 starves. The sense pair then reads iout as higher than it is and the loop pushes out up. That raises iout further, so the state holds itself. Behind a charged blocking capacitor the same state rectifies the drive upward.

Two clamps were tried first and dropped. A PMOS between out and gp, gated from a vdd-referred diode, conducted backwards whenever gp stood above out, and the output stuck high at every corner. A small PMOS pair that steered 200 to 400 uA into fb, and later into gp, once out neared a reference about 0.8 V below vdd, clipped the vret sweep correctly. Its tail had no headroom at the clamp point, though (cq at vdd), and behind a blocking capacitor charged to 2.2 V it was overpowered, so the current rectified upward at about +80 uA.

The fix is XMK, an NMOS in MP's drain with its gate on vdd. out can then never rise above vdd less one body-affected NMOS threshold, which lies just under the level where the sense tails starve, at every corner. XMK can only cut the sourcing path, so it adds no loop. With XMK in place the current never exceeds the command at any vret level or corner (largest excess +0.61% at ff_hot and vret = 1.0 V, the same as without it). Behind 1 uF charged to put iout at 2.2 or 2.5 V at ss_cold, the current stays negative and pulls the electrode back at 120 to 150 uA. At vret = 1.0 V the function is unchanged (gm error -0.076% at ss_cold). The price is a narrower range within 1% at 3.0 V, up to about vret = 1.1 V. These figures came from scratch decks, not kept in the project, that step vret at full drive and wake behind a charged capacitor. The compliance bench and the recovery target now cover both cases.

Second harmonic from the sense pair's common mode
-------------------------------------------------

One attempt was made to lower HD2 at ff_hot (-55.6 dBc, mostly from the sense pair's common-mode swing) before the DDA was drawn. Lengthening the pair devices at the same gm/ID was tried with the gm bench at ff_hot and the loop bench at ff_cold on 100 ohm (`signoff sim`, schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - THD at ff_hot
     - Phase margin at ff_cold, 100 ohm
   * - none (0.5 um pairs)
     - -55.6 dBc
     - 68.5 deg
   * - all four pair devices 1 um
     - -59.4 dBc
     - 56.6 deg
   * - sense pair 1 um
     - -59.3 dBc
     - 57.3 deg
   * - sense pair 0.75 um
     - -58.4 dBc
     - 63.6 deg
   * - tails 5 um (twice as long and wide)
     - -54.8 dBc
     - not run

The sense pair's gate and source capacitance sit inside the loop, so every gain in HD2 cost phase margin, and the 1 um sense pair missed the phase margin row. The pairs stay at 0.5 um. The 0.75 um sense pair was not taken either, because its 3.6 degrees of margin would not survive extraction. HD2 remains the limit on THD, which meets its row and misses the -60 dBc stretch.

Nodes left to leakage in power-down
-----------------------------------

With pd high, the mirror gate ma and the translinear diode nodes rn and rp were held only by leakage, because both cascodes and both references were off. Small switches now pull ma and rn to ground and rp to vdd while pd is asserted.

Servo leak divider offset
-------------------------

The two 30 nA outputs of the servo's leak divider first sat at very different drain voltages (2.6 V and 0.59 V), and their unequal output conductance gave about 1.6 mV of offset at the sense input. The sourcing half of the leak now steals current from the sense diode, so both divider outputs sit near the slow node and no PMOS mirror is needed.

Servo slow node out of range
----------------------------

At ff_hot with -20 uA of added error the slow node fell to 0.28 V, below the saturation of the sense mirror's output stack, and the incremental G0 dropped to 0.29 mS. The null reference is now lifted by an rppd resistor, so the slow node sits in the middle of its range.

Servo range short in one mismatch sample
----------------------------------------

Mismatch sample 22 needs about 33 uA of correction at iout. With the first injection pair the slow node reached the top of its range and the settled shift was 67 mV. The injection tail is now 12 uA with 2 x 40 kohm, the leak division 32 and the sense tail 0.8 uA with 2 x 1 Mohm. The range is about +-6.4 uA at the folding nodes (about +-50 uA at iout), and that sample settles at 38.7 mV.

Operating points behind the blocking capacitor
----------------------------------------------

With iout held only by the 100 kohm bleed, Newton did not converge, and ngspice's transient fallback then started the full-drive run from an unsettled state (13.9 mV at the end of the run where the settled value is 24.7 mV, ss_cold). A 1 GH choke, an ngspice switch (open in AC), a nodeset on the slow node, rshunt and itl1 did not help. The blocking bench now holds iout through a 1 kH choke from a DC feed, finds the feed voltage that draws no current with a DC sweep from vret, and sets abstol = 1e-10 in the blocking and servo decks. With the swing limit and the extracted core in the circuit, the negative sweep's first point at ss_cold fell back again. Both sweeps now start one 2 mV step off vret, and no run of `signoff run` (five corners, 30 samples at tt) needs the fallback. Run with 30 mismatch samples at ss_cold (`signoff sim signoff/fennel_drive.toml blocking --corner ss_cold`, which CI does not run), 6 samples still reach their operating point only by the fallback, at the start of a sweep or of the full-drive transient.

Blocking shift from a second-order fit
--------------------------------------

A second-order rational fit of Z(iout) returned a right-half-plane pole at ss_hot and ff_hot, so the extrapolated shift was wrong. The bench now fits Ys to first order (within 0.5%) and takes the two slow modes' poles in closed form from that fit and the bench's Cb, Rl and Rb. At ss_hot and +20 uA the fit of 0.5 ms reads 25.254 mV, and a 4 ms run of the same case fitted the same way gives 25.2525 mV.

Servo admittance at 500 kHz
---------------------------

The real part of Ys at 500 kHz is negative (-0.14 to -0.24 uS over the corners), because the sense mirror's pole near 1 MHz adds phase beyond the servo's own pole. A negative conductance at iout raises the magnitude of Zout slightly, and the zout row, measured with the servo in the circuit, holds at every corner. The row on Re Ys keeps the plan's bound of at most 0.2 uS, and its figure is listed as signed (as_printed), so a negative value is judged as it is.

Layout: well and metal rules
----------------------------

The first DDA layout had three DRC faults. The n-well enclosed the well taps by only 0.5 um inside thick oxide, where 0.62 um is needed (NW.e1), so the margin is now 0.7 um. Metal1 notches of 0.01 um appeared where the routing met the taps' own Metal1, whose end offsets differ between ntap1 and ptap1 (M1.b), so Metal1 is now drawn over each tap's full length. Two stubs of one net from rows on either side put their Via1 0.2 um apart (V1.b), so close stubs are refused by the script and stubs at the same x share one via.

Layout: wire loads and the extracted DDA
----------------------------------------

LVS counted the DDA schematic's estimated wire loads as ideal elements, so they were deleted once the block was drawn. Magic extracts every finger as a device of its own. With about 150 of them, ngspice found the closed loop's operating point only by its transient fallback (gm, loop and pdoff at several corners), and the headroom bench lost its probes to the renamed devices. layout/fingers.py now merges each device's fingers back into one instance with the schematic's name, and both configurations simulate that netlist. At ss_cold it finds the operating point that the fallback reached, within 1e-8 V. The circuit fault rdeg_mismatch was no longer caught once the DDA was simulated from its layout, because the patch changed only the schematic. The layout now draws each resistor at its netlist size, and the fault rebuilds the layout and the netlist.

Layout: iout capacitance bench
------------------------------

The first iout_cap bench held only out, and with the DDA's outputs free gn swung widely and moved fb by about 1 V, which changed XS2's gate-to-drain capacitance. The bench read 49.4 fF extracted. It now holds gp and gn at 500 kHz too, and reads 47.3 fF (extracted, tt) and 60.6 fF (schematic). The schematic reads higher because the extracted transistors carry pre_layout = 0, which removes the model's gate fringe and part of its overlap capacitance. Whether Magic extracts that fringe was not checked.

Layout: sinks of an odd finger count
------------------------------------

The folding sinks XK1 and XK2 have 19 fingers each. Their first rows held units of five and four fingers, packed at their own widths, and the centroids of XK1 and XK2 lay 3.10 um apart in x. An odd count cannot be split into units that mirror in x, and with packed units no arrangement balances, because each unit's width follows its finger count. Each sink row now holds four slots of equal pitch, set by the widest unit, with one unit centred in each: XK1 4, XK1 5, XK2 4, XK2 5 in the upper row and XK2 4, XK2 6, XK1 6, XK1 4 in the lower. Each row holds as many fingers of XK1 as of XK2, and both devices have the same moment about the slots' centre, so the centroids coincide for any slot pitch. layout/core.py checks the counts and the moments, and stops with an error for a finger count that it has no pattern for.

Layout: pairs off the resistors' centre
---------------------------------------

Each pair unit carries its well tap on its right, so its gates lie 0.83 um left of the centre of its box, and the common centroid of both pairs lay 0.83 um left of the resistors'. The gap right of the resistors is now wider by twice that offset, and the pairs, Rdeg and Cz share x = 62.160 um in fennel_dda.

Layout: device names in the GDS
-------------------------------

The centroid test must know which unit belongs to which device, and the unit cells are shared between devices. Each placed reference now carries a GDS property with its device's name. Magic reads attributes 61 and 98 as instance names and 99 as array limits, so attribute 1 is used. gdstk pads a name of odd length with a NUL byte, which the reader strips. DRC, LVS and extraction pass with the properties in place.

Layout: extraction of the core assembly
---------------------------------------

Once signoff/fennel_core.toml named its own merged netlist, `signoff extract` refused that configuration, because the netlist is not built until the extraction has run. fennel_core is now extracted through layout/extract.toml, which lists fennel_dda and fennel_core and gives the same netlists as each cell's own configuration. The schematic of fennel_core is hierarchical, so layout/fingers.py expands its subcircuits first, with Magic's names (the net s1 inside Xdda becomes xdda_s1), and then merges the fingers as it does for the DDA. With the gate fringe kept, the iout_cap row reads 78.2 fF at tt, against 47.6 fF from Magic's own netlist.

Headroom read at the last time point
------------------------------------

The headroom bench named its saved vectors before `reset`, which drops the save list, so the device margins were never saved and the deck's expressions read each device's value at the last time point only. The row reported 90 mV and more, while the least margin over the waveform is far lower. The vectors are now saved after `reset` (gm.sp had the same order and now saves after it too). Measured over the whole record, the least margin is MN's at the negative peak, where out sits at 0.25 V and MN sinks 0.6 mA: 53.5 mV at tt, 24.4 mV at ss_cold, -29.6 mV at ss_hot and -26.6 mV at ff_hot. MN leaves saturation for a moment at the two hot 3.0 V corners. The loop absorbs it (gm error and THD meet their rows there), but the headroom row of 50 mV is missed. These figures came from `signoff sim signoff/fennel_drive.toml headroom --corner C` on the schematic with the drawn core extracted.

Three attempts were made to restore the margin, each run with `signoff sim` at ss_hot, ff_hot and ss_cold, with gm at ff_hot, zout at ff_hot and the loop at ff_cold on 100 ohm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Headroom, ss_hot / ff_hot / ss_cold
     - Cost
   * - MN 320 um (XRN1 20 um)
     - 6.2 / 7.8 / 53.5 mV
     - THD -54.1 dBc and Zout 114.0 kohm at ff_hot
   * - MN 480 um (XRN1 30 um)
     - 21.5 / 22.3 / 67.0 mV
     - THD -53.3 dBc and Zout 107.0 kohm at ff_hot
   * - vret at 1.1 V, MN unchanged
     - 75.2 / 78.3 / 96.7 mV
     - the swing limit clips the positive peak, THD -28.5 dBc at ss_hot and -26.8 dBc at ss_cold

At 3.0 V the full-drive swing of out (1.5 V p-p) leaves too little room between MN's saturation at the bottom and the swing limit at the top. MN stays at 160 um, which keeps the best THD and Zout, and the headroom row stands in signoff/pending with its figure.

On the revised loop, with vret at 0.95 V, the window's centre, out's negative peak is 0.15 V with the wcs Rf of 1.10 kohm, below what MN needs for 50 mV of margin at 0.6 mA at any practical width (a Vdsat under 0.1 V wants weak inversion and well over 1 mm of gate). One more attempt was run there with `signoff sim` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt on the revised loop
     - Headroom, ss_cold / ss_hot / ff_hot
     - THD, ss_cold / ss_hot / ff_hot
   * - MN 160 um (XRN1 10 um)
     - -16.5 / -70.0 / -66.1 mV
     - -58.2 / -56.5 / -55.8 dBc
   * - MN 48 um (XRN1 3 um), kept
     - -75.6 / -182.7 / -172.6 mV
     - -60.5 / -59.2 / -60.1 dBc

MN stays at 48 um, where it runs in triode at the negative peak and the loop lifts gn to hold the current, and the headroom row stays in signoff/pending.

No recovery from a charged blocking capacitor
---------------------------------------------

Before the servo and the swing limit were in the circuit, `make recovery` (tt and ss_cold, 30 ms each) recovered in no case. Above the range the current exceeded the command (its fundamental 12.9% high at tt from 2.5 V and 15.8% high at ss_cold from 2.0 V), the rectified error charged the capacitor further, and the driver latched with V(iout) near 2.93 V at tt and 2.59 V at ss_cold. Below and within the range only the 100 kohm bleed moved the capacitor, so V(iout) was still 0.26 to 0.58 V from vret at 30 ms. The swing limit XMK made the driver clip below the command, and the servo gave the electrode its DC path. The same run on the closed circuit recovers in every case within 17 ms (doc/recovery.rst).

Model loop fit with a capacitor on the gates
--------------------------------------------

The first calibration fitted four values of the model (Cm, a capacitor on the output devices' gates, the output node's capacitor and the first stage's resistance) to the transistors' loop gain from 10 kHz to 200 MHz by least squares in the log of T's magnitude and its phase. At ss_hot it settled on a 55 pF output node and no gate capacitor, with an rms error of 0.75 in log T and a phase margin of 60 deg against the transistors' 78 deg. The phase that the transistors lose near the crossover comes from the DDA's mirror pole, not from the output node, and the output stage's own gain at 500 kHz shows only 0.26 pF there. The model now places its second pole in the DDA's transconductance, fitted to the phase margin, takes the output node's capacitor from the stage's complex gain at 500 kHz, Cm from the magnitude of T at 1 MHz and the first stage's resistance from the dominant pole. The magnitude of its T then stays within 2.8% of the transistors' below the crossover at tt. These figures came from the model bench's transistor deck run by hand at ss_hot and from `signoff sim signoff/fennel_drive.toml model --corner tt`.

Model Zout at 500 kHz below the transistors'
--------------------------------------------

The calibrated model gives 123.2 kohm at 500 kHz at tt where the transistors give 137.0 kohm, and 110.6 against 122.4 kohm at ss_hot, while Gm agrees within 0.01% and Zout at 1 kHz within 0.05% (model bench, the same runs). Two causes were checked and ruled out at ss_hot with the model bench's transistor deck changed by hand. The DDA turns a common-mode signal on its sense inputs into 9.6 nS of output current, 4.5e-5 of Gm1. The transistors' loop gain at 500 kHz with iout held at vret is 79.0, against the model's 82.1, so the model does not underestimate it. Dividing each Zout by the magnitude of 1 + T with iout held (Blackman's formula, with no loop gain left when iout is open) gives 1.55 kohm for the transistors and 1.35 kohm for the model, against an Rf of 1.11 kohm, so the model puts less impedance in series with Rf at 500 kHz than the transistors do, for reasons not found. The model is not changed, so its Zout curves near 500 kHz read about 10% low, which errs on the safe side, and the datasheet takes its Zout figures from the transistors.

Model Zout at 500 kHz: the gates', out's and iout's capacitance
---------------------------------------------------------------

The cause of the model's low Zout at 500 kHz was the missing capacitance on its gate node x. The fit of the magnitude of T at 1 MHz on 500 ohm then put the gates' own capacitance into cm, where the stage's gain multiplies it, and that weighs more with iout held at vret, where only Rf lies behind the stage, than on the 500 ohm of the fit. The model bench now measures the gates' admittance with out held still (1.43 pF at tt), out's with the gates held still (1.39 pF) and iout's with out moved together with iout, so that Rf carries no current (46 fF). It takes cg and c2 as the rest of the first two once cm is fitted (0.59 pF, against the 0.5 pF drawn and the output devices' gate-to-drain capacitance), and ciout as the third. The model's Zout at 500 kHz then reads 0.3 to 1.1% above the transistors' at the five corners.

Without ciout the model read 2.1 to 3.3% high with Cm as drawn. With Cm cut to 75 fF a side it read 8.4% high at tt and 10.3% at ff_cold, because Zout is then near 360 kohm and 46 fF is about 5% of its admittance. With ciout the same trial reads 2.7 and 3.2% high.

The lead capacitors Cz broke the earlier fit in two places. The stage's complex gain at 500 kHz, from which c2 was taken, carries only 0.4 deg of phase, and with Cz in the schematic it gave a negative c2 at tt and ff_cold. The transistors' loop gain also rises above the first-order slope from 10 MHz (1.07 times the model's at the 45 MHz crossover at tt) while it loses phase, which no single zero and pole can give. The first stage is now gm1 (1 + jf/fz)/(1 + jf/fp2)^2, with fz and fp2 solved so that the model's T equals the transistors' at their crossover, and its T stays within 1.8% of theirs below the crossover at every corner.

These figures come from `signoff sim signoff/fennel_drive.toml model --schematic` at the five corners, on the schematic with Cz, and the trial from the same command at tt and ff_cold with XCP and XCN of fennel_out cut to 7.07 um square by a local edit that was not kept.

On the final circuit (Cm 75 fF a side, MN 48 um, Cz 0.23 pF, extracted core) the model read high instead, 487.0 against 417.6 kohm at tt and 10.3 to 18.1% high over the five corners, while its T on 500 ohm still matched within 0.9%. The bench read Gm1 as the current into fennel_out's gates, which were free to move. With Cm this small the gates' input capacitance is only about 1.7 pF, so the DDA's own capacitance on gp and gn (about 0.19 pF, from the drains of XP2 and XC2 and the wiring) took about 10% of the current at 1 MHz, and Gm1 read 0.216 mS where the short-circuit figure is 0.241 mS. The fit of T at 1 MHz then cut cm to 0.168 pF to make up for it, below the 0.150 pF drawn plus the output devices' gate-to-drain capacitance. The two errors cancel in T on 500 ohm, which goes as gm1 over cg + cm (1 + A2), where A2 is the stage's gain. With iout held at vret, out follows iout while the gates barely move, so the first stage mainly supplies the Miller capacitors' current and Zout at 500 kHz goes nearly as gm1/cm, which the low cm raised.

The block run now holds the gates still by 1 F each and reads Gm1 in the holds, and the model bench refuses a Gm1 whose phase at 1 MHz exceeds 2 deg, since that shows the gates moved. At tt the fit then gives gm1 0.241 mS, cm 0.212 pF and r1 0.93 Mohm. A scratch deck that moved out and iout together with the gates held read 0.21 pF from out to the gates at 500 kHz. The model's Zout at 500 kHz reads -0.64 to +1.92% from the transistors' at the five corners, Gm -0.022 to -0.014% and Zout at 1 kHz +0.13 to +0.28% (`signoff sim signoff/fennel_drive.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, model against extracted core). The rest of the error comes from two effects that the model leaves out, each about 1%. The servo's Ys at 500 kHz lags its first-order fit by 14 to 20 deg (the bench's own servo run), and the DDA turns the common mode of its sense inputs into output current (the scratch deck at tt).

Power sequencing without the path into vdd
------------------------------------------

The review of the first cut found 274 uA flowing from an electrode network at 1.0 V through Rf and MP's drain junction into an unpowered vdd. The swing limit XMK now sits between MP's drain and out, and with vdd at 0 V its gate is off and its junctions on out face the substrate, so that path is gone. `make unpowered` shows at most 1.8 nA into iout with the electrode at 3.0 V (ff_hot) and 3.8 pA with it at 1.0 V at tt. An electrode pulled to -1 V still draws 240 to 328 uA from vss through the junctions of MN and XMK on out.

Extracted devices without the gate fringe
-----------------------------------------

Magic marks every extracted MOS device pre_layout=0, under which the kit's model drops the gate fringe and part of the overlap capacitance on the assumption that the extractor adds them back. Magic does not, so the extracted core read a few degrees of phase margin too many. layout/fingers.py now writes pre_layout=1 on every merged device, in fennel_dda and in fennel_core. On the final circuit, `signoff sim signoff/fennel_drive.toml loop zout` at the five corners, with the same extracted core and only that parameter changed, gave these figures.

.. list-table::
   :header-rows: 1

   * - pre_layout
     - Phase margin on 100 ohm, tt / ss_cold / ss_hot / ff_cold / ff_hot
     - Zout at 500 kHz, tt / ss_cold / ss_hot / ff_cold / ff_hot
   * - 0
     - 71.8 / 73.7 / 73.8 / 69.3 / 74.5 deg
     - 443.0 / 403.9 / 377.6 / 557.8 / 370.0 kohm
   * - 1
     - 66.8 / 69.0 / 69.2 / 63.9 / 69.7 deg
     - 420.2 / 387.4 / 360.8 / 521.8 / 352.1 kohm

Keeping the fringe costs 4.6 to 5.4 deg of phase margin and 4 to 7% of Zout.

Phase margin lost to the drawn wiring
-------------------------------------

The first trial of the lead zero (Cz 0.25 pF across each Rdeg, Cm cut to 75 fF a side) gave 64.8 deg at ff_cold on 100 ohm on the schematic, and 57.5 deg on the extracted core with pre_layout=1. Setting the extracted wiring capacitance of single nets to zero in a scratch copy of the merged netlist showed where the 7 deg went: 5 deg to the folding nodes fa and fb (125 fF each, mostly the long Metal2 tracks) and 3 deg to the pair sources s1 to s4 (72 fF each, mostly the pair devices' own n-wells), against under 0.3 deg for ma, gp, gn and out. The folding pole is gm of the cascodes XC1 and XC2 over the folding nodes' capacitance, so the folded-cascode branch was raised from 60 to 140 uA (sinks of 23 fingers), with the cascodes and the mirror scaled at the same gm/ID. That gave 68.0 deg at ff_cold, and Cm could then drop to 60 fF a side (65.2 deg, Zout at least 350 kohm). A mirror at 0.5 um instead of 1 um raised the crossover from 121 to 161 MHz and cut the gain margin to 6.8 dB, because the mirror's doublet no longer trims the gain above the crossover, so the mirror stays at 1 um. A Cz of 0.35 pF cost 3 deg at ff_cold and one of 0.18 pF cost 1.4 deg at ff_cold and gave 5 deg at ss_cold, so Cz sits at 0.23 pF (zero near 100 MHz). These trials used the old layout's extracted wiring with each trial's devices in place of the drawn ones, a scratch netlist that read within 0.4 deg of the true extraction at ff_cold, run with `signoff sim` on a scratch configuration not kept.

XC2 in triode at the hot 3.0 V corners
--------------------------------------

With 100 uA in the folded-cascode branch, the loop gain at 1 kHz fell to 44 dB at ff_hot and to 33 dB with 140 uA, and Gm erred by up to 2%. The cascode XC2 sits between fb (0.45 V) and gn, which is one Vgs of MN above ground and only 0.55 V at ff_hot, so XC2 ran with 0.11 V across it. The folding nodes are now near 0.3 V: the sinks run at gm/ID 7 and 3 um (Vdsat 0.24 V), the cascodes at gm/ID 14 (Vdsat 0.14 V), and the cascode bias XD3 is 8 um wide, which sets bnc 0.26 V lower. The sinks keep at least 56 mV of margin at full drive at every corner, and XC2 is saturated except for a moment at gn's lowest point at ff_hot (-19 mV). The sinks at a higher gm/ID raised the output DC current's spread over 30 samples from -7.2 to 6.6 uA to -10.7 to 11.8 uA (sigma 5.7 uA, about 5.7 mV at the input against the plan's 5 mV), which the idc_mismatch row of 20 uA still holds. Sinks 4 um long (598 um wide) gave a sigma of 5.5 uA and cost 0.9 deg of phase margin, so they stay at 3 um. These figures came from the idle bench's mismatch run at tt (`signoff sim`, extracted core).

THD at the 3.0 V corners
------------------------

HD2 sets the THD at the 3.0 V corners. Run at 100 kHz instead of 500 kHz, HD2 at ff_hot stayed at -57.4 dBc while HD3 fell by 10 dB, so HD2 is a static error of the DDA, not distortion of the output stage left by the loop gain. On the schematic, ideal current sources in place of the sinks gave -61 dBc of HD2 and -70 dBc of HD3 at ff_hot, tails twice as long changed it by under 0.5 dB and sense devices 1 um long by 1.7 dB. The sinks and the cascodes share the room between ground and gn, which is least at the hot 3.0 V corners. Four attempts were made, each with the gm bench (`signoff sim`), the first three on the old layout's wiring with each trial's devices and vret = 1.0 V, the fourth on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - THD, ff_hot / ss_hot / ss_cold
     - Cost
   * - fa and fb lowered by 0.15 V, branch at 140 uA, Cm 60 fF a side
     - -56.0 / -56.5 / -57.8 dBc
     - none, kept
   * - all four pair devices 0.75 um long
     - -57.3 / -57.1 / -58.0 dBc
     - 8 deg of phase margin (57.0 deg at ff_cold on 100 ohm)
   * - sinks at gm/ID 8 and cascodes at gm/ID 16, for more room at the folding nodes
     - -57.4 / -56.7 / -57.8 dBc
     - 1.4 deg of phase margin (63.4 deg at ff_cold)
   * - MN narrowed from 160 to 48 um, which lifts gn, with Cm 75 fF a side and vret = 0.95 V
     - -60.1 / -59.2 / -60.5 dBc
     - MN runs in triode at the negative peak (headroom row), kept

With vret = 1.0 V the MN widths of 100, 80, 64, 48 and 32 um gave -58.3, -59.4, -60.3, -61.5 and -62.4 dBc at ff_hot. At vret = 0.95 V, the window's centre, the negative peak of out is 50 mV lower, and MN of 32 um gave -58.2 dBc at ss_hot, so MN is 48 um. The thd_stretch row stays missed at ss_hot, with -59.2 dBc on the extracted core, and met at the other four corners.

Wake timers after the sinks were resized
----------------------------------------

The wake sequencer's timers run from bns through 1 um by 5 um devices sized as a fourteenth of the old sink finger. With the sinks at 3 um their current fell to 0.6 uA, the hold lasted 3.5 us, and the wake case at a command peak exceeded the command by 20% at tt, because the input shunt opened within 0.1 us. The timer sources are now a fourteenth of the new finger at the sinks' length (1.4 um by 3 um), and the fade capacitor is 1.5 pF, so the shunt opens over about 1 us. wake_excess is then 0.8 to 1.2% at the five corners and the wake takes 3.0 to 3.4 us (drive bench, `signoff sim`, extracted core).

Wake overshoot from the sink bias
---------------------------------

When pd falls, the tails' bias comes up in about 0.3 us and the sinks' bias in about 0.9 us, since 20 uA charges several pF of sink gate. In between, the tails pull fa and fb up, gn rises and MN pulls out to vss, so the current sat 36 to 38% above the command amplitude for about 0.4 us (ff_hot and ss_cold, schematic). The output stage's clamps are now held by a timer in fennel_wake that starts only when the sinks' bias comes up.

Releasing the held output
-------------------------

A hard release landed on a wound-up DDA and gave +12% at ss_cold when it fell on a positive peak, because the overshoot starves the sense tail. Slow ramps on all six clamps, on the gate clamps alone, and on XMK's gate gave +17%, +46% and +26% (scratch decks, schematic, not kept). The input shunt of fennel_wake holds the DDA's input near zero while the output is released, so the loop closes on about 5% of the command and is never wound up, and it then opens slowly.

Floating node in the fade timer
-------------------------------

The node between XF2 and XF3 of the fade timer floated near 1.4 V in power-down. XF4 ties it to vss while hold is high.

Blocking sweep without a crossing
---------------------------------

With the larger offset spread of the resized sinks, mismatch sample 19 at tt settles at -3.6 mV with -20 uA of added error, and the negative sweep, which started 2 mV below vret and went down, found its crossing only at the edge and failed in another sample. Each sweep now starts 2 mV on the other side of vret and runs through zero. A start 30 mV away needed ngspice's transient fallback in eight runs of 155 at ss_cold and ff_cold. With the 2 mV start, the negative sweep's first point at ss_cold still reaches its operating point only by the fallback, and it gives the same settled state (-28.2 mV) as the 30 mV start. These figures came from `signoff sim signoff/fennel_drive.toml blocking` at the five corners with 30 samples each.

Leadoff run stopped by the time step
------------------------------------

With the lead zero and the smaller Cm, the leadoff bench stopped with 'timestep too small' at tt, ss_cold and ff_cold on a scratch netlist during the 20 us with the electrode open, where iout carries only the 10 pF and the current spikes to 250 uA each half-cycle as iout hits its rails. On the extracted core with the wake sequencer the same happened at tt and ff_cold. The deck now sets a tighter truncation error tolerance (trtol = 1), with which it runs at all five corners in 25 s of wall time (`signoff sim signoff/fennel_drive.toml leadoff`, extracted core), with recovery times of 0.04 to 0.13 us.

Layout: mirror cascodes below the tails
---------------------------------------

With the branch at 140 uA the mirror cascodes XP1 and XP2 grew to 29 um fingers and reached below the tails, and the vdd n-well, drawn as the box over the tails, mirror and cascodes, then covered the pair channel and the pair row's switches, so LVS found vdd and vss shorted. The pair channel now starts below the lowest of the tails and the cascodes. The vdd well's box then leaves a strip about 25 um high below the tails with nothing in it, and fennel_dda grew from 33,727 to 44,993 um². The strip is left as it is, and placing the cascodes beside the mirror would remove it.

DDA Gm1 read with the gates free
--------------------------------

The dda_gm bench read the DDA's Gm1 as the current into fennel_out's gates, with the gates free to move. With the folded-cascode branch at 140 uA, the larger drains of XC2 and XP2 and their wiring put about 0.19 pF of the DDA's own on gp and gn, which took about 10% of the current at 1 MHz, and the row read 0.192 mS at ss_hot and ff_hot against its band of 0.20 to 0.30 mS. The row is a transconductance, 2/(Rdeg + 2/gm), so the bench now holds the gates still at 1 MHz with 1 F each, with fennel_out still setting their DC, and reads 0.216 to 0.271 mS at the five corners, the same band as before the revision. It also prints the current into the gates alone (gm1_gates_ms, 0.192 to 0.245 mS), which the row does not judge. These figures came from `signoff sim signoff/core.toml dda_gm`, extracted DDA.

Model THD against the transistors' at vret = 0.95 V
---------------------------------------------------

`make records` fits the model's input terms k2 and k3 to the transistors' HD2 and HD3 at 1 mA p-p, and then checks the model's THD against the transistors' within 1 dB. With vret at 0.95 V the check fails at tt (-1.1 dB), ss_hot (-3.3 dB) and ff_hot (-3.7 dB), because at the negative peak MN runs in triode and the transistors' THD holds harmonics 4 to 9 (about -62 dBc together at ss_hot), which k2 and k3 cannot give. The model's THD curves therefore read low at full drive at those corners. The record names the failed checks.

Transistor recovery case over its time limit
--------------------------------------------

`make recovery-transistors` on the revised loop ran the tt cases in 55 to 70 minutes of CPU time each, with all eight cores busy. The ss_cold cases ran as a second `signoff sim` of design/recovery.toml into a folder of their own, at the same time, and the case from 2.5 V had not finished when the bench's limit of 90 minutes ran out, so it has no figure. The limit is now 150 minutes. Because the recovery script needs every transistor case, doc/recovery.rst still compares the model with the transistor figures of the version before the lead capacitors, and the README and the datasheet give this version's seven transistor cases beside the model's. One more case, tt from 2.5 V, was stopped during its post script, and its post was then run by hand with the command that signoff runs (`python3 -m fennel.post recovery`, in that case's folder).

Phase margin at the peaks of the swing
--------------------------------------

The loop bench probes the loop at zero input, where MP and MN carry their 320 uA of quiescent current. The loop crosses over near 100 MHz, 200 times above the 500 kHz drive, so every point of the swing is an operating point of its own. Held at the positive peak of 1 mA p-p by a DC input (the loop_peak bench), the loop had 44.7 deg of margin at tt and 39.7 deg at ss_cold on 100 ohm, with 3.9 dB of gain margin at ss_cold. There MP sources 0.5 mA through XMK and its gm rises, so the stage's gain into Rf and the load rises, and the crossover moved from 68 to 91 MHz up to 125 to 145 MHz, onto the DDA's mirror and folding poles. A 10 mV input step on top of that peak overshot by 30% at ss_cold and 26% at ff_cold.

The fix is a Zobel network from out to vss in fennel_out, an rppd resistor in series with a MIM capacitor and an NMOS switch that opens in power-down, so that iout stays high impedance. It makes the load that out sees near the crossover resistive, and the stage's gain there then rises far less with MP's current. The values below were tried at ss_cold on 100 ohm at the positive peak, where the margin was least.

.. list-table::
   :header-rows: 1

   * - Zobel, rppd and capacitor
     - Phase margin, the worse peak
     - Gain margin at the positive peak
   * - 1.2 kohm, 6.6 pF
     - 66.7 deg
     - 6.7 dB
   * - 1.2 kohm, 13.3 pF
     - 67.9 deg
     - 6.7 dB
   * - 0.77 kohm, 6.6 pF
     - 72.2 deg
     - 7.8 dB
   * - 0.77 kohm, 10 pF
     - 74.3 deg
     - 7.9 dB
   * - 0.77 kohm, 13.3 pF
     - 75.4 deg
     - 7.9 dB
   * - 0.6 kohm, 10 pF, kept
     - 76.0 deg
     - 8.7 dB
   * - 0.46 kohm, 13.3 pF
     - 78.1 deg
     - 9.6 dB

A lower resistor buys gain margin at the peak but costs margin at zero input where the crossover is lowest: at ff_cold on 100 ohm the zero-input margin was 73.3, 70.4 and 69.5 deg with 0.77 kohm and 10 pF, 0.6 kohm and 10 pF, and 0.46 kohm and 13.3 pF, and Zout at 500 kHz at ff_hot 339.0, 339.1 and 334.8 kohm. The switch (20/0.45 um, on fennel_out's power-down line) adds 55 to 95 ohm. With 0.6 kohm and 10 pF the margin is 68.5 deg or more at both peaks on 100, 220 and 500 ohm at every corner, least at ff_cold on 100 ohm, and the step overshoots by 3.2% at ss_cold and 5.3% at ff_cold. THD at ss_hot stays at -59.2 dBc and the headroom at ss_hot moves from -182.7 to -183.0 mV. These figures came from `signoff sim` of the loop_peak, loop, zout, gm and headroom benches on the extracted core, one corner a run, with the resistor and capacitor set by a local edit of fennel_out, and the steps from a scratch deck not kept in the project.

Bench runs lost after the Zobel network was added
-------------------------------------------------

The first sign-off run with the Zobel network lost two runs that had passed before. The network's three devices come ahead of the servo and the wake sequencer in the netlist, so every later device drew a new mismatch value, and sample 28 of the blocking bench at tt now settles 1.1 mV below vret with +20 uA of added error. The bench's DC sweep for that settled state started 2 mV below vret, and ngspice's meas misses a crossing in a sweep's first step, so the sample gave no value. Each sweep now starts 50 mV on the far side of vret, and the sample settles at -0.5 and -43.6 mV (ngspice on that run's own deck). In the compliance bench at ff_cold the level vret = 2.75 V, above the output range, reached no operating point, because ngspice's transient fallback stopped on a too small time step at its default 100 ns step. With 10 ns steps every level at every corner reaches its operating point, and the levels that used the fallback before use it again (2.25 to 3.0 V at tt and ff_cold, 2.0 and 2.25 V at ss_cold), with the judged figures unchanged except the excess at ss_cold and 2.0 V, 0.293% against 0.285% (`signoff sim` of the bench at the five corners).

At the ss_bcs crossing (`make crossings`) the loop_peak bench reached its held points only by the transient fallback, which takes the sources' transient values, so on 100 ohm it held -4.2 uA at the positive peak and read the margin of that state. The sine's offset now carries the hold as well, the fallback takes 10 ns steps, and the post script refuses a peak held more than 5% from ±500 uA. The servo bench gives no figure at ss_bcs: the operating point of its case with 100 ohm and the bleed is found by no method, with fallback steps of 2 to 100 ns tried. Without the Zobel network every operating point there converged directly, and with the network's switch tied on they converged by the fallback (local edits of fennel_out, not kept). The cause was not found, and the case stands in signoff/pending.

# fennel-drive

fennel-drive is a wideband current driver for one electrode of a wearable electrical impedance tomography chip, on IHP SG13G2 with its 3.3 V sg13_hv devices. It turns a differential input voltage into an electrode current of Vin/Rf, where Rf is an on-chip 1 kohm rppd resistor. A differential difference amplifier (DDA) compares the input with the voltage across Rf, and a Miller-compensated class-AB stage drives Rf and the electrode, so the transconductance is 1/Rf and the output impedance is Rf times the loop gain. At full drive it injects 1 mA p-p at 500 kHz into a 500 ohm electrode. A lead capacitor across each pair's degeneration resistor returns phase near the crossover, so the Miller capacitors can stay small and the loop gain at 500 kHz high, which puts Zout at 500 kHz above 330 kohm. A Zobel network from out to vss makes the stage's load resistive near the crossover, so the loop keeps its phase margin at the peaks of the swing, where the output devices carry more current and the stage's gain rises.

An electrode DC servo holds the electrode's DC at vret behind its series blocking capacitor. It compares V(iout) with vret and, below a few hundred hertz, steers a small differential current into the DDA's folding nodes. With the electrode's DC at vret, the driver clips below its command out of range, never above it, because an NMOS in the output device's drain stops out below the level where the sense pair loses its range.

```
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
```

| Block | File | Contents |
|---|---|---|
| fennel_bias | cells/fennel_bias.spice | iref diode, bias mirrors and cascode biases, pd inverter, power-down switches |
| fennel_dda | cells/fennel_dda.spice | degenerated PMOS input and sense pairs with split tails, a lead capacitor Cz across each pair's Rdeg, folded cascode, cascoded mirror; folding nodes fa and fb brought out |
| fennel_out | cells/fennel_out.spice | output devices, swing limit XMK, floating class-AB control with translinear references, Miller capacitors, Zobel network with its power-down switch, power-down clamps |
| fennel_rf | cells/fennel_rf.spice | Rf, one rppd resistor between out and iout |
| fennel_servo | cells/fennel_servo.spice | degenerated sense pair on iout and vret, slow node on 30 pF with a leak pair, degenerated injection pair into fa and fb |
| fennel_wake | cells/fennel_wake.spice | wake sequencer: hold timer run from the sink bias, hold and holdb for fennel_out's clamps, input shunt across inp and inn opened by a fade timer |
| fennel_drive | cells/fennel_drive.spice | top level, connects the six blocks |
| fennel_core | cells/fennel_core.spice | drawn assembly of one fennel_dda and one fennel_rf, for layout checks only |

## Ports

| Port | Direction | Level and load |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V |
| inp, inn | input | 1 V p-p differential, common mode 1.0 V, each through 1 kohm on the benches; shunted by about 100 ohm for about 3 us after pd falls |
| iout | output | electrode, returned through the load to vret |
| vret | input | electrode return voltage (0.95 V on the benches, the centre of the window shared by the 3.0 V corners), sensed by one gate of the servo only |
| iref | input | 10 uA sunk from a source referred to vdd |
| pd | input | power-down, active high, 3.3 V CMOS; asserted, both output devices are off and iout is high impedance |

## Results

The figures below come from one `make test` of this version, which runs `signoff run` on every configuration in signoff/, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V, -20 C, bcs passives) and ff_hot (3.0 V, 85 C, wcs passives). Mismatch runs use 30 fixed seeds at tt. The benches drive 1 mA p-p at 500 kHz with vret at 0.95 V. In the view column, "extracted core" means that fennel_dda and fennel_rf are simulated as extracted from their layout (capacitance only, with the kit's gate fringe kept, pre_layout=1) and fennel_bias, fennel_out, fennel_servo and fennel_wake from their schematics with junction areas and estimated wire loads. "extracted" means that the block is simulated from its layout alone. The model's figures come from the Verilog-A model, calibrated at each corner by the model bench from block runs on the extracted core in the same run.

Rows of the specification, from signoff/fennel_drive.toml:

| Row | Limit | tt | Worst (corner) | View | Status |
|---|---|---|---|---|---|
| Output current against Vin/Rf after wake-up, typical | within ±2% | -0.080% | -0.080% (tt) | extracted core | met |
| Output current against Vin/Rf after wake-up | within ±2% | -0.080% | -0.179% (ff_hot) | extracted core | met |
| Wake-up, pd falling to the current within 2% of its final value | at most 5 us | 3.27 us | 3.37 us (ss_hot) | extracted core | met |
| Gm against 1/Rf, 500 kHz, 1 mA p-p into 500 ohm | within ±1% | -0.080% | -0.176% (ff_hot) | extracted core | met |
| Output impedance at 500 kHz | at least 100 kohm | 409.3 kohm | 339.1 kohm (ff_hot) | extracted core | met |
| Output impedance at 500 kHz, stretch | at least 300 kohm | 409.3 kohm | 339.1 kohm (ff_hot) | extracted core | met (stretch) |
| THD, 1 mA p-p at 500 kHz into 500 ohm | at most -50 dBc | -63.8 dBc | -59.2 dBc (ss_hot) | extracted core | met |
| THD, stretch | at most -60 dBc | -63.8 dBc | -59.2 dBc (ss_hot) | extracted core | missed at ss_hot (stretch) |
| Phase margin, 100 to 500 ohm with 10 pF, zero input | at least 60 deg | 73.3 deg (100 ohm) | 70.4 deg (ff_cold, 100 ohm) | extracted core | met |
| Output DC current at zero input, 30 mismatch samples | within ±20 uA | -14.4 to 9.2 uA | -14.4 uA (sample 28) | extracted core | met |
| Quiescent supply current | at most 3 mA | 1.24 mA | 1.24 mA (tt only) | extracted core | met |
| Model Gm against the transistors, 500 kHz | within ±0.5% | -0.019% | -0.022% (ff_cold) | model against extracted core | met |

At zero input the gain margin of the current loop is 18.9 dB or more (ss_cold, 100 ohm), and the crossover lies between 32 and 50 MHz (loop bench, same run). With the output held at each peak of 1 mA p-p the gain margin is 8.7 dB or more (ss_cold, 100 ohm, positive peak), and the crossover lies between 24 and 83 MHz (loop_peak bench, same run).

Rows of the project's own, from the same run:

| Row | Limit | tt | Worst (corner) | View | Status |
|---|---|---|---|---|---|
| Output impedance at 500 kHz, held at the stretch limit | at least 300 kohm | 409.3 kohm | 339.1 kohm (ff_hot) | extracted core | met |
| Phase margin, 100 to 500 ohm with 10 pF, output held at each peak of 1 mA p-p | at least 60 deg | 71.4 deg (100 ohm) | 68.5 deg (ff_cold, 100 ohm) | extracted core | met |
| Largest excess of the current over the command during the wake, two wake phases | at most 2% | 1.03% | 1.24% (ff_cold) | extracted core | met |
| Model Zout at 500 kHz against the transistors, iout held at vret | within ±5% | +1.96% | +2.72% (ff_cold) | model against extracted core | met |
| Saturation margin of tails, sinks and MN at full drive | at least 50 mV | -55.5 mV | -183.0 mV (ss_hot) | extracted core | missed, pending |
| Largest excess of the current over the command, vret 0.5 to 2.0 V | at most +2% | +0.55% | +0.76% (ff_cold) | extracted core | met |
| Current back within 2% after the electrode reconnects | at most 5 us | 0.06 us | 0.13 us (ss_cold) | extracted core | met |
| V(iout) shift behind 1 uF and 100 kohm at full drive, +20 uA | at most 50 mV | 19.5 mV | 23.1 mV (ss_hot) | extracted core | met |
| V(iout) shift behind 1 uF and 100 kohm at full drive, -20 uA | at least -50 mV | -26.6 mV | -29.4 mV (ff_hot) | extracted core | met |
| The same, +20 uA, 30 mismatch samples | at most 50 mV | -0.5 to 40.8 mV | 40.8 mV (sample 24) | extracted core | met |
| The same, -20 uA, 30 mismatch samples | at least -50 mV | -43.6 to -7.2 mV | -43.6 mV (sample 28) | extracted core | met |
| Servo loop phase margin, five electrode cases | at least 45 deg | 76.3 deg | 71.3 deg (ff_cold) | extracted core | met |
| Servo DC transadmittance G0 at full drive | 0.5 to 1 mS | 0.86 mS | 0.76 to 0.96 mS | extracted core | met |
| Real part of the servo's transadmittance at 500 kHz | at most 0.2 uS | -0.20 uS | -0.25 to -0.14 uS | extracted core | met (negative) |
| Servo output noise at 500 kHz over the driver's own | at most 0.1 | 0.051 | 0.051 (ss_hot) | extracted core | met |
| Servo supply current | at most 50 uA | 16.9 uA | 17.5 uA (ff_cold) | extracted core | met |
| Servo injection with iout at vret + 1.2 V | at most -4 uA | -6.6 uA | -6.4 uA (ss_hot) | extracted core | met |
| Servo injection with iout at vret - 0.7 V | at least 4 uA | 6.6 uA | 6.4 uA (ff_hot) | extracted core | met |
| iout current 1 us after pd rises at full drive, pd rising as the input crosses zero | at most 1 uA | 4.1 nA | 5.8 nA (ff_hot) | extracted core | met |
| iout leakage in power-down, 0 V to vdd | at most 1 uA | 0.07 pA | 3.7 nA (ff_hot) | extracted core | met |
| iout impedance at 500 kHz in power-down | at least 100 kohm | 184.7 kohm | 178.3 kohm (ff_hot) | extracted core | met |

Rows on the drawn blocks alone, from signoff/core.toml and signoff/fennel_core.toml, where DRC and LVS also pass:

| Row | Limit | tt | Range over the corners | View | Status |
|---|---|---|---|---|---|
| DDA Gm1 into fennel_out's gates held still, 1 MHz | 0.20 to 0.30 mS | 0.241 mS | 0.216 (ss_hot) to 0.271 mS (ff_cold) | extracted | met |
| Drawn Rf against the kit's rppd of the schematic's size | within ±0.5% | 0.000% | 0.000% | extracted | met |
| Capacitance that the core puts on iout at 500 kHz | at most 0.1 pF | 74.9 fF | 77.1 fF (ff_cold) | extracted | met |

The model bench also prints the model's and the transistors' output impedance (same run):

| Figure | tt, model / transistors | Range of model against transistors over the corners |
|---|---|---|
| Gm at 500 kHz | 0.99998 / 1.00017 mS | -0.022% to -0.013% |
| Zout at 1 kHz, where the servo sets it | 2.995 / 2.990 kohm | +0.13% to +0.28% |
| Zout at 500 kHz | 414.8 / 406.8 kohm | -0.21% to +2.72% |

The model carries the capacitance of the output devices' gates, of out and of iout and the Zobel network on out, each fitted from a block run, and the lead zero of Cz with a double second pole, fitted to the loop gain at its crossover. The model's curves of Zout, Gm flatness and THD against amplitude at the five corners are in doc/records.rst (`make records`).

Every row that is missed or not built is listed, with its reason, in signoff/pending, which CI prints. The real part of the servo's transadmittance at 500 kHz is negative because the servo's sense mirror has a pole near 1 MHz, and its magnitude reaches 0.25 uS at ff_cold. The saturation-margin row is missed because MN runs in triode at the negative peak, where out is at 0.15 V at the 3.0 V corners, and the design notes record four attempts and why no practical MN holds it. The THD stretch is missed at ss_hot only, and the design notes record four attempts on it.

## Output range and recovery

The compliance bench drives 1 mA p-p into 500 ohm with vret stepped from 0 to 3.0 V, 50 mV apart from 0.5 to 2.0 V (same run). Over 0.5 to 2.0 V the current never exceeds the command by more than +0.76% (ff_cold). The window in which Gm stays within 1% of 1/Rf and THD at most -50 dBc is given below, each edge being the last level inside it.

| Corner | Window, Gm within 1% and THD at most -50 dBc | Centre | Gm within 1% alone |
|---|---|---|---|
| tt | 0.85 to 1.40 V | 1.125 V | 0.75 to 1.50 V |
| ss_cold | 0.85 to 1.00 V | 0.925 V | 0.80 to 1.10 V |
| ss_hot | 0.90 to 1.05 V | 0.975 V | 0.80 to 1.10 V |
| ff_cold | 0.75 to 1.75 V | 1.25 V | 0.70 to 1.85 V |
| ff_hot | 0.90 to 1.15 V | 1.025 V | 0.80 to 1.25 V |

The three 3.0 V corners share 0.90 to 1.00 V, and the benches' nominal vret of 0.95 V sits at its centre. Above the window the swing limit XMK clips the positive peak, so the current falls below the command, and below it MN clips the negative peak. From vret = 0 to 2.5 V the current's largest peak stays within +1.4% of the command at every corner. At 2.75 V it stays below the command except at ff_cold (+0.7%), and at 3.0 V it exceeds the command by 43.9% at ss_cold, so the electrode's DC level must stay at or below 2.5 V, beyond which the blocking capacitor blocks the DC.

Waking at full drive behind 1 uF charged so that iout starts at 0.3, 2.0, 2.2 or 2.5 V, the transistors bring the current back within 2% of the command in 3.9 to 7.0 ms at tt and 4.4 to 8.0 ms at ss_cold, and V(iout) within 50 mV of vret in 9.4 to 17.2 ms and 9.2 to 12.2 ms (`make recovery-transistors` on the version before the Zobel network, extracted core; it has not been run on this version). The ss_cold case from 2.5 V did not finish within the 90 minutes that the run then allowed, so it has no figure; each case takes about an hour of CPU time, and the limit is now 150 minutes. The calibrated model of this version gives 1.5 to 9.1 ms and 9.5 to 24.0 ms at the five corners (`make recovery`, doc/recovery.rst, model calibrated on the extracted core), within 1.6 ms of those transistor figures at tt and ss_cold. doc/recovery.rst compares the model with the transistor figures of the version before the lead capacitors Cz, because its script needs every transistor case. The crossings beyond the locked corners (`make crossings`, doc/crossings.rst) meet every row that gave a figure except the saturation margin, and the servo bench gives no figure at ss with bcs passives, where its operating point is not found, which signoff/pending lists.

## Drawn core

![fennel_core, with fennel_rf at the left edge of fennel_dda](doc/core.png)

doc/core.png is generated by layout/picture.py (make picture) from the GDS that layout/core.py draws.

fennel_dda and fennel_rf are drawn by layout/core.py in gdstk, from the kit's PCells, with every size read from cells/fennel_dda.spice and cells/fennel_rf.spice. The tails (ABCDDCBA in units of four fingers), the mirror (ABBA) and the folding sinks (two rows of four equal slots, AABB over BBAA) carry a dummy at each end. The input and sense pairs are split into halves of five fingers, each in its own n-well tied to its source, and placed ABCD and DCBA around the halves of the two degeneration resistors (XR1, XR2, XR2, XR1). The four halves of the lead capacitors (cap_cmim) lie in one row over the pairs' source tracks, XCZ1A, XCZ2A, XCZ2B and XCZ1B, so the pairs, both resistors and both capacitors share one centroid. Each bottom plate (Metal5) reaches its source track through a via stack in the plate's margin, and each top plate (TopMetal1) through a TopMetal1 strap, a TopVia1 and a Metal5 island beside the plate. Metal2 tracks between the rows carry the nets, and Metal3 lines on the right join the tracks of one net. Every port is labelled on its track. The tracks of out and iout run on to the left edge, and their ports are labelled there.

Magic extracts every finger as a device of its own. The DDA is simulated from that extraction with each device's fingers merged again by layout/fingers.py (make netlist), because ngspice finds the closed loop's operating point only by its transient fallback with 150 separate fingers, and because the merged devices keep the schematic's names, which the headroom bench probes.

signoff/core.toml holds DRC, LVS and extraction of both cells and one row on each block alone. The figures come from `signoff run signoff/core.toml` of this version, on the extracted cells, at the five corners.

| Row | Limit | Least | Greatest |
|---|---|---|---|
| DDA Gm1, input pair to the gp and gn current at 1 MHz, gates held still | 0.20 to 0.30 mS | 0.216 mS (ss_hot) | 0.271 mS (ff_cold) |
| Drawn Rf against the kit's rppd of the schematic's size | within ±0.5% | 0.000% | 0.000% |

The same script writes fennel_core, in which fennel_rf is placed against the DDA's left edge, mirrored so that its body faces the DDA. Each of Rf's heads carries a Metal2 pad on a row of two Via1 cuts in fennel_rf itself, because one cut is rated 0.4 mA (SG13G2 Process Specification, section Maximum Current Densities, at 105 C for 11 years) and the output current peaks at 0.5 mA. The iout track runs straight onto the pad of Rf's lower head, level with it, and out rises on Metal2 between the two blocks to the pad of the upper head, so the output current crosses no other via between the DDA's tracks and Rf. fennel_core is drawn for the layout checks only. signoff/core.toml and signoff/fennel_drive.toml still check and simulate fennel_dda and fennel_rf from their own GDS files, because a listed parent hides its children's layouts, so the benches of fennel_drive do not see the joining metal (under 1 fF on iout).

signoff/fennel_core.toml holds DRC and LVS of fennel_core against cells/fennel_core.spice, and one row. Its figure comes from `signoff run signoff/fennel_core.toml` of this version, on the extracted assembly, at the five corners.

| Row | Limit | Least | Greatest |
|---|---|---|---|
| Capacitance that the core puts on iout at 500 kHz | at most 0.1 pF | 70.8 fF (ss_cold) | 77.1 fF (ff_cold) |

The iout_cap bench biases the assembly with fennel_bias and fennel_out, so the loop sets the operating point at DC, and holds out, gp and gn still at 500 kHz. An AC source at vret drives iout, and the figure is the imaginary part of its admittance. It contains XS2's gate, most of which is bootstrapped by the degenerated source s4, Rf's own capacitance, and the wiring, with the coupling to out counted in full. Magic's extraction puts 29.7 fF of wiring on iout in fennel_core, of which 13.5 fF couples to s4 and 6.6 fF to out. fennel_core is simulated from build/netlist/fennel_core.spice, Magic's extraction with each device's fingers merged by layout/fingers.py, which keeps the kit's gate fringe and overlap (pre_layout=1). Magic's own netlist, which carries pre_layout=0, gave 47.6 fF at tt on the layout before the folded-cascode branch was raised (`signoff sim` of iout_cap on a scratch copy of signoff/fennel_core.toml without its netlist entry, not kept), against 78.2 fF with the fringe kept, and 74.9 fF with the fringe kept on this version. The schematic gives 60.6 fF at tt, and it holds no wiring.

fennel_dda covers 44,993 um² and fennel_core 47,009 um² (make test, the lvs figures). The pair channel starts below the lower of the tails and the mirror cascodes, whose 29 um fingers at 140 uA reach below the tails, so that the vdd n-well stays above it.

The centroids of the matched groups are read back from the GDS. Each placed unit carries a GDS property (attribute 1) that names its schematic device, and layout/centroids.py takes the area-weighted centroid of each device's gates over Activ, rppd body or MIM. tests/test_layout.py (make unit, which builds the layout first) holds the centroids of each group within 0.1 um. On the GDS of this version they coincide to within 1 nm in every group (`python3 layout/centroids.py build/gds/fennel_dda.gds`):

| Group | Members | Common centroid (um) |
|---|---|---|
| input pair, sense pair and both pairs | XI1, XI2, XS1, XS2 | (62.160, -108.750) |
| Rdeg | XR1, XR2 | (62.160, -111.778) |
| Cz | XCZ1A with XCZ1B, XCZ2A with XCZ2B | (62.160, -88.425) |
| tails | XT1 to XT4 | (73.785, -31.750) |
| folding sinks | XK1, XK2 | (67.078, -156.640) |
| mirror | XM1, XM2 | (172.445, -26.250) |

In the previous layout the sinks' centroids lay 3.10 um apart in x, and the pairs' centroid 0.83 um left of the resistors' (the same reading of that layout, with the properties added to a scratch copy of its script). An odd finger count cannot be split into mirrored units, so each sink row holds four equal slots, each with one unit centred in it: for the 23 fingers of each sink, XK1 at 5 and 6 fingers and XK2 at 5 and 6 in the upper row, and XK2 at 5 and 7 and XK1 at 7 and 5 in the lower. Each row holds as many fingers of XK1 as of XK2, and both devices have the same moment about the slots' centre. The right gap of the pair row is widened by twice the offset of each pair unit's gates from the centre of its box, which carries the well tap on the right.

To draw the core and its assembly, merge the extracted fingers and redraw the picture:

    make layout netlist picture

## Setting up

The project needs ngspice 45, OpenVAF (for the model), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, GNU make, and `signoff`, the sign-off tool that judges the design. signoff ends every run with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To run the main job, the drive bench at the typical corner, which prints its figures:

    make sim

To build the gm/ID tables, run the unit tests and run `signoff run` on every configuration in signoff/, then print the pending list:

    make test

`make test` also draws the core, merges its extracted fingers (`make layout netlist`) and compiles the model (`make model`) before the sign-off runs. `.ci/run` installs the Python packages and calls `make test`. The long records outside CI are `make recovery` (the model at the five corners against the transistors' figures, doc/recovery.rst, about 10 minutes), `make recovery-transistors` (tt and ss_cold, about an hour of CPU time a case), `make crossings`, `make records` (the model's curves, doc/records.rst) and `make unpowered` (power sequencing).

## Using the IP

The electrode must sit behind its series blocking capacitor, which is the system's DC safety element. The servo holds the electrode's DC at vret behind it: with 1 uF and a 100 kohm bleed, 20 uA of output DC error moves V(iout) by at most 29.4 mV at the corners and 43.6 mV over the 30 mismatch samples at tt (blocking bench, make test, extracted core). Tie vret to the electrode network's return voltage. The servo senses it with one gate only, so it carries no current.

Absolute Gm follows the spread of rppd, because Gm is 1/Rf. The benches compare Gm with an Rf taken from a second fennel_rf at the same corner.

Well below 10 kHz the servo, not the loop, sets the output impedance (2.99 kohm at 1 kHz at tt, model bench), so the driver is meant for signals well above the servo's pole near 400 Hz. doc/datasheet.rst is the user guide, with the main curves, power sequencing, noise and the model.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy, rebuilds with its build command and reruns against the row named, at every corner. The first lines of each patch say that it is a deliberate test bug.

| Fault | Slip | Caught by | Configuration |
|---|---|---|---|
| rdeg_mismatch | sense pair's degeneration resistor 5% longer than the input pair's | gm_error row | signoff/fennel_drive.toml |
| miller_cap_doubled | each Miller capacitor drawn for the whole Cm, so Cm doubles | zout_300k row (Zout at 500 kHz 193 to 266 kohm); the model's fitted Cm goes from 0.21 to 0.37 pF and its Zout at 500 kHz from 415 to 225 kohm at tt | signoff/fennel_drive.toml |
| rdeg_via_missing | the Via1 at the second half of the input pair's degeneration resistor left out of the layout, which opens it | LVS | signoff/core.toml |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, one per bench, and their shared fixture |
| design/ | gm/ID table generator, the sizing script and the configurations of the runs outside CI (crossings, recovery, unpowered) |
| fennel/ | measurement code used by the benches, the model's equations and calibration, the model bench and the gm/ID lookup |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| layout/ | layout script of the drawn core and its assembly, the finger merge, the centroid reader and the picture script |
| model/ | Verilog-A behavioural model |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, design notes, crossing, recovery and model records, and the plots |

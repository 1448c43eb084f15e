# fennel-drive

fennel-drive is a wideband current driver for one electrode of a wearable electrical impedance tomography chip, on IHP SG13G2 with its 3.3 V sg13_hv devices. It turns a differential input voltage into an electrode current of Vin/Rf, where Rf is an on-chip 1 kohm rppd resistor. A differential difference amplifier (DDA) compares the input with the voltage across Rf, and a Miller-compensated class-AB stage drives Rf and the electrode, so the transconductance is 1/Rf and the output impedance is Rf times the loop gain. At full drive it injects 1 mA p-p at 500 kHz into a 500 ohm electrode.

```
 inp ─┐
 inn ─┴─► input pair ──┐                   Miller Cm to out
                       ├─► folded cascode ─► gp, gn ─► class-AB ─► out ──Rf──┬──► iout
      ┌─► sense pair ──┘                                            │        │
      │                                                             │        │
      └─────────────── out and iout, the two ends of Rf ◄───────────┴────────┘
 iref, pd ─► fennel_bias ─► bias lines and power-down to every block
```

| Block | File | Contents |
|---|---|---|
| fennel_bias | cells/fennel_bias.spice | iref diode, bias mirrors and cascode biases, pd inverter, power-down switches |
| fennel_dda | cells/fennel_dda.spice | degenerated PMOS input and sense pairs with split tails, folded cascode, cascoded mirror |
| fennel_out | cells/fennel_out.spice | output devices, floating class-AB control with translinear references, Miller capacitors, power-down clamps |
| fennel_rf | cells/fennel_rf.spice | Rf, one rppd resistor between out and iout |
| fennel_drive | cells/fennel_drive.spice | top level, connects the four blocks (ports vdd vss inp inn iout iref pd) |
| fennel_core | cells/fennel_core.spice | drawn assembly of one fennel_dda and one fennel_rf, for layout checks only |

## Results

Every figure below comes from one `signoff run signoff/fennel_drive.toml` of this version, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V, -20 C, bcs passives) and ff_hot (3.0 V, 85 C, wcs passives). fennel_dda and fennel_rf are simulated as extracted from their layout (capacitance only), fennel_bias and fennel_out from their schematics with junction areas and estimated wire loads.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output current against Vin/Rf after wake-up, typical | within ±2% | -0.030% | tt | met |
| Output current against Vin/Rf after wake-up | within ±2% | -0.163% | ff_hot | met |
| Wake-up from pd falling | at most 5 us | 2.85 us | all | met |
| Gm against 1/Rf, 500 kHz, 1 mA p-p into 500 ohm | within ±1% | -0.142% | ff_hot | met |
| Output impedance at 500 kHz | at least 100 kohm | 115.3 kohm | ff_hot | met |
| Output impedance at 500 kHz, stretch | at least 300 kohm | 115.3 kohm | ff_hot | missed (stretch) |
| THD, 1 mA p-p at 500 kHz into 500 ohm | at most -50 dBc | -55.4 dBc | ff_hot | met |
| THD, stretch | at most -60 dBc | -55.4 dBc | ff_hot | missed (stretch) |
| Phase margin, 100 to 500 ohm with 10 pF | at least 60 deg | 67.6 deg | ff_cold, 100 ohm | met |
| Output DC current, 30 mismatch samples | within ±20 uA | 10.6 uA | tt | met |
| Quiescent supply current | at most 3 mA | 1.26 mA | tt | met |
| Model Gm against transistors | within ±0.5% | | | not built |
| Saturation margin of tails, sinks and MN | at least 50 mV | 90.5 mV | ff_cold | met |
| iout current 1 us after pd rises at full drive | at most 1 uA | 5.6 nA | ff_hot | met |
| iout leakage in power-down, 0 V to vdd | at most 1 uA | 3.7 nA | ff_hot | met |
| iout impedance at 500 kHz in power-down | at least 100 kohm | 166 kohm | ff_hot | met |
| V(iout) shift behind 1 uF and 100 kohm, +20 uA | at most 50 mV | +1.98 V | ss_cold | missed, open |
| V(iout) shift behind 1 uF and 100 kohm, -20 uA | at least -50 mV | -1.01 V | ss_hot | missed, open |

The last four rows are the project's own, and the others are the specification's. Every row that is missed or not built is listed, with its reason, in signoff/pending, which CI prints.

## Drawn core

![fennel_core, with fennel_rf at the left edge of fennel_dda](doc/core.png)

fennel_dda and fennel_rf are drawn by layout/core.py in gdstk, from the kit's PCells, with every size read from cells/fennel_dda.spice and cells/fennel_rf.spice. The tails (ABCDDCBA in units of four fingers), the mirror (ABBA) and the folding sinks (two rows of five-finger units) carry a dummy at each end. The input and sense pairs are split into halves of five fingers, each in its own n-well tied to its source, and placed ABCD and DCBA around the halves of the two degeneration resistors (XR1, XR2, XR2, XR1), so both pairs and both resistors share one centroid. Metal2 tracks between the rows carry the nets, and Metal3 lines on the right join the tracks of one net. Every port is labelled on its track. The tracks of out and iout run on to the left edge, and their ports are labelled there.

Magic extracts every finger as a device of its own. The DDA is simulated from that extraction with each device's fingers merged again by layout/fingers.py (make netlist), because ngspice finds the closed loop's operating point only by its transient fallback with 150 separate fingers, and because the merged devices keep the schematic's names, which the headroom bench probes.

signoff/core.toml holds DRC, LVS and extraction of both cells and one row on each block alone. The figures come from `signoff run signoff/core.toml` of this version, on the extracted cells, at the five corners.

| Row | Limit | Least | Greatest |
|---|---|---|---|
| DDA Gm1, input pair to the gp and gn current into fennel_out's gates at 1 MHz | 0.20 to 0.30 mS | 0.215 mS (ff_hot) | 0.271 mS (ff_cold) |
| Drawn Rf against the kit's rppd of the schematic's size | within ±0.5% | 0.000% | 0.000% |

The same script writes fennel_core, in which fennel_rf is placed against the DDA's left edge, mirrored so that its body faces the DDA. The iout track runs straight onto Rf's lower head, level with it, and out rises on Metal2 between the two blocks to the upper head. fennel_core is drawn for the layout checks only. signoff/core.toml and signoff/fennel_drive.toml still check and simulate fennel_dda and fennel_rf from their own GDS files, because a listed parent hides its children's layouts, so the benches of fennel_drive do not see the joining metal (under 1 fF on iout).

signoff/fennel_core.toml holds DRC and LVS of fennel_core against cells/fennel_core.spice, and one row. Its figure comes from `signoff run signoff/fennel_core.toml` of this version, on the extracted assembly, at the five corners.

| Row | Limit | Least | Greatest |
|---|---|---|---|
| Capacitance that the core puts on iout at 500 kHz | at most 0.3 pF | 44.7 fF (ss_cold) | 48.4 fF (ff_cold) |

The iout_cap bench biases the assembly with fennel_bias and fennel_out, so the loop sets the operating point at DC, and holds out, gp and gn still at 500 kHz. An AC source at vret drives iout, and the figure is the imaginary part of its admittance. It contains XS2's gate, most of which is bootstrapped by the degenerated source s4, Rf's own capacitance, and the wiring, with the coupling to out counted in full. Magic's extraction puts 29.4 fF of wiring on iout in fennel_core (28.2 fF in fennel_dda, of which 13.5 fF couples to s4 and 6.4 fF to out, and 0.7 fF in fennel_rf). The schematic gives 60.6 fF at tt against 47.3 fF extracted, because the extracted transistors carry pre_layout=0, which drops the model's gate fringe and part of its overlap capacitance (XS2's share falls from 57 to 27 fF).

To draw the core and its assembly, merge the DDA's extracted fingers and redraw the picture:

    make layout netlist picture

## Setting up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, GNU make, and `signoff`, the sign-off tool that judges the design. signoff ends every run with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To run the main job, the drive bench at the typical corner, which prints its figures:

    make sim

To build the gm/ID tables, run the unit tests and run `signoff run` on every configuration in signoff/, then print the pending list:

    make test

`.ci/run` installs the Python packages and calls `make test`.

## Using the IP

The loop holds only the AC current. At DC the voltage across Rf equals the DDA's offset, so the electrode needs a DC path to its return voltage. A series blocking capacitor alone leaves the output DC undefined, and the offset current then drives iout to a rail, where the loop can latch. The blocking bench shows this, and its rows stay open until an electrode DC servo is added.

Absolute Gm follows the spread of rppd, because Gm is 1/Rf. The benches compare Gm with an Rf taken from a second fennel_rf at the same corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, one per bench, and their shared fixture |
| design/ | gm/ID table generator and the sizing script |
| fennel/ | measurement code used by the benches, and the gm/ID lookup |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| layout/ | layout script of the drawn core and its assembly, the finger merge and the picture script |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, design notes and the picture of the drawn core |

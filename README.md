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
| fennel_drive | cells/fennel_drive.spice | top level, connects the four blocks (ports vdd vss inp inn iout vret iref pd) |

## Results

Every figure below comes from the schematic (transistors in ngspice, junction areas from the kit's models and estimated wire loads), from one `signoff run signoff/fennel_drive.toml` of this version, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V, -20 C, bcs passives) and ff_hot (3.0 V, 85 C, wcs passives). Nothing is drawn or extracted yet.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output current against Vin/Rf after wake-up, typical | within ±2% | -0.030% | tt | met |
| Output current against Vin/Rf after wake-up | within ±2% | -0.159% | ff_hot | met |
| Wake-up from pd falling | at most 5 us | 1.04 us | ss_hot | met |
| Gm against 1/Rf, 500 kHz, 1 mA p-p into 500 ohm | within ±1% | -0.137% | ff_hot | met |
| Output impedance at 500 kHz | at least 100 kohm | 113.2 kohm | ff_hot | met |
| Output impedance at 500 kHz, stretch | at least 300 kohm | 113.2 kohm | ff_hot | missed (stretch) |
| THD, 1 mA p-p at 500 kHz into 500 ohm | at most -50 dBc | -55.6 dBc | ff_hot | met |
| THD, stretch | at most -60 dBc | -55.6 dBc | ff_hot | missed (stretch) |
| Phase margin, 100 to 500 ohm with 10 pF | at least 60 deg | 68.5 deg | ff_cold, 100 ohm | met |
| Output DC current, 30 mismatch samples | within ±20 uA | 12.2 uA | tt | met |
| Quiescent supply current | at most 3 mA | 1.26 mA | tt | met |
| Model Gm against transistors | within ±0.5% | | | not built |
| Saturation margin of tails, sinks and MN | at least 50 mV | 89.9 mV | ff_cold | met |
| iout current 1 us after pd rises at full drive | at most 1 uA | 1.9 nA | ff_hot | met |
| iout leakage in power-down, 0 V to vdd | at most 1 uA | 3.7 nA | ff_hot | met |
| iout impedance at 500 kHz in power-down | at least 100 kohm | 218.9 kohm | ff_hot | met |
| V(iout) shift behind 1 uF and 100 kohm, +20 uA | at most 50 mV | +2.29 V | tt | missed, open |
| V(iout) shift behind 1 uF and 100 kohm, -20 uA | at least -50 mV | -1.01 V | ss_hot | missed, open |
| Current above Vin/Rf, peaks or fundamental, vret 0.5 to 2.0 V | at most +2% | +24.4% | ss_cold, vret 2.0 V | missed, open |
| Return within 2% of Vin/Rf after the electrode is reconnected | at most 5 us | 0.050 us | ff_cold | met |

The last six rows are the project's own, and the others are the specification's. Every row that is missed or not built is listed, with its reason, in signoff/pending, which CI prints.

The compliance bench also prints the span of vret over which Gm stays within 1% of 1/Rf, at 1 mA p-p into 500 ohm and in steps of 0.25 V. It is 0.75 to 1.25 V at ss_cold, ss_hot and ff_hot, 0.75 to 1.5 V at tt and 0.75 to 2.0 V at ff_cold.

Runs outside CI are recorded in doc/crossings.rst (`make crossings`) and doc/recovery.rst (`make recovery`).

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
| design/ | gm/ID table generator, sizing script, and the configurations run outside CI (crossings, recovery) |
| fennel/ | measurement code used by the benches, and the gm/ID lookup |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review and design notes |

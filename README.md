# fennel-drive

fennel-drive is a wideband current driver for one electrode of a wearable electrical impedance tomography chip, on IHP SG13G2 with its 3.3 V sg13_hv devices. It turns a differential input voltage into an electrode current of Vin/Rf, where Rf is an on-chip 1 kohm rppd resistor. A differential difference amplifier (DDA) compares the input with the voltage across Rf, and a Miller-compensated class-AB stage drives Rf and the electrode, so the transconductance is 1/Rf and the output impedance is Rf times the loop gain. At full drive it injects 1 mA p-p at 500 kHz into a 500 ohm electrode.

```
 inp ─┐
 inn ─┴─► input pair ──┐                   Miller Cm to out
                       ├─► folded cascode ─► gp, gn ─► class-AB ─► out ──Rf──┬──► iout
      ┌─► sense pair ──┘                                            │        │
      │                                                             │        │
      └─────────────── out and iout, the two ends of Rf ◄───────────┴────────┘
 fennel_servo: V(iout) - vret, low-pass near 400 Hz ─► current into the folding nodes fa, fb
 iref, pd ─► fennel_bias ─► bias lines and power-down to every block
```

| Block | File | Contents |
|---|---|---|
| fennel_bias | cells/fennel_bias.spice | iref diode, bias mirrors and cascode biases, pd inverter, power-down switches |
| fennel_dda | cells/fennel_dda.spice | degenerated PMOS input and sense pairs with split tails, folded cascode, cascoded mirror |
| fennel_out | cells/fennel_out.spice | output devices, floating class-AB control with translinear references, Miller capacitors, power-down clamps |
| fennel_rf | cells/fennel_rf.spice | Rf, one rppd resistor between out and iout |
| fennel_servo | cells/fennel_servo.spice | electrode DC servo: degenerated sense pair on iout and vret, first-order low-pass on a 30 pF cap_cmim, degenerated injection pair into the folding nodes |
| fennel_drive | cells/fennel_drive.spice | top level, connects the five blocks (ports vdd vss inp inn iout vret iref pd) |

## Results

Every figure below comes from the schematic (transistors in ngspice, junction areas from the kit's models and estimated wire loads), from one `signoff run signoff/fennel_drive.toml` of this version, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V, -20 C, bcs passives) and ff_hot (3.0 V, 85 C, wcs passives). Nothing is drawn or extracted yet.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output current against Vin/Rf after wake-up, typical | within ±2% | -0.011% | tt | met |
| Output current against Vin/Rf after wake-up | within ±2% | -0.103% | ff_hot | met |
| Wake-up from pd falling | at most 5 us | 2.85 us | tt | met |
| Gm against 1/Rf, 500 kHz, 1 mA p-p into 500 ohm | within ±1% | -0.082% | ff_hot | met |
| Output impedance at 500 kHz | at least 100 kohm | 119.7 kohm | ff_hot | met |
| Output impedance at 500 kHz, stretch | at least 300 kohm | 119.7 kohm | ff_hot | missed (stretch) |
| THD, 1 mA p-p at 500 kHz into 500 ohm | at most -50 dBc | -55.9 dBc | ff_hot | met |
| THD, stretch | at most -60 dBc | -55.9 dBc | ff_hot | missed (stretch) |
| Phase margin, 100 to 500 ohm with 10 pF | at least 60 deg | 67.4 deg | ff_cold, 100 ohm | met |
| Output DC current, 30 mismatch samples | within ±20 uA | -9.2 uA | tt | met |
| Quiescent supply current | at most 3 mA | 1.30 mA | tt | met |
| Model Gm against transistors | within ±0.5% | | | not built |
| Saturation margin of tails, sinks and MN | at least 50 mV | 97 mV | ff_cold | met |
| iout current 1 us after pd rises at full drive | at most 1 uA | 4.9 nA | ss_hot | met |
| iout leakage in power-down, 0 V to vdd | at most 1 uA | 3.7 nA | ff_hot | met |
| iout impedance at 500 kHz in power-down | at least 100 kohm | 209 kohm | ff_hot | met |
| V(iout) shift behind 1 uF and 100 kohm at full drive, +20 uA | at most 50 mV | +25.3 mV | ss_hot | met |
| V(iout) shift behind 1 uF and 100 kohm at full drive, -20 uA | at least -50 mV | -27.3 mV | ff_hot | met |
| The same, +20 uA, 30 mismatch samples | at most 50 mV | +38.7 mV | tt | met |
| The same, -20 uA, 30 mismatch samples | at least -50 mV | -37.6 mV | tt | met |
| Servo loop phase margin, 1 uF with 100 or 500 ohm, with and without 100 kohm bleed, and the bleed alone | at least 45 deg | 69.2 deg | ff_cold, bleed alone | met |
| Servo transadmittance G0 at full drive | 0.5 to 1 mS | 0.955 mS | ff_cold | met |
| Real part of the servo transadmittance at 500 kHz | at most 0.2 uS | -0.138 uS | ss_cold | met |
| Servo output noise at 500 kHz over the driver's own | at most 0.1 | 0.063 | ss_hot | met |
| Servo supply current | at most 50 uA | 17.5 uA | ff_cold | met |
| Servo injection with iout at vret + 1.2 V | at most -4 uA | -6.44 uA | ss_hot | met |
| Servo injection with iout at vret - 0.7 V | at least 4 uA | 6.41 uA | ff_hot | met |

The rows from the saturation margin down are the project's own, and the others are the specification's. Every row that is missed or not built is listed, with its reason, in signoff/pending, which CI prints.

## Setting up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, GNU make, and `signoff`, the sign-off tool that judges the design. signoff ends every run with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To run the main job, the drive bench at the typical corner, which prints its figures:

    make sim

To build the gm/ID tables, run the unit tests and run `signoff run` on every configuration in signoff/, then print the pending list:

    make test

`.ci/run` installs the Python packages and calls `make test`.

## Using the IP

The main loop holds only the AC current. The electrode DC servo (fennel_servo) compares V(iout) with vret and, below a few hundred hertz, steers the output current through the folding nodes, so an electrode behind a series blocking capacitor settles within a few tens of millivolts of vret. It acts as a transadmittance G0/(1 + jf/fp) from V(iout) - V(vret) to the output current, with G0 of 0.76 to 0.96 mS and fp of 340 to 540 Hz over the corners. It injects at least ±6.4 uA at the folding nodes, about ±50 uA at iout at tt. With a load returned straight to vret, the servo lowers the DC transconductance by 1/(1 + G0 Rload), and below about 10 kHz it sets the output impedance. At 500 kHz its admittance is at most about 1 uS and mostly imaginary.

Connect vret to the electrode's return. Only the servo's sense gate loads it.

Absolute Gm follows the spread of rppd, because Gm is 1/Rf. The benches compare Gm with an Rf taken from a second fennel_rf at the same corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, one per bench, and their shared fixture |
| design/ | gm/ID table generator and the sizing script |
| fennel/ | measurement code used by the benches, and the gm/ID lookup |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review and design notes |

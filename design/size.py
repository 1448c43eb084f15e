#!/usr/bin/env python3
"""Device sizes of fennel-drive from the gm/ID tables."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fennel import gmid  # noqa: E402

# Branch currents
IREF = 10e-6
UNIT = 20e-6              # one tail finger, one sink finger, one bias branch
TAIL = 8 * UNIT           # It, split tail of each pair device
SINK = 23 * UNIT          # 2 It + Ib
BRANCH = SINK - 2 * TAIL  # Ib, folded-cascode branch
QUIESCENT = 16 * UNIT     # MP and MN at zero output
PEAK_SINK = 0.6e-3        # MN at the negative peak
PEAK_SOURCE = 0.5e-3      # MP and the swing limit at the positive peak

# Passives
RSH_RPPD = 260.0          # ohm per square, typical
RPPD_CONTACT = 35e-6      # ohm m, each end, divided by width
CMIM_AREA = 1.5e-15       # F per um2
RDEG = 6.8e3
RF = 1.0e3
CM_EACH = 0.0735e-12      # each Miller capacitor, with the lead zero in Gm1
CZ = 0.23e-12             # lead capacitor across each Rdeg, drawn in two halves
RZOBEL = 0.6e3            # Zobel resistor, its switch adding 55 to 95 ohm
RZOBEL_SWITCH = 70.0      # the switch at tt
CZOBEL = 10e-12

# Electrode DC servo
SENSE = 0.4e-6            # each sense pair device, one tail split by two resistors
INJECT = 6e-6             # each injection pair device
REPLICA = 8               # leak pair is this fraction of the injection pair
DIVIDE = 32               # leak output mirror ratio
LEAK = INJECT / REPLICA   # each leak pair device
NULL = 1e-6               # null reference branch
R_SENSE = 2.0e6           # It R = 0.8 V, It being SENSE
R_INJECT = 80e3
R_REF = 120e3             # lifts the null above the sense diode
C_SLOW = 30e-12

@dataclass
class Device:
    name: str
    kind: str
    gm_id: float
    l_um: float
    current: float
    fingers: int
    vds: float
    reason: str
    instances: tuple
    stack: int = 1


DEVICES = [
    # fennel_dda
    Device("dda.XT", "pmos", 7.0, 2.5, TAIL, 8, 0.3, "tail, saturates below 0.25 V, long and large for 0.15% matching",
           ("fennel_dda:XT1", "fennel_dda:XT2", "fennel_dda:XT3", "fennel_dda:XT4")),
    Device("dda.XI", "pmos", 10.3, 0.5, TAIL, 10, 1.2, "pair device, gm/ID above 10 keeps Vsg low for tail headroom",
           ("fennel_dda:XI1", "fennel_dda:XI2", "fennel_dda:XS1", "fennel_dda:XS2")),
    Device("dda.XK", "nmos", 7.0, 3.0, SINK, 23, 0.4, "folding sink, Vdsat 0.24 V leaves fb room above it and below gn",
           ("fennel_dda:XK1", "fennel_dda:XK2")),
    Device("dda.XC", "nmos", 14.0, 1.0, BRANCH, 8, 0.3, "folded cascode, long for equal drain conductance, gm/ID 14 for the folding pole",
           ("fennel_dda:XC1", "fennel_dda:XC2")),
    Device("dda.XM", "pmos", 7.5, 1.0, BRANCH, 4, 0.3, "mirror, L of 1 um for matching, its doublet trims the gain above crossover",
           ("fennel_dda:XM1", "fennel_dda:XM2")),
    Device("dda.XP", "pmos", 9.0, 0.5, BRANCH, 4, 0.5, "mirror cascode",
           ("fennel_dda:XP1", "fennel_dda:XP2")),
    # fennel_out
    Device("out.XMP", "pmos", 9.5, 0.5, QUIESCENT, 16, 1.2, "output source device",
           ("fennel_out:XMP",)),
    Device("out.XMN", "nmos", 5.6, 0.5, PEAK_SINK, 16, 0.3, "output sink, small so gn sits high enough for XC2",
           ("fennel_out:XMN",)),
    Device("out.XMK", "nmos", 12.0, 0.5, PEAK_SOURCE, 8, 0.3, "swing limit in MP's drain, gate on vdd",
           ("fennel_out:XMK",)),
    Device("out.XAP", "pmos", 9.5, 0.5, UNIT, 1, 1.2, "floating class-AB device, replica of XRP2",
           ("fennel_out:XAP", "fennel_out:XRP2")),
    Device("out.XAN", "nmos", 10.0, 0.5, UNIT, 1, 1.2, "floating class-AB device, replica of XRN2",
           ("fennel_out:XAN", "fennel_out:XRN2")),
    # fennel_bias
    Device("bias.XR0", "nmos", 10.0, 2.0, IREF, 2, 0.7, "reference diode for iref",
           ("fennel_bias:XR0",)),
    Device("bias.XD3", "nmos", 4.4, 4.0, UNIT, 1, 1.3, "NMOS cascode bias, Vgs of a cascode plus 0.3 V",
           ("fennel_bias:XD3",)),
    Device("bias.XD4", "pmos", 4.0, 2.0, UNIT, 1, 1.1, "PMOS cascode bias, Vsg of a cascode plus 0.3 V",
           ("fennel_bias:XD4",)),
    # fennel_servo
    Device("servo.XS", "pmos", 17.0, 2.0, SENSE, 1, 0.6, "sense pair, degeneration dominant, gate bootstrapped",
           ("fennel_servo:XS1", "fennel_servo:XS2")),
    Device("servo.XM", "nmos", 7.0, 5.0, SENSE, 1, 0.3, "sense mirror, six in series for matching",
           tuple(f"fennel_servo:XM{side}{k}" for side in "DO" for k in range(1, 7)), stack=6),
    Device("servo.XRD", "nmos", 7.0, 5.0, NULL, 1, 0.3, "null reference, the sense diode at the null current",
           tuple(f"fennel_servo:XRD{k}" for k in range(1, 7)), stack=6),
    Device("servo.XJ", "pmos", 13.0, 1.0, INJECT, 2, 1.2, "injection pair, short for little drain capacitance on fa, fb",
           ("fennel_servo:XJ1", "fennel_servo:XJ2")),
    Device("servo.XLA", "nmos", 18.0, 5.0, LEAK, DIVIDE, 0.6, "leak divider diode, DIVIDE units of XLC",
           ("fennel_servo:XLA", "fennel_servo:XLB")),
    Device("servo.XLC", "nmos", 18.0, 5.0, LEAK / DIVIDE, 1, 0.6, "leak divider output unit",
           ("fennel_servo:XLC", "fennel_servo:XLD")),
]

# Devices that copy a fraction of a sized one at the same L
RATIOS = [
    ("out.XMN", 16, "translinear reference of MN", ("fennel_out:XRN1",)),
    ("out.XMP", 16, "translinear reference of MP", ("fennel_out:XRP1",)),
    ("dda.XT", 8, "one tail finger", ("fennel_bias:XD1", "fennel_bias:XP2", "fennel_bias:XP3", "fennel_out:XIN")),
    ("dda.XK", 23, "one sink finger", ("fennel_bias:XD2", "fennel_bias:XN4", "fennel_out:XIP")),
    ("servo.XJ", REPLICA, "servo leak pair", ("fennel_servo:XL1", "fennel_servo:XL2")),
]

# Servo tails, copies of one tail finger of UNIT at the tail's length, scaled to their current
TAILS = [
    (2 * SENSE, "servo sense tail", ("fennel_servo:XTS",)),
    (NULL, "servo null reference", ("fennel_servo:XTR",)),
    (2 * INJECT, "servo injection tail", ("fennel_servo:XTJ",)),
    (2 * LEAK, "servo leak tail", ("fennel_servo:XTL",)),
]


def finger_width(w_um, fingers):
    """Round W up to a whole 0.5 um per finger."""
    return fingers * math.ceil(w_um / fingers / 0.5 - 1e-9) * 0.5


def rppd_length(ohms, w_um):
    """Drawn length of an rppd resistor, contact resistance taken off."""
    w = w_um * 1e-6
    return (ohms - 2 * RPPD_CONTACT / w) * (w + 6e-9) / RSH_RPPD * 1e6


def sized(device):
    """The table's operating point of a device and its drawn width.

    A stack of k devices in series is taken as one device k times as long, so each is k times
    as wide as a single one of its length would be.
    """
    point = gmid.size(device.kind, device.gm_id, device.l_um, device.current, vds=device.vds)
    return point, finger_width(point.w_um * device.stack, device.fingers)


def sizes():
    """Width and length of every listed instance, as (w_um, l_um)."""
    table = {}
    widths = {}
    for device in DEVICES:
        widths[device.name] = sized(device)[1]
        for instance in device.instances:
            table[instance] = (widths[device.name], device.l_um)
    lengths = {device.name: device.l_um for device in DEVICES}
    for parent, ratio, _, instances in RATIOS:
        for instance in instances:
            table[instance] = (widths[parent] / ratio, lengths[parent])
    for current, _, instances in TAILS:
        for instance in instances:
            table[instance] = (tail_width(widths, current), lengths["dda.XT"])
    return table


def tail_width(widths, current):
    """Width of a tail copy carrying current, from one of the 8 tail fingers of UNIT."""
    return widths["dda.XT"] / 8 * current / UNIT


def main():
    print("sizing fennel-drive at tt from design/tables")
    print(f"currents: tail {TAIL*1e6:.0f} uA, sink {SINK*1e6:.0f} uA, branch {BRANCH*1e6:.0f} uA, "
          f"quiescent {QUIESCENT*1e6:.0f} uA")
    print(f"{'device':10} {'kind':5} {'gm/ID':>6} {'L um':>5} {'I uA':>7} {'W um':>7} {'ng':>3} "
          f"{'Vgs':>6} {'Vdsat':>6} {'fT GHz':>7}  reason")
    widths = {}
    for device in DEVICES:
        point, width = sized(device)
        widths[device.name] = width
        print(f"{device.name:10} {device.kind:5} {device.gm_id:6.1f} {device.l_um:5.2f} {device.current*1e6:7.1f} "
              f"{width:7.1f} {device.fingers:3d} {point.vgs:6.3f} {point.vdsat:6.3f} {point.ft_hz/1e9:7.2f}  {device.reason}")
    for parent, ratio, reason, instances in RATIOS:
        print(f"{' '.join(instances)}: {widths[parent] / ratio:.2f} um wide, 1/{ratio} of {parent}, {reason}")
    for current, reason, instances in TAILS:
        print(f"{' '.join(instances)}: {tail_width(widths, current):.4g} um wide, {current*1e6:.3g} uA, {reason}")

    # Loop budget from the drawn Cm alone, which the output devices' gate-drain and gate-node
    # capacitance add to, so the gain at 500 kHz reads about twice what the loop bench finds
    pair = gmid.lookup("pmos", 10.3, 0.5, 1.2)
    gm_pair = pair.gm_id * TAIL
    gm1 = 2 / (RDEG + 2 / gm_pair)
    cm = 2 * CM_EACH
    print(f"Gm1 = 2/(Rdeg + 2/gm) = {gm1*1e3:.3f} mS, Cm = {cm*1e12:.2f} pF, "
          f"GBW = {gm1/(2*math.pi*cm)/1e6:.0f} MHz, |A(500 kHz)| = {gm1/(2*math.pi*500e3*cm):.0f}")
    print(f"It*Rdeg = {TAIL*RDEG:.2f} V")

    # Passives
    print(f"Rdeg {RDEG/1e3:.1f} kohm: w 2 um, l {rppd_length(RDEG, 2.0):.2f} um")
    print(f"Rf {RF/1e3:.1f} kohm: w 4 um, l {rppd_length(RF, 4.0):.2f} um")
    side = math.sqrt(CM_EACH / CMIM_AREA)
    print(f"Cm each {CM_EACH*1e12:.2f} pF: cap_cmim {side:.1f} um square")
    half = math.sqrt(CZ / 2 / CMIM_AREA)
    print(f"Cz {CZ*1e12:.2f} pF in two halves: cap_cmim {half:.2f} um square each, "
          f"zero at {1 / (2 * math.pi * RDEG * CZ) / 1e6:.0f} MHz")

    zobel = RZOBEL + RZOBEL_SWITCH
    print(f"Zobel {RZOBEL/1e3:.1f} kohm: w 2 um, l {rppd_length(RZOBEL, 2.0):.2f} um; "
          f"{CZOBEL*1e12:.0f} pF: cap_cmim {math.sqrt(CZOBEL / CMIM_AREA):.2f} um square; "
          f"corner {1 / (2 * math.pi * zobel * CZOBEL) / 1e6:.0f} MHz with the switch")

    # Servo budget, G0 = 8 DIVIDE REPLICA g_sense and fp = g_inject / (pi REPLICA DIVIDE C)
    sense = gmid.lookup("pmos", 17.0, 2.0, 0.6)
    inject = gmid.lookup("pmos", 13.0, 1.0, 1.2)
    g_sense = 1 / (R_SENSE + 2 / (sense.gm_id * SENSE))
    g_inject = 1 / (R_INJECT + 2 / (inject.gm_id * INJECT))
    folding_gain = (RDEG + 2 / gm_pair) / RF
    g0 = folding_gain * DIVIDE * REPLICA * g_sense
    pole = g_inject / (math.pi * REPLICA * DIVIDE * C_SLOW)
    print(f"servo: It R = {SENSE * R_SENSE:.2f} V, folding gain {folding_gain:.2f}, G0 = {g0*1e3:.3f} mS, "
          f"fp = {pole:.0f} Hz, injection range +-{INJECT*1e6:.1f} uA")
    for name, ohms in (("sense half", R_SENSE / 2), ("injection half", R_INJECT / 2),
                       ("leak half", REPLICA * R_INJECT / 2), ("null lift", R_REF)):
        print(f"servo {name} {ohms/1e3:.0f} kohm: w 0.5 um, l {rppd_length(ohms, 0.5):.2f} um")
    print(f"servo slow capacitor {C_SLOW*1e12:.0f} pF: cap_cmim {math.sqrt(C_SLOW / CMIM_AREA):.1f} um square")

if __name__ == "__main__":
    main()

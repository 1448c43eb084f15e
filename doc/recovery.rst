Recovery from a charged blocking capacitor
==========================================

An electrode behind a series blocking capacitor keeps whatever charge the capacitor holds when the driver wakes. The driver must then bring V(iout) back to vret while it drives, and it can only do so if its rectified error points toward vret. These runs check that at full drive. They take milliseconds of simulated time, so they are a make target outside CI.

The testbench (benches/recovery.sp) wakes the driver at 1 mA p-p and 500 kHz, with the input amplitude set from the Rf of the corner. iout drives 1 uF in series with 500 ohm and 10 pF to vret (1.0 V), with a 100 kohm bleed from iout to vret. The capacitor starts charged so that iout sits at 0.3, 2.0, 2.2 or 2.5 V, and pd falls at 2 us.

Every whole period after pd falls is judged by two bands:

* the fundamental of the output current within 2% of Vin/Rf,
* the mean of V(iout) - vret within 50 mV.

The recovery time runs from pd falling to the end of the last period outside either band. Each case is bounded at 30 ms of simulated time (the testbench's ``stop`` parameter). A case that is still outside a band at the end of the record is recorded as not recovered, together with its state in the last period.

To run the cases, use::

    make recovery

This calls ``signoff sim design/recovery.toml recovery --corner tt,ss_cold --at vstart=0.3,2.0,2.2,2.5``. design/recovery.toml includes the sign-off configuration and adds the recovery testbench, and it is kept outside signoff/ because CI runs every configuration there. To lengthen the bound, add ``--at stop=60e-3`` to the command.

Results
-------

The figures below come from the two runs listed under Runs, on the schematic (transistors in ngspice, junction areas from the kit's models and estimated wire loads) of the version that added this page. This version has neither the electrode DC servo nor an output clamp. Times are counted from pd falling. The error is that of the current's fundamental against Vin/Rf, and it and V(iout) - vret are taken over the last period before 30 ms.

=======  ================  =================  ====================  ==============  =======================  =============
Corner   V(iout) at start  Current within 2%  V(iout) within 50 mV  Error at 30 ms  V(iout) - vret at 30 ms  Result
=======  ================  =================  ====================  ==============  =======================  =============
tt       0.3 V             15.4 ms            not reached           -0.37%          -304 mV                  not recovered
tt       2.0 V             10.9 ms            not reached           -0.28%          +550 mV                  not recovered
tt       2.2 V             14.2 ms            not reached           -0.33%          +575 mV                  not recovered
tt       2.5 V             not reached        not reached           -35.5%          +1929 mV                 latched high
ss_cold  0.3 V             16.5 ms            not reached           -0.38%          -262 mV                  not recovered
ss_cold  2.0 V             not reached        not reached           -31.5%          +1586 mV                 latched high
ss_cold  2.2 V             not reached        not reached           -31.5%          +1586 mV                 latched high
ss_cold  2.5 V             not reached        not reached           -31.5%          +1586 mV                 latched high
=======  ================  =================  ====================  ==============  =======================  =============

No case recovers within 30 ms. Two failures show.

Once the driver is back in its range, only the 100 kohm bleed and the driver's own output DC error of a few uA move the capacitor. V(iout) then approaches vret with a time constant near the bleed's 100 ms, and it is still 0.26 to 0.58 V away at 30 ms. The electrode DC servo is meant to provide this path. Below the range (0.3 V) and at 2.0 to 2.2 V at tt, the driver clips below the command, and its mean output current of 35 to 72 uA pulls V(iout) toward vret as intended.

Above the range the current exceeds the command. In the first periods its fundamental is 12.9% high at tt from 2.5 V and 15.8% high at ss_cold from 2.0 V. The rectified error charges the capacitor further up, and the driver latches with V(iout) near 2.93 V at tt and 2.59 V at ss_cold, its fundamental 31 to 36% below the command. At ss_cold this happens from 2.0 V already. It is the failure that the compliance row catches with the load returned to vret, and an output clamp that makes the driver clip below the command must remove it.

Runs
----

The tt cases and the ss_cold case from 0.3 V come from ``make recovery``. In that run the ss_cold case from 2.0 V reached the testbench's time limit, then 30 minutes, and the run was stopped. The limit (``minutes`` in design/recovery.toml) is now 90 minutes, and the ss_cold cases from 2.0, 2.2 and 2.5 V come from ``signoff sim design/recovery.toml recovery --corner ss_cold --at vstart=2.0,2.2,2.5``, the same testbench and bound. A latched case takes about 30 minutes of CPU time and a recovering one about 10.

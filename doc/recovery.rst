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

This calls ``signoff sim design/recovery.toml recovery --corner tt,ss_cold --at vstart=0.3,2.0,2.2,2.5``, with ``-j`` from JOBS. design/recovery.toml includes the sign-off configuration and adds the recovery testbench, and it is kept outside signoff/ because CI runs every configuration there. To lengthen the bound, add ``--at stop=60e-3`` to the command.

Results
-------

.. transistor figures: one run of ``make recovery JOBS=8`` on the version that closed the corners with the electrode DC servo and the swing limit XMK

The figures below come from one run of ``make recovery JOBS=8`` on the version that closed the corners with the electrode DC servo and the swing limit XMK. fennel_dda and fennel_rf are simulated from their extracted layout, and fennel_bias, fennel_out and fennel_servo from the schematic with estimated wire loads. Times are counted from pd falling. The error is that of the current's fundamental against Vin/Rf, and it and V(iout) - vret are taken over the last period before 30 ms (the end of the record).

=======  ================  =================  ====================  ================  =========================  ==============
Corner   V(iout) at start  Current within 2%  V(iout) within 50 mV  Error at the end  V(iout) - vret at the end  View
=======  ================  =================  ====================  ================  =========================  ==============
tt       0.3 V             3.4 ms             10.1 ms               -0.012%           -0.53 mV                   extracted core
tt       2.0 V             4.3 ms             13.9 ms               -0.012%           -0.53 mV                   extracted core
tt       2.2 V             5.7 ms             15.3 ms               -0.012%           -0.53 mV                   extracted core
tt       2.5 V             7.3 ms             16.9 ms               -0.012%           -0.53 mV                   extracted core
ss_cold  0.3 V             4.0 ms             10.0 ms               -0.066%           -0.31 mV                   extracted core
ss_cold  2.0 V             7.1 ms             10.4 ms               -0.065%           -0.31 mV                   extracted core
ss_cold  2.2 V             8.2 ms             11.5 ms               -0.065%           -0.31 mV                   extracted core
ss_cold  2.5 V             11.0 ms            14.3 ms               -0.065%           -0.31 mV                   extracted core
=======  ================  =================  ====================  ================  =========================  ==============

Every case recovers within 17 ms. Out of range the current clips below the command, so its rectified mean pulls the capacitor toward vret, and once V(iout) is back in range the servo brings it to vret with its own time constant of about 1 ms. The corners ss_hot, ff_cold and ff_hot were not run.

Runs
----

All eight cases come from the one run named above, bounded at 30 ms of simulated time. Each took about 20 minutes of CPU time. The version without the servo and the swing limit recovered in no case within 30 ms, and latched high at ss_cold from 2.0 V and above and at tt from 2.5 V. The design notes record that failure.

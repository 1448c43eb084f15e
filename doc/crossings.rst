Crossing runs
=============

The locked corners hold the specification's ranges at five points. Beyond them, the shortest bench of each block is run once, outside CI, at three crossings of process, supply, temperature and passives. The crossings are corners of design/crossings.toml, which includes the sign-off configuration, so the benches and rows are exactly those of CI. The file is kept outside signoff/ because CI runs every configuration there.

To run them, use::

    make crossings

This calls ``signoff sim design/crossings.toml drive gm loop idle zout headroom servo --corner ss_bcs,ff_cold_wcs,tt_low_cold --samples 0``. Note that ``--corner`` replaces each row's own corner list, so the rows that CI judges at the typical corner alone (function_tt, iq) are judged at the crossings too. ``--samples 0`` leaves out the mismatch row.

Corners
-------

============  =======  ======  ===========  ========  ========================================
Corner        Process  Supply  Temperature  Passives  Reason
============  =======  ======  ===========  ========  ========================================
ss_bcs        ss       3.0 V   -20 C        bcs       least phase margin
ff_cold_wcs   ff       3.6 V   -20 C        wcs       least headroom
tt_low_cold   tt       3.0 V   -20 C        typical   typical devices at the low supply, cold
============  =======  ======  ===========  ========  ========================================

Benches
-------

==================================  ==========  ===================================
Block                               Bench       Rows judged
==================================  ==========  ===================================
fennel_bias (wake from power-down)  drive       function_tt, function, wakeup
fennel_bias (quiescent point)       idle        iq
fennel_dda                          gm          gm_error, thd, thd_stretch
fennel_out                          loop        phase_margin at 100, 220 and 500 ohm
fennel_rf                           zout        zout, zout_stretch
tails, folding sinks and MN         headroom    headroom
fennel_servo                        servo       servo_margin and the servo's rows
==================================  ==========  ===================================

A block that is added later brings its shortest bench into ``CROSSING_BENCHES`` in the Makefile.

Results
-------

The figures below come from one run of ``make crossings JOBS=6`` on the version that closed the corners with the electrode DC servo and the swing limit. fennel_dda and fennel_rf are simulated from their extracted layout, and fennel_bias, fennel_out and fennel_servo from the schematic with estimated wire loads.

==================  ============  ======  ===========  ===========
Figure              Limit         ss_bcs  ff_cold_wcs  tt_low_cold
==================  ============  ======  ===========  ===========
function_error_pct  within ±2     -0.040  -0.012       -0.037
wake_us             at most 5     1.00    0.98         0.99
gm_error_pct        within ±1     -0.033  -0.007       -0.037
thd_dbc             at most -50   -62.8   -65.2        -62.1
pm_deg, 100 ohm     at least 60   66.2    72.2         69.3
pm_deg, 500 ohm     at least 60   75.2    81.3         78.5
zout_kohm           at least 100  158.1   127.4        140.3
idd_ma              at most 3     1.25    1.37         1.27
idc_ua                            -0.33   -0.74        -0.38
headroom_mv         at least 50   103.7   24.5         75.8
servo pm_deg        at least 45   69.4    76.8         74.0
servo g0_ms                       0.97    0.78         0.86
==================  ============  ======  ===========  ===========

Every row is met at the three crossings except headroom at ff_cold_wcs (24.5 mV), where MN leaves saturation for a moment at the negative peak, as it does at the hot 3.0 V corners. That case is part of the headroom row, which stands in signoff/pending with its three attempts in the design notes. Of the stretch rows, thd_stretch (-60 dBc) is met and zout_stretch (300 kohm) is missed at all three, as at the locked corners. The least phase margin is at ss_bcs on 100 ohm.

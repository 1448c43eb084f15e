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

The figures below come from one run of ``make crossings JOBS=2`` on the version with the lead zero, the 140 uA folded-cascode branch, Cm of 75 fF a side, MN of 48 um, the wake sequencer and vret at 0.95 V. fennel_dda and fennel_rf are simulated from their extracted layout with the kit's gate fringe kept (pre_layout=1), and fennel_bias, fennel_out, fennel_servo and fennel_wake from the schematic with estimated wire loads.

=======================  ============  ======  ===========  ===========
Figure                   Limit         ss_bcs  ff_cold_wcs  tt_low_cold
=======================  ============  ======  ===========  ===========
function_error_pct       within ±2     -0.098  -0.077       -0.099
wake_us                  at most 5     2.75    3.64         3.02
wake_excess_pct          at most 2     0.79    1.40         0.87
gm_error_pct             within ±1     -0.094  -0.074       -0.099
thd_dbc                  at most -50   -62.0   -65.2        -62.2
pm_deg, 100 ohm          at least 60   64.7    68.0         67.3
pm_deg, 500 ohm          at least 60   69.1    72.1         71.7
gain margin, 100 ohm                   12.3    11.9         12.1
zout_kohm                at least 100  534.6   379.6        437.4
idd_ma                   at most 3     1.20    1.29         1.21
idc_ua                                 -1.72   -3.54        -1.99
headroom_mv              at least 50   34.7    -74.2        -16.1
servo pm_deg             at least 45   71.5    76.8         75.9
servo g0_ms                            0.97    0.78         0.86
=======================  ============  ======  ===========  ===========

Every row is met at the three crossings except headroom, where MN runs in triode at the negative peak of out (0.15 V at vret = 0.95 V), as it does at the locked corners. That row stands in signoff/pending with its attempts in the design notes. Both stretch rows are met at the three crossings: thd_stretch (-60 dBc) and zout_stretch (300 kohm), which the project row zout_300k now holds. The least phase margin is at ss_bcs on 100 ohm, 0.8 deg above the least at the locked corners (63.9 deg at ff_cold).

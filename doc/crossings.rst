Crossing runs
=============

The locked corners hold the specification's ranges at five points. Beyond them, the shortest bench of each block is run once, outside CI, at three crossings of process, supply, temperature and passives. The crossings are corners of design/crossings.toml, which includes the sign-off configuration, so the benches and rows are exactly those of CI. The file is kept outside signoff/ because CI runs every configuration there.

To run them, use::

    make crossings

This calls ``signoff sim design/crossings.toml drive gm loop loop_peak idle zout headroom servo --corner ss_bcs,ff_cold_wcs,tt_low_cold --samples 0``. Note that ``--corner`` replaces each row's own corner list, so the rows that CI judges at the typical corner alone (function_tt, iq) are judged at the crossings too. ``--samples 0`` leaves out the mismatch row.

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
fennel_out at the peaks              loop_peak   phase_margin_peaks at 100, 220 and 500 ohm
fennel_rf                           zout        zout, zout_stretch
tails, folding sinks and MN         headroom    headroom
fennel_servo                        servo       servo_margin and the servo's rows
==================================  ==========  ===================================

A block that is added later brings its shortest bench into ``CROSSING_BENCHES`` in the Makefile.

Results
-------

The figures below come from one run of ``make crossings JOBS=3`` at commit f373ccb, the version with the Zobel network on out. fennel_dda and fennel_rf are simulated from their extracted layout with the kit's gate fringe kept (pre_layout=1), and fennel_bias, fennel_out, fennel_servo and fennel_wake from the schematic with estimated wire loads.

=========================  ============  ==========  ===========  ===========
Figure                     Limit         ss_bcs      ff_cold_wcs  tt_low_cold
=========================  ============  ==========  ===========  ===========
function_error_pct         within ±2     -0.087      -0.061       -0.085
wake_us                    at most 5     2.75        3.64         3.02
wake_excess_pct            at most 2     0.79        1.40         0.88
gm_error_pct               within ±1     -0.082      -0.059       -0.085
thd_dbc                    at most -50   -62.1       -65.4        -62.3
pm_deg, 100 ohm            at least 60   69.0        81.6         74.9
pm_deg, 500 ohm            at least 60   75.3        87.6         80.9
gain margin, 100 ohm                     20.9        19.5         20.2
pm_deg at the peaks, 100   at least 60   66.0        78.4         72.1
pm_deg at the peaks, 500   at least 60   73.9        84.3         79.3
zout_kohm                  at least 100  519.0       372.3        427.0
idd_ma                     at most 3     1.20        1.29         1.21
idc_ua                                   -1.72       -3.54        -1.99
headroom_mv                at least 50   34.6        -74.6        -16.3
servo pm_deg               at least 45   no figure   76.8         75.9
servo g0_ms                              no figure   0.78         0.86
=========================  ============  ==========  ===========  ===========

Every row that gave a figure is met at the three crossings except headroom, where MN runs in triode at the negative peak of out (0.15 V at vret = 0.95 V), as it does at the locked corners. That row stands in signoff/pending with its attempts in the design notes. Both stretch rows are met at the three crossings: thd_stretch (-60 dBc) and zout_stretch (300 kohm), which the project row zout_300k holds. The least phase margin is at ss_bcs on 100 ohm, 66.0 deg at the peaks and 69.0 deg at zero input, against 68.5 and 70.4 deg at the locked corners (ff_cold).

The servo bench gave no figure at ss_bcs. The operating point of its case with 100 ohm and the bleed, after the DC sweep that finds the null, was reached neither by Newton nor by gmin or source stepping, and ngspice's transient fallback stopped on a too small time step, with steps of 2 to 100 ns tried as well (`signoff sim design/crossings.toml servo --corner ss_bcs`). The same bench without the Zobel network reached every operating point directly, and with the network's switch tied on it reached them by the fallback (local edits of fennel_out, not kept). The cause was not found, and the case stands in signoff/pending.

Crossing runs
=============

The locked corners hold the specification's ranges at five points. Beyond them, the shortest bench of each block is run once, outside CI, at three crossings of process, supply, temperature and passives. The crossings are corners of design/crossings.toml, which includes the sign-off configuration, so the benches and rows are exactly those of CI. The file is kept outside signoff/ because CI runs every configuration there.

To run them, use::

    make crossings

This calls ``signoff sim design/crossings.toml drive gm loop idle zout headroom --corner ss_bcs,ff_cold_wcs,tt_low_cold --samples 0``. Note that ``--corner`` replaces each row's own corner list, so the rows that CI judges at the typical corner alone (function_tt, iq) are judged at the crossings too. ``--samples 0`` leaves out the mismatch row.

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
==================================  ==========  ===================================

A block that is added later brings its shortest bench into ``CROSSING_BENCHES`` in the Makefile.

Results
-------

The figures below come from one run of ``make crossings`` on the schematic (transistors in ngspice, junction areas from the kit's models and estimated wire loads) of the version that added this page. Nothing is extracted.

==================  ============  ======  ===========  ===========
Figure              Limit         ss_bcs  ff_cold_wcs  tt_low_cold
==================  ============  ======  ===========  ===========
function_error_pct  within ±2     -0.057  -0.024       -0.052
wake_us             at most 5     0.99    0.98         0.98
gm_error_pct        within ±1     -0.050  -0.019       -0.051
thd_dbc             at most -50   -62.8   -65.2        -62.1
pm_deg, 100 ohm     at least 60   68.4    73.4         71.1
pm_deg, 500 ohm     at least 60   77.3    82.3         80.0
zout_kohm           at least 100  134.5   116.6        124.9
idd_ma              at most 3     1.21    1.33         1.23
idc_ua                            -0.99   -1.72        -1.11
headroom_mv         at least 50   96.8    89.6         92.3
==================  ============  ======  ===========  ===========

Every row is met at the three crossings. Of the stretch rows, thd_stretch (-60 dBc) is met and zout_stretch (300 kohm) is missed at all three, as it is at the locked corners. The least phase margin is at ss_bcs on 100 ohm and the least headroom at ff_cold_wcs, as expected.

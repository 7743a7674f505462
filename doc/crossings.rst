Crossed corners
===============

The sign-off corners move process, supply and temperature together. You can run each block's shortest bench at the crossings that the specification's ranges also allow with::

    make crossings

It runs the function bench of the whole transmitter (``make whole-function``), ``make block-oneshot``, ``make block-mask_window``, ``make driver-block`` and ``make dco-range`` at each corner below. The corner definitions are in tools/corner_header.tcl.

==========  =======  =======  ===========  ========
corner      process  VDD (V)  temperature  passives
==========  =======  =======  ===========  ========
ff_lv_hot   ff       1.08     85 C         bcs
ss_hv_cold  ss       1.32     -20 C        wcs
tt_rwcs     tt       1.20     27 C         wcs
tt_rbcs     tt       1.20     27 C         bcs
==========  =======  =======  ===========  ========

Results
-------

Every figure comes from the schematic netlists of the revision that joined the resized front end with the shared-source driver, in one run of ``make crossings`` per corner.

=====================================  ==========  ==========  =========  =========
figure                                 ff_lv_hot   ss_hv_cold  tt_rwcs    tt_rbcs
=====================================  ==========  ==========  =========  =========
function bench pulses                  3           3           3          3
DATA rise to en_fast (ps)              158         152         160        160
edge while STOP is high                dropped     dropped     dropped    dropped
backstop (ns)                          6.9         9.0         9.2        6.7
oneshot idle (uW)                      0.27        0.12        0.13       0.13
STOP after MASK at 1.6 GHz (cycles)    1.74        1.75        1.77       1.77
carrier, C = 0 and F = 255 (GHz)       7.35        7.69        7.35       7.35
carrier, C = 4 and F = 0 (GHz)         2.94        2.56        2.54       2.79
driver block vpp, 3994 rate (V)        0.88        1.37        1.11       1.11
driver block vgd_max (V)               1.13        1.39        1.26       1.26
=====================================  ==========  ==========  =========  =========

Every block worked at every crossing. These block runs do not judge the rows of the specification, which the sign-off runs judge at its own corners. The mask generator counted every MW code at every rate from 1.0 to 1.6 GHz, and the shortest STOP delay after MASK is the one listed. The carrier range covers 3.4 to 4.6 GHz at each crossing. The backstop follows the rppd sheet resistance, so it spreads from 6.7 to 9.2 ns around its 8 ns aim. It only acts when STOP never comes. The driver block's swing is lowest at ff_lv_hot, where the low supply limits the slice gate drive, and still well above 0.5 V.

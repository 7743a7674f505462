Oneshot and mask generator
==========================

The oneshot turns every DATA edge into one enable pulse, and the mask generator
sets the length of the burst inside that pulse. Both cells are xschem leaf cells
(``xschem/oneshot.sch`` and ``xschem/mask_generator.sch``). Every figure below
comes from the schematic, that is the transistor-level netlist in
``build/netlist``, with junction areas from the kit's MOS wrapper and the wire
estimates drawn in the cells.

Stacking in these cells
-----------------------

Only the network that is off in idle carries the second series device. The
network that is on in idle is a single device, because its transition only
returns the gate to idle. A fully stacked inverter at the slow corner behaves
like a plain inverter with four times its input capacitance, so this halves the
effort of most gates. Gates on the DATA path stay fully stacked, since DATA
rests at either level.

Oneshot
-------

The transition detector compares DATA with a copy delayed by four stacked
inverters. The rising branch (DATA and ``late_b``) and the falling branch
(``data_b`` and ``late``) pull ``latch_b`` low through four NMOS in series, each
input doubled so that either DATA level leaves two devices off. Both branches
share a foot device on ``reset_b``, so an edge that arrives while STOP or the
backstop is asserted cannot set the latch, and the ``clear`` PMOS pulls
``latch_b`` high against a weak keeper.

``en_fast`` is one stage after ``latch_b``. ``en_fast_b``, ``en_slow`` and
``en_slow_b`` hang off the forward node ``latch``, so their loads stay off the
fast path. The backstop is an rppd resistor from ``en_slow`` into a cap_cmim on
``timer``, emptied by an NMOS while ``en_slow_b`` is high, so it draws nothing in
idle. A stacked inverter on ``timer`` raises ``expired``, which joins STOP in the
reset NOR.

The falling DATA edge has one stage more than the rising edge (``data_b``). For
that reason the PMOS pair of ``data_b`` is 36 um and the DATA pin presents about
150 fF.

Results from ``bench/blocks/oneshot.sp``. DATA has 100 ps edges through 100 ohm,
the outputs are loaded with 80, 40, 60 and 60 fF, and STOP comes from a chain of
slow inverters. Delays are from the 50% point of DATA at the pin.

==================================  =======  =========  =======  =======
figure                              slow     slow_cold  typical  fast
==================================  =======  =========  =======  =======
DATA rise to en_fast, ps            221      220        149      109
DATA fall to en_fast, ps            253      250        173      124
DATA rise to en_fast_b fall, ps     344      346        229      164
DATA rise to en_slow, ps            485      486        319      225
DATA rise to en_slow_b fall, ps     651      655        421      292
EN pulse with the bench STOP, ns    2.96     2.48       1.97     1.40
edge while STOP is high dropped     yes      yes        yes      yes
backstop, STOP held low, ns         10.0     10.5       7.7      6.1
idle supply power, uW               0.061    0.044      0.065    0.087
node_error, mV                      0.32     0.22       0.20     0.13
==================================  =======  =========  =======  =======

Mask generator
--------------

``step0_b`` to ``step4_b`` form a TSPC count chain on ph1. Each stage is one
clocked inverter, because the token only rises once per burst: stages that fall
fire while ph1 is high, stages that rise fire while ph1 is low, so ``stepK``
switches on ph1 edge K. Every chain node is also held at its idle level by its
unclocked data device and by a preset device on ``en_slow`` or ``en_slow_b``.

The kill stage fires on the falling phase edge one carrier cycle before the end
of the last wanted slice window. This absorbs part of the four-stage latency from
``kill`` to MASK. Even widths (codes 01 and 11) fire on the fall of ph1 after
``step2_b`` or ``step4_b``. Odd widths (codes 00 and 10) fire on the fall of ph3
after the same nodes, through a two-device stack because that window is short.
The width decode is a set of static NAND gates on ``en_slow`` and the MW pins.

MASK rises from ``en_fast`` through a NAND and a stacked driver. STOP fires two
thirds of a ring period after the kill edge, on ph3 for even widths and on ph2
for odd widths, and leaves through two buffers.

Results from ``bench/blocks/mask_window.sp``. The phases come from pulse sources
through transistor gates that rest at ph1 low, ph2 low and ph3 high, with the
first ph1 rise 100 ps after ``en_fast``. ``en_slow`` and ``en_slow_b`` follow at
270 ps and 430 ps, as the oneshot gives at slow. MASK drives the predriver, and
STOP drives 30 fF. Each cell gives the window from MASK rise to MASK fall in ring
half-periods, then the STOP delay after MASK falls in carrier cycles.

===========  ========  ===========  ===========  ===========  ===========
corner       ring GHz  MW 00        MW 01        MW 10        MW 11
===========  ========  ===========  ===========  ===========  ===========
slow         1.0       2.93 / 2.17  3.70 / 1.79  4.91 / 2.19  5.67 / 1.84
slow         1.3       3.26 / 1.97  3.90 / 1.71  5.23 / 2.02  5.86 / 1.78
slow         1.6       3.73 / 1.51  4.14 / 1.57  5.71 / 1.55  6.07 / 1.69
slow_cold    1.0       2.93 / 2.17  3.72 / 1.74  4.95 / 2.13  5.72 / 1.76
slow_cold    1.3       3.28 / 1.94  3.94 / 1.65  5.32 / 1.89  5.93 / 1.66
slow_cold    1.6       3.80 / 1.40  4.23 / 1.43  5.95 / 1.19  6.21 / 1.47
typical      1.0       2.74 / 2.14  3.56 / 1.80  4.73 / 2.16  5.55 / 1.81
typical      1.3       2.88 / 2.16  3.69 / 1.79  4.87 / 2.17  5.67 / 1.81
typical      1.6       3.06 / 2.12  3.83 / 1.74  5.04 / 2.15  5.81 / 1.78
fast         1.0       2.66 / 2.06  3.47 / 1.79  4.65 / 2.07  5.48 / 1.79
fast         1.3       2.76 / 2.09  3.58 / 1.78  4.75 / 2.10  5.58 / 1.78
fast         1.6       2.87 / 2.10  3.69 / 1.77  4.86 / 2.12  5.68 / 1.77
===========  ========  ===========  ===========  ===========  ===========

Every code counts its half-periods at every corner and rate. MASK rises once per
burst in every run. The window in half-periods grows with the ring rate at the
slow corners because the kill-to-MASK latency is fixed in time. At slow and
1.6 GHz, MASK falls about 300 to 380 ps after the end of the last wanted window,
so up to one more slice window passes.

==================================  ===============  ===============  ===============  ===============
figure (1.33 GHz, code 10)          slow             slow_cold        typical          fast
==================================  ===============  ===============  ===============  ===============
en_fast to MASK rise, ps            277              270              183              132
en_fast pin load, fF                27               27               28               30
ph1 / ph2 / ph3 pin load, fF        7.9 / 2.5 / 5.1  8.0 / 2.5 / 5.0  8.2 / 2.6 / 5.2  8.4 / 2.7 / 5.3
cell energy in a 7 ns EN pulse, pJ  0.56             0.55             0.73             0.93
idle supply power, uW               0.015            0.008            0.013            0.019
node_error, mV                      1.13             0.81             0.34             0.08
==================================  ===============  ===============  ===============  ===============

The cell energy leaves out the phase drive. The phase pins take about 16 fF
together, which adds about 0.2 pJ over the nine ring periods of the bench pulse
at typical. A burst ended by STOP is shorter than the 7 ns bench pulse.

Idle and node_error
-------------------

Idle power is the average supply current over the last 20 ns of a run with one
burst and then about 100 ns of idle. node_error starts every latch and count
node opposite to its preset (``.ic``), runs one burst and 100 ns of idle, and
reports the largest distance of those nodes from their rails. The whole
transmitter's idle bench can probe the same nodes:

==========================  =====================================================
idle level                  nodes
==========================  =====================================================
VDD                         ``xdut.xoneshot.latch_b``
0                           ``xdut.xoneshot.latch``, ``xdut.xoneshot.timer``
VDD                         ``xdut.xmask.step0_b``, ``step2_b``, ``step4_b``,
                            ``after_even``, ``after_odd``
0                           ``xdut.xmask.step1``, ``step3``, ``kill``,
                            ``stop_pre``
==========================  =====================================================

Running the decks
-----------------

Each deck includes ``hdr.spice`` and ``../../netlist/CELL.spice``, so it runs in
``build/blocks/CORNER``. Use ``make block-oneshot CORNER=slow`` for one deck at
one corner. ``make mask-window`` runs the window deck at slow, slow_cold and
typical. The oneshot deck starts its transient from the initial conditions
without an operating point (``uic``), because the operating point fails at
slow_cold with the reversed copy.

Open points
-----------

* MASK rises 277 ps after ``en_fast`` at slow, so DATA to MASK is about 500 to
  530 ps against the 400 ps latency line, and the first slice window can be
  lost at slow.
* ``en_slow`` comes 265 ps after ``en_fast`` at slow, against 100 to 200 ps.
* The falling DATA edge reaches ``en_fast`` in 253 ps at slow.
* The backstop spans 6.1 to 10.5 ns over the corners.
* Neither cell has been run with the real ring, at the crossed corners, or with
  mismatch.

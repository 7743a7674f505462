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

The fast branch drives the whole transmitter, not a local load. ``en_fast``
carries about 0.33 pF (the ring enables, the MASK NAND and the window buffer)
and ``en_fast_b`` about 0.25 pF of ring enables. ``en_fast`` is one stage after
``latch_b`` (a 2 x 56 um PMOS stack). ``en_fast_b`` is two stages after it,
through the forward node ``latch`` and a 2 x 36 um NMOS stack, and falls about
100 ps after ``en_fast`` at the slow corner. The ring starts on ``en_fast_b``,
because ring1's pull-up enables and preset sit on it. The set network (52 um
devices on the rising branch, 68 um on the falling branch, a 72 um foot) is wide
because ``latch_b`` is the one node that every path starts from. The gates of
the set network are driven from the DATA pin, so its width costs no supply
energy. By estimate from the gate widths, DATA presents about 0.27 pF of gate
capacitance. An edge draws more charge than that from its source, because the
estimate leaves out the Miller charge of the stacked input stage and the set
network, whose outputs swing against DATA.

``en_slow`` is one stage after ``en_fast_b`` and ``en_slow_b`` one stage after
``en_slow``, so neither loads the fast path. The backstop is an rppd resistor
from ``en_slow`` into a cap_cmim on ``timer``, emptied by an NMOS while
``en_slow_b`` is high, so it draws nothing in idle. A stacked inverter on
``timer`` raises ``expired``, which joins STOP in the reset NOR.

The reset path is sized for the heavy ``latch_b`` node (16 um ``clear``, 8 um
reset stacks, 8 um ``en_fast`` pull-down, 4 um ``latch`` pull-down). With the
earlier 12 um and 6 um devices, ``en_fast`` fell 550 ps after STOP at typical
and the ring ran one more phase after the burst.

The planted circuit fault ``tests/faults/clear_on_latch.patch`` labels the drain
of ``clear`` as ``latch`` instead of ``latch_b``, one slipped pin label. STOP
then cannot clear the latch, so the first edge sends its burst and every later
edge is lost. In ``signoff run signoff/doorpulse.toml --only faults`` the
patched function bench counted one pulse of three at all four corners, against
three on the clean copy. A hand run of the same bench at typical with the patch
also showed ``en_fast`` and STOP still high at the end of its 77 ns.

Results from ``bench/blocks/oneshot.sp``. DATA has 100 ps edges through 100 ohm,
the outputs are loaded with 330, 250, 60 and 60 fF, and STOP comes from a chain
of slow inverters. Delays are from the 50% point of DATA at the pin. The
slow_cold column was not run with these sizes.

==================================  =======  =======  =======
figure                              slow     typical  fast
==================================  =======  =======  =======
DATA rise to en_fast, ps            236      160      115
DATA fall to en_fast, ps            284      194      138
DATA rise to en_fast_b fall, ps     318      214      153
DATA rise to en_slow, ps            474      313      219
DATA rise to en_slow_b fall, ps     634      412      284
EN pulse with the bench STOP, ns    3.18     2.11     1.50
edge while STOP is high dropped     yes      yes      yes
backstop, STOP held low, ns         10.3     7.9      6.2
idle supply power, uW               0.124    0.135    0.182
node_error, mV                      0.80     0.51     0.32
==================================  =======  =======  =======

Inside the whole transmitter the real loads are a little lighter than the bench
capacitors. ``bench/blocks/latency.sp`` gives 210 ps from a rising DATA edge to
``en_fast`` at slow and 209 ps at slow_cold.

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

MASK rises from ``en_fast`` through a NAND and a stacked driver. The NAND has
two 18 um devices on ``en_fast`` above a 14 um device on ``kill_b``. The kill
device stays at the foot. Placed next to ``mask_b`` it delayed the MASK rise by
about 70 ps at slow, and placed between the two ``en_fast`` devices it delayed
it by 33 ps at slow_cold. The ``kill_b`` inverter (2 x 2.5 um) and the 16 um pull-up
on ``mask_b`` keep the kill-to-MASK delay within a few ps of the previous
sizing at slow and typical, so the burst ends on the same ring edge there. The MASK driver is a 2 x 20 um PMOS stack over a 16 um NMOS and
drives the predriver's footer, about 75 fF. STOP fires two thirds of a ring
period after the kill edge, on ph3 for even widths and on ph2 for odd widths,
and leaves through two buffers.

Results from ``bench/blocks/mask_window.sp``. The phases come from pulse sources
through transistor gates that rest at ph1 low, ph2 low and ph3 high, with the
first ph1 rise 100 ps after ``en_fast``. ``en_slow`` and ``en_slow_b`` follow at
210 ps and 280 ps, as the oneshot gives at slow. MASK drives the predriver, and
STOP drives 30 fF. Each cell gives the window from MASK rise to MASK fall in ring
half-periods, then the STOP delay after MASK falls in carrier cycles. The fast
corner was not run with these sizes.

===========  ========  ===========  ===========  ===========  ===========
corner       ring GHz  MW 00        MW 01        MW 10        MW 11
===========  ========  ===========  ===========  ===========  ===========
slow         1.0       3.01 / 2.23  3.80 / 1.82  4.98 / 2.26  5.76 / 1.87
slow         1.3       3.36 / 2.05  4.03 / 1.73  5.33 / 2.08  5.98 / 1.81
slow         1.6       3.93 / 1.49  4.47 / 1.36  5.92 / 1.51  6.31 / 1.60
slow_cold    1.0       2.98 / 2.22  3.81 / 1.76  5.01 / 2.18  5.80 / 1.78
slow_cold    1.3       3.34 / 2.02  4.05 / 1.65  5.40 / 1.94  6.04 / 1.67
slow_cold    1.6       4.00 / 1.33  4.86 / 0.70  6.18 / 1.07  6.75 / 0.87
typical      1.0       2.81 / 2.18  3.63 / 1.84  4.79 / 2.20  5.62 / 1.85
typical      1.3       2.97 / 2.21  3.79 / 1.82  4.96 / 2.23  5.77 / 1.85
typical      1.6       3.17 / 2.19  3.97 / 1.77  5.16 / 2.21  5.94 / 1.82
===========  ========  ===========  ===========  ===========  ===========

MASK rises once per burst in every run. The window in half-periods grows with
the ring rate at the slow corners because the kill-to-MASK latency is fixed in
time. Against the previous sizing, MASK rises 75 ps earlier at slow, which
lengthens every window by that time (0.24 half-period at 1.6 GHz). At slow_cold and 1.6 GHz the even widths end late: MASK
falls about 0.4 to 0.5 half-period after its place at slow, and STOP follows it
by only 0.70 carrier cycles on code 01. At 1.3 GHz, close to the 3994 MHz ring
rate, every code keeps 1.65 carrier cycles or more. The 4493 MHz ring rate
(1.50 GHz) lies between the two and was not run.

==================================  ===============  ===============  ===============
figure (1.33 GHz, code 10)          slow             slow_cold        typical
==================================  ===============  ===============  ===============
en_fast to MASK rise, ps            202              209              125
en_fast pin load, fF                59               59               63
ph1 / ph2 / ph3 pin load, fF        7.9 / 2.5 / 5.1  8.0 / 2.5 / 5.0  8.2 / 2.6 / 5.2
cell energy in a 7 ns EN pulse, pJ  0.58             0.57             0.75
idle supply power, uW               0.019            0.011            0.017
node_error, mV                      1.08             0.84             0.42
==================================  ===============  ===============  ===============

The cell energy leaves out the phase drive. The phase pins take about 16 fF
together, which adds about 0.2 pJ over the nine ring periods of the bench pulse
at typical. A burst ended by STOP is shorter than the 7 ns bench pulse.

Latency in the whole transmitter
--------------------------------

``bench/blocks/latency.sp`` runs the whole transmitter in the bench surroundings
with one rising DATA edge on the codes of the 3494 MHz channel at slow (C = 2,
F = 172) and prints every edge of the start-up path from the 50% point of DATA.
The table lists the delays in ps. The first slice conducts when g1 rises under
g3, which MASK has already raised.

==============================  =====  =========  ======
edge                            slow   slow_cold  budget
==============================  =====  =========  ======
``latch_b`` fall                84     87
``en_fast`` rise                210    209        400
``en_fast_b`` fall              309    313
``en_slow`` rise                421    424
MASK rise                       410    414        400
``win`` rise                    412    414        400
first ph1 rise                  741    743
g3 rise (on MASK)               623    626
g1 rise                         919    917
half amplitude at the load      985    992        1000
==============================  =====  =========  ======

ph1 to g1 takes 179 ps at slow and 175 ps at slow_cold, inside the 200 ps line.
MASK to g3 takes 213 ps. The ring start (``en_fast_b`` to the first ph1 rise,
431 ps at slow) belongs to the DCO. MASK and ``win`` are 10 to 14 ps over their
400 ps line at both slow corners.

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
slow_cold with the reversed copy. ``bench/blocks/latency.sp`` also includes the
bench surroundings and the hand-written levels, from ``../../../bench`` and
``../../../spice``, and runs from the same folder.

Open points
-----------

* MASK and ``win`` rise 410 to 414 ps after DATA at the slow corners, against
  400 ps. Both follow the slow ramp of ``en_fast``, whose 0.33 pF is half ring
  enables.
* A falling DATA edge reaches ``en_fast`` about 48 ps later than a rising edge
  at slow (block bench). The channel benches use rising edges only.
* At slow_cold and a 1.6 GHz ring rate, codes 01 and 11 end about half a ring
  half-period late and STOP follows MASK by 0.70 and 0.87 carrier cycles.
* The backstop spans 6.2 to 10.3 ns over the corners.
* Neither cell has been run at the crossed corners or with mismatch.

Design notes
============

Each design failure met while building doorpulse, with its cause and fix.

Junction areas
--------------

Every MOS in the schematics leaves as, ad, ps and pd at zero. The kit's sg13_lv_nmos and sg13_lv_pmos wrappers then compute the junction areas and perimeters from w and ng, so the drain and source capacitances are in every simulation.

Shared control scripts
----------------------

ngspice's ``source`` command, run inside a ``.control`` block, reads the file as a new circuit and replaces the one being simulated, so the spectrum script cannot be sourced between runs of a search. The shared scripts (bench/spectrum.ctl, bench/burst.ctl, bench/search.ctl) are therefore pasted into the decks by tools/benches.tcl at build time, and the decks in build/bench are never committed.

Vectors across runs
-------------------

A vector made with ``let`` after a simulation belongs to that run's plot and is gone once the next ``tran`` makes a new plot. The first ripple bench with the data edge moved across the ripple period made its edge and stop times inside the loop, so every run after the first read an empty window and ngspice reported errors. Every vector that must outlive a run (the worse-edge figures, the edge and stop times, the ripple-free peaks) is now made before the search, in the constant plot, and only updated afterwards.

Comparisons in control lines
----------------------------

ngspice reads ``>`` in a ``let`` line as an output redirect, so the prf bench's burst count, written as a sum of two comparisons with ``>``, stopped the run with "ambiguous output redirect" in the sign-off run and gave no power figure. The comparisons use ``gt`` now. ``if`` and ``while`` conditions are parsed apart and keep ``<`` and ``>``.

Operating point of the whole transmitter
----------------------------------------

The operating point of the assembled transmitter failed to converge at almost every code (direct Newton, gmin stepping, source stepping and the transient operating point all failed), although each block converged alone. The enable latch is bistable and the ring, the mask generator and the driver add many nodes held only by leakage. Loosening reltol, abstol, gmin or rshunt did not help reliably. The fix is an ``.ic`` in bench/fixture.sp that holds the latch, the EN branches, STOP, MASK and the ring phases at their idle levels for the operating point only, which converged at every code tried.

Predriver and driver
--------------------

The first predriver gave only 0.18 V of swing at the slow corner because both sides of every stage were stacked and the NAND drove a 72 um input. Only the side that is off in idle is now stacked, and a shared header and footer on MASK serve the three phases. Equal rise and fall delays on the slice gates cost about a third of the slow swing, so the NAND pull-up is made weaker and each gate falls late. Too much of that skew made adjacent slices overlap and doubled the driver energy, which a 4 um PMOS against a 4.5 um NMOS corrects. Wider cascodes with a smaller DC block lowered the swing, because the stack drops into triode at the bottom of the drain swing.

Idle current read soon after a burst is high, because stack midpoints are kicked beyond the rails when the burst ends and relax slowly (225 nA in the predriver 40 ns after STOP, 50 nA after 200 ns).

Oneshot and mask generator
--------------------------

Fully stacked gates were about four times too slow per stage at the slow corner, so only the network that is off in idle carries the second device, except on the DATA path, which can rest at either level. A pass-gate width select loaded the dynamic chain nodes, and charge sharing left them near mid-rail, so the select is decoded inside the kill stacks. The odd kill stage and the STOP stage missed their edges at the slow corner at a 1.6 GHz ring rate, which a shared clock device and arming STOP from the kill node itself correct. Mask generator presets on en_fast loaded it with 70 fF, so they moved to the slow branch. P and N devices that shared instance names collided, because ngspice names are case-insensitive.

DCO
---

With only the falling edge starved, each ring node stays high for about two thirds of the period, so plain buffers give phases of 60 to 65% duty and the slice windows fill most of each carrier cycle. Each stage therefore has a half-scale twin that ramps twice as fast and sets the phase's falling edge, which gives 43 to 51% duty. Starving both edges with a PMOS mirror, and a pseudo-differential ring, gave 50% duty but reached only 2.3 to 3.9 GHz of carrier at the slow corner.

The first DAC mirrored 1 uA in weak inversion and gave three to five times the intended current with strong DIBL. A strong-inversion reference with matched unit devices replaced it. Putting the wide enable PMOS next to the ring node hung its junction capacitance on the node and halved the frequency, so the input device sits next to the node. Without a kicker the ring nodes swung only from about 0.5 V to VDD at the fast corner.

With a constant DAC current the pushing was +3.8 to +10.5 GHz/V of carrier. The starved ramp ends at a trip a fixed voltage below VDD, so its time barely depends on VDD, while the unstarved rise, about half of each period, speeds up with VDD. The DAC now follows the supply as the specification asks, which adds to the pushing (DCO supply tracking).

Netlisting
----------

xschem wraps a .subckt line longer than about 120 characters, and the Makefile's sed restores only the first line, so a continuation stays commented out. The leaf cells keep short port lists to avoid it.

Code search at the fast corner
------------------------------

At the fast corner the ring at mid F puts the carrier between 5.9 and 9.5 GHz in every band, above the 2.5 to 6 GHz window of the spectrum script. The search then either saw no spectrum or took a sidelobe inside the window for the peak (4.73 GHz for a 9.55 GHz carrier at C = 0), chose band 2, and bisected F in a band that cannot reach 3494 MHz. chan3494 reported a 540.6 MHz error and chan4493 a 104.2 MHz error at fast in the sign-off run of the first cut, and chan3994 passed there with 41.4 MHz on such a sidelobe at C = 2.

The search now also times one ring period on ph1 and steers by three times the ring rate whenever the spectral peak is missing or more than 10% away from it. Only runs whose spectrum agrees with the ring can become the best code, so the figures still come from the spectrum. The test case search_fast_band holds a tuning law with every band above the window at mid F. The previous search ends 2114.6 MHz from the target there, and the present one 12.4 MHz. After the change `signoff sim` at fast gave 0.6 MHz on chan3494 (C = 4, F = 9), 13.6 MHz on chan3994 (C = 4, F = 26) and 6.8 MHz on chan4493 (C = 4, F = 46), on the schematic.

DCO supply tracking
-------------------

The DAC bias was decoupled to VSS by 0.3 pF, so the tail current stayed constant under supply ripple. Part of that capacitance now goes to VDD (Cpush, 10 um x 10 um, with Cbias, 9.8 um x 9.8 um, to VSS), so above about 1 MHz the bias follows VDD by 0.15 and the tail current rises with the supply. An AC run of the DAC alone at typical, tails at 0.5 V, gave 0.37, 0.66, 1.03 and 1.25 in d(ln I)/d(ln VDD) at 100 MHz for 6, 8, 10 and 11 um squares to VDD, and the 10 um square was kept. bench/blocks/dco_pushing.sp gives 1.02 at typical, 0.57 at slow, 1.38 at fast and 0.86 at slow_cold, because gm/I of the tail devices follows temperature and process while the capacitive ratio does not. No fix was tried.

With the existing ring the tracking DAC raised the pushing from +5.97 to +6.65 GHz/V at typical and from +10.49 to +10.79 GHz/V at slow_cold (bench/blocks/dco_pushing.sp, schematic), and the ripple shift at slow_cold from 291 to 299 MHz. Three changes of the ring were tried.

Stronger kickers. The 0.7 um kicker stacks were widened to 2 um and 4 um, so that the trip would be set by the ratio of the next input PMOS to the kicker and scale with VDD. At typical, c = 4, f = 94, with the tracking DAC, the pushing went from +6.65 to +5.61 and +4.74 GHz/V, while the carrier fell from 3.98 to 3.61 and 3.18 GHz (short deck around the pushing bench, schematic). The waveforms show every ring node rising over about 250 ps while the previous node falls on its starved ramp. Every edge is limited by the slope of the previous node, so moving the trip changes little.

Precharged ramp. Each ring node was precharged to VDD by a PMOS and discharged by its tail once the previous stage had tripped, with a detector near mid-rail, so that each step holds one starved ramp and one detector delay. The precharge ran from the trip of the next stage to the trip of the previous one, gated first by the previous detector and then by the previous twin. At typical, c = 0, f = 128, the ring stopped after one or two cycles, because the node being precharged reached only 0.3 to 0.97 V before its window closed. The window is one step long and bounded by two detector edges, and the detector, loaded by the wide precharge gates, rose over 150 to 250 ps.

Precharged ramp with a latch per stage. A set-reset latch, set by the stage's detector and cleared by the next latch, held the next ramp, so that a node could be precharged as soon as its latch was set. The phases came from a NAND of the next latch and a twin, and the detector became three inverters. A precharge enable shared by the three stages first made an idle path, from the twin1 preset through the twin1 and ring2 precharge devices to the ring2 preset, with every device on, so each stage got its own enables. One tail shared by the three stages then halved the carrier, because the stage being precharged still drew half the tail current through its hold, so the hold was released by the stage's own latch. At typical, c = 0, f = 128, with a 1.3 um reference length, the ring ran at 2.78 GHz. ph1 duty was 0.47, the phases were 120 degrees apart and the first ph1 rise came 108 ps after en_fast. The pushing was +1.60 GHz/V with the tracking DAC and +0.59 GHz/V with a constant current. An inverter with 1 um and 0.4 um devices behind enables trips at 0.528 VDD at 1.08, 1.2 and 1.32 V. The detector chains and latches switched about 1 pJ per ring period besides the ring nodes. The DCO took 4.4 pJ in the first 2 ns, against 3.2 pJ for the existing ring at 3.98 GHz in the same window, an estimated 5 pJ for a 2 ns burst at 4 GHz. That is above the 3.6 pJ of the present ring, so the trial was stopped before its range was run at the corners, and the ring is unchanged in this revision.

Latency path at the slow corner
-------------------------------

The first run of the whole transmitter at slow (bench/blocks/latency.sp, C = 2, F = 172) put en_fast at 264 ps, en_fast_b at 456 ps, MASK at 607 ps and win at 541 ps after the DATA edge, and half amplitude at 1254 ps. The oneshot had been sized for 80 fF and 40 fF of bench load, but in the transmitter en_fast carries about 0.33 pF and en_fast_b about 0.25 pF, and the ring starts on en_fast_b. The predriver's MASK input took 141 to 194 fF because MASK also drove the 240 um header through an inverter. The fast branch, the set network and the MASK driver were resized and the header moved onto the window buffer, which brought half amplitude to 985 ps at slow.

An inverter of en_fast of its own for the header worked, but it added en_fast load for the same timing, so the header shares wn with the window pull-up.

Widening the MASK NAND made its kill device the heaviest load on kill_b, and MASK fell 26 ps late against the ring at typical, which cost about 0.5 pJ in the coil. Moving the kill device next to mask_b restored the fall but delayed the MASK rise by about 70 ps at slow, because the stack node under it sits a threshold below VDD in idle. Placed between the two en_fast devices it gave 447 ps at slow_cold against 402 ps at slow. The kill device therefore stays at the foot, and a 2 x 2.5 um kill_b stage with a 16 um mask_b pull-up restores the kill-to-MASK delay. Returning kill_b to 2 x 1.5 um, to keep the load on kill as before, delayed the MASK fall by 84 ps at slow and left 0.32 carrier cycles from MASK to STOP on code 01 at slow_cold and 1.6 GHz.

A 96 um window PMOS on the header rail raised win 16 ps sooner than the 48 um device, but it held the cascode gates higher during the burst. The burst amplitude rose by about 7% at typical and the coil energy by about 0.7 pJ. A 160 um header lowered the burst peak at slow by 5%, and two stacked NMOS followers on en_fast that pre-charge win gained 3 ps. None of these is kept.

The larger latch_b slowed the reset. en_fast fell 550 ps after STOP at typical instead of 364 ps, the ring ran one more phase, and the DCO took 0.2 pJ more. A 16 um clear device, 8 um reset stacks, an 8 um en_fast pull-down and a 4 um latch pull-down cut the excess to 0.13 pJ.

MASK and win still rise 10 to 14 ps after their 400 ps line at both slow corners. Each waits for the ramp of en_fast, about half of whose load is the ring's enables. A falling DATA edge reaches en_fast about 48 ps later than a rising one at slow, and the chan benches send only rising edges.

With the faster kill path, STOP follows MASK by only 0.70 and 0.87 carrier cycles on MW codes 01 and 11 at slow_cold and a 1.6 GHz ring rate (make mask-window), against 1.43 and 1.47 before. At 1.3 GHz every code keeps at least 1.65 cycles. The 1.5 GHz ring rate of the 4493 MHz channel was not run.

Driver swing at the slow corners
--------------------------------

The sizing runs below used one exploration deck (the bench of bench/blocks/driver.sp with the driver and the DC block written with parameters, several cases in one ngspice run), on the schematic netlists. It was not kept.

Retuning the L match alone did not help. With the slice current fixed by the driver, DC blocks from 15 to 20 um square and 0 to 180 fF of MIM at out at the slow corner only moved gain between the codes. A higher network peak raised the 4493 code and lowered the 3494 code by about as much, and the best of them raised the weakest code by at most 2% against the 0.50 pF block. The network is close to its gain-bandwidth limit for a 2.5 nH coil of Q 10 across the three channels.

Splitting the slice width unequally at equal gate area (120/88 um and 88/120 um) changed the swing at slow by under 2%, and 72 um or 128 um cascodes only moved the network peak. The slice current at slow follows the g edges, which take about as long as the slice window there.

Joining the cascode sources of the three slices into one node raised the swing at slow by 9 to 19% at equal slice widths, because every current pulse then sees all three cascodes and the shared node is no longer charged and discharged around each window. The driver energy at typical rose by about 9%, so the slices were narrowed to 72 um (upper) and 104 um (lower), which keeps 16.0 pJ at typical.

A higher drain load (DC block 16.5 to 17 um square with 40 to 80 fF of MIM at out) gave 2 to 4% more swing at slow on the 3994 and 4493 codes and 4% less driver energy at typical, but vgd_max at fast on the 3494 code rose to 1.72 to 1.83 V. The stack holds out near 0.2 V for most of each long window at fast, and out flies up when the window closes. It was left out.

A second path for each window (a bottom device on each g net with top devices on both other phases) gave 15 to 22% more swing at slow for the same gate area, but about 10% less swing at slow for each pJ of driver energy at typical (0.63 V on the 3994 code for 19.9 pJ, against 0.56 V for 16.0 pJ with one path), so it was left out.

An rsil resistor of 3 to 6 ohm between the cascode sources and the shared node lowered vgd_max at fast by about 0.1 V for each 3 ohm, but 5 ohm of rsil cost 8% of the swing at slow on the 3994 code and saved only 3.5% of the driver energy at typical. The rsil sheet is higher at the slow corner and lower at the fast one, the wrong way for this use. It was left out.

With the 0.50 pF block, 33 fF of MIM at out raised the 3494 code by about 3% and lowered the 4493 code by about 2% at slow, and was left out. Extra capacitance from the drawn driver will act the same way.

With the chosen driver the network peak at fast moved from 4.53 GHz to 4.78 GHz. With the code search of that time chan3994 at fast then ended 637 MHz from its channel, because every band at mid F gave either no spectrum or a sidelobe. The search now steers by the ring rate (Code search at the fast corner).

Joining the front end and the driver
------------------------------------

The new oneshot, mask generator and predriver and the new driver were sized apart. Together they gave 0.496 V on chan3494 at slow (`signoff sim`, schematic), below both helpers' own figures, with half amplitude at 0.985 ns. The window PMOS was widened from 48 um to 56 um, which the predriver sizing runs had shown to add about 1.7% of swing at slow. The whole transmitter then gave 0.497 V, so the swing_3494 row still misses at slow, by 3 mV.

Block run printing
------------------

The block targets printed a deck's log from its first line that held "results" onward. bench/blocks/mask_window.sp printed no such line, so `make mask-window` failed after a good simulation. The targets now print the lines that a block deck writes as figures (``name = value``, or lines that begin with the deck's name), and fail when there are none.

Driver stress at the fast corner
--------------------------------

At the fast corner the cascode's drain-source voltage (vds_max, out minus x) exceeds the project's 1.65 V, while its gate-drain voltage (vgd_max, out minus win) stays below it. Three ways of limiting the drive at fast were tried, and none of them met the stress limit while keeping the swing at slow, so the driver and predriver are unchanged. In the whole transmitter (``make whole-chanNNNN CORNER=fast``, worse of both data edges, driver schematic without wire loads) the unchanged design gives vds_max of 1.91, 1.89 and 1.74 V on the 3494, 3994 and 4493 MHz codes.

The runs used bench/blocks/driver.sp with vds_max added, on the schematic netlists with the driver's estimated wire loads, before the merge that removed those loads. The unchanged design was run by ``make driver-block`` at each corner, at the revision that added vds_max to the deck. The variants were written as SPICE netlists by a small generator outside the repository and simulated with the same deck, one corner per ngspice run. The generator was not kept. All energies are per burst, and vpp is the load swing across 50 ohm. A cell with three figures lists the 3494, 3994 and 4493 MHz ring rates in that order, and a cell with one figure holds for all three. The fast and slow runs of attempts 1 and 2 wrote the 240 um header with 60 fingers instead of 48.

=======================  =========  ===================  ===================  ===================  ===================
design                   corner     vpp (V)              vgd_max (V)          vds_max (V)          driver + predriver
                                                                                                   at 3994 (pJ)
=======================  =========  ===================  ===================  ===================  ===================
unchanged                fast       1.514 1.636 1.594    1.62 1.50 1.42       2.05 1.92 1.84       23.6 + 8.4
unchanged                slow       0.545 0.554 0.504    1.15                 1.04                 8.0 + 4.4
unchanged                typical    1.034 1.114 1.077    1.26                 1.48 1.41 1.32       15.9 + 6.2
unchanged                slow_cold  0.585 0.599 0.557    1.16                 1.06                 7.8 + 4.4
=======================  =========  ===================  ===================  ===================  ===================

The waveforms at fast explain the limit. The stack acts as a switch there, so out falls to 0.2 to 0.4 V in each slice window and the coil current ramps by about 0.4 mA/ps for the whole overlap of the two g nets, to about 34 mA on the 3494 code. When the window closes, out rises to 2.96 V. The shared node x then rests at win minus a threshold (0.91 V against 1.34 V), so vds_max is vgd_max plus about 0.43 V, and vds_max is the binding limit. Even the first slice pulse of a burst, with the coil current starting from zero, carries out to 2.84 V. At slow the current is set by the g edges instead, which take about as long as a window there. The slow swing is very sensitive to the time at which the lower gate rises. 40 ps of delay on the g rise cost 27% of the swing on the 3494 code.

Attempt 1 bounded each window from the next phase. A third input e_k on each NAND turned the upper gate g_k off a fixed delay after ph_k+1 rose. e_k was an inverter of ph_k+1 with a weak pull-down, and a PMOS on e_k pulled the NAND output up. The series device for e_k (6 um) slowed the g rise at slow, so it alone cost 27%, 19% and 14% of the slow swing with e_k held high. A 0.3 um pull-down left the slow swing at that level and cut vds_max at fast only on the 4493 code. A 0.6 um pull-down met the limit at fast on the 3994 and 4493 codes but also cut the slow windows. A plain gate delay changes by only 2.2 to 2.9 times from fast to slow, and a window of about 70 ps at fast needs a bound that never acts at slow.

===============  =======  ===================  ===================  ===================  ===================
pull-down of e   corner   vpp (V)              vgd_max (V)          vds_max (V)          driver + predriver
                                                                                         at 3994 (pJ)
===============  =======  ===================  ===================  ===================  ===================
0.3 um           fast     1.302 1.279 1.322    1.44 1.38 1.38       1.85 1.66 1.50
0.3 um           slow     0.388 0.432 0.418    1.14                 1.04
0.6 um           fast     1.079 1.016 1.074    1.38                 1.58 1.42 1.27
0.6 um           slow     0.279 0.257 0.212    1.14                 1.04
0.6 um           typical  0.640 0.630 0.591    1.26                 1.15                 5.7 + 6.1
===============  =======  ===================  ===================  ===================  ===================

Attempt 2 let win follow out. With a narrower window PMOS (Mwqb), win is held less firmly and the cascodes' gate-drain capacitance lifts it when out rises, so x is lifted too and vds_max falls. The same coupling pulls win down while out is low, which cuts the slice current at every corner. A 12 um PMOS cut vds_max at fast by 0.33 V but cost 17% to 23% of the slow swing, and 8 um cost 25% to 28%. The window also rises later after en_fast (219 ps at slow with 12 um). A lower level of win (an ideal source of 1.00 V or 1.10 V behind the window PMOS) cut the swing at fast but hardly vds_max (1.99 V and 2.06 V on the 3494 code), because x falls with win.

=========  =======  ===================  ===================  ===================  ===================
Mwqb       corner   vpp (V)              vgd_max (V)          vds_max (V)          driver + predriver
                                                                                   at 3994 (pJ)
=========  =======  ===================  ===================  ===================  ===================
12 um      fast     1.335 1.322 1.310    1.38 1.36 1.36       1.72 1.63 1.52
12 um      slow     0.450 0.438 0.390    1.11                 1.03
12 um      typical  0.841 0.857 0.804    1.23                 1.15                 13.3 + 6.2
8 um       slow     0.411 0.400 0.363    1.11                 1.03
4 um       fast     0.971 0.961 0.917    1.36                 1.27
=========  =======  ===================  ===================  ===================  ===================

Attempt 3 made the bound depend on the supply. Its delay came from an NMOS switch over a diode-connected NMOS, which splits VDD between two gate-source voltages. In a DC run of one such 1 um pair with the switch gate at VDD, it draws 34.5 uA at fast, 13.2 uA at typical, 4.2 uA at slow and 1.1 uA at slow_cold, against 654, 400, 222 and 231 uA for a plain device. With a 6 um series device the slow swing fell as in attempt 1. The series device was then widened to 24 um, with a 5.5 um phase device and an 18 to 20 um g pull-down, which brought the slow swing back to within 3.4% of the unchanged design. The bound was then too late at fast. The pair's node settles a diode drop (about 0.45 V) above the rail, so it needs a restoring stage. Each stage of the path (detector, two inverters, the PMOS on the NAND output, the g fall) takes 10 to 30 ps at fast, about as long in total as the window that the bound should leave. On the first pulse the bound acted after the window had closed on its own. In the variants with a slow restoring stage, the restore came late and suppressed later pulses (driver energy at fast 4 to 11 pJ, no spectrum on the 4493 code), while the first pulse still set vds_max. The last variant took the bound from the phase through a 2 um pair and two inverters.

======================================  =======  ===================  ===================  ===================  ===================
variant                                 corner   vpp (V)              vgd_max (V)          vds_max (V)          driver + predriver
                                                                                                                at 3994 (pJ)
======================================  =======  ===================  ===================  ===================  ===================
from ph_k+1, 4 um pair, 6 um series     fast     1.364 1.464 1.456    1.56 1.38 1.38       1.98 1.79 1.61
from ph_k+1, 4 um pair, 6 um series     slow     0.404 0.456 0.438    1.14                 1.04
from g_k+1, 12 um pair                  fast     1.390 1.489 1.490    1.60 1.44 1.38       2.02 1.87 1.76
from g_k+1, 12 um pair                  slow     0.500 0.533 0.490    1.14                 1.04
from g_k+1, 8 um pair, buffered         fast     1.342 1.592 1.601    1.56 1.49 1.42       2.00 1.92 1.84
from g_k+1, 8 um pair, buffered         slow     0.543 0.546 0.487    1.14                 1.04
from ph_k+1, 2 um pair, buffered        fast     1.516 1.644 1.627    1.62 1.52 1.45       2.06 1.95 1.87
from ph_k+1, 2 um pair, buffered        slow     0.550 0.544 0.490    1.14                 1.04
from ph_k+1, 2 um pair, buffered        typical  1.070 1.137 1.074    1.26                 1.48 1.44 1.38       17.6 + 6.6
======================================  =======  ===================  ===================  ===================  ===================

A bound of this kind still looks like the way to meet both the stress and the swing. It must cut every window, the first one included, to about 70 ps at fast and never act at slow. Its path from the phase edge to the g fall therefore needs far fewer stages than these variants, or a regenerative detector on the diode pair. Neither was run.

Swing at slow with the extracted driver
---------------------------------------

The drawn driver carries 335 fF of wiring (driver.wiring_fF) against the 58 fF that the schematic estimated, and in the whole transmitter at slow the swing fell from 0.497 to 0.477 V on the 3494 MHz code and from 0.513 to 0.484 V on the 4493 MHz code (both below 0.5 V), and from 0.562 to 0.544 V on the 3994 MHz code. In ``make driver-block CORNER=slow`` with parts of the extraction removed, the g nets' wiring (about 25 fF each) accounted for 3 to 5% of the slow swing, the y nodes' for under 1%, and the capacitance at out and x only moved gain between the codes.

One change was run in the whole transmitter at slow. The predriver's g-net and win wire estimates (20 fF and 25 fF) were cut to 8 fF, because the driver's extraction now holds the route across the array, the g pull-up (Mgp) was widened from 32 to 40 um, and the DC block was cut from 18.3 to 17 um square to move the network's peak back up. The block run gave 0.537, 0.569 and 0.501 V on the three ring rates against 0.515, 0.534 and 0.481 V. The whole transmitter gave 0.491 V on the 3494 code and 0.479 V on the 4493 code, where its spur rose to -12.4 dB. The block run's stand-in phases do not show the 4493 code's response to the predriver, so the change was not kept. A 48 um Mgp, a 300 um header and a 64 um window PMOS were also tried in the block run and gave less on the 4493 rate. Both swing rows stay pending with the figures of the unchanged design.

Ring law of the model
---------------------

The first model bench measured the ring period in the DCO block run from the first to the third ph1 rise after EN, as a burst of five half-periods sees it, and gave the model a constant network gain. At typical it put the model's spectral peak 2.8% below the transistors' on the 3494 MHz codes (C = 2, F = 0 and 4) and within 1.7% elsewhere. Two causes were found. The output network's peak (4.44 GHz, 3.26 GHz wide at -3 dB in the network block run) pulls the burst's spectral peak up at the low channel, and the first ring period after EN is up to 8% longer than a settled one at low tail current (65 ps at C = 2, F = 0), because the first node charges from its preset level on the starved current alone. The model now passes its drive through a band-pass of the measured centre and width, and it stretches its first ring period by a charge over the tail current, fitted from the same DCO runs, while the ring law is fitted to the settled period between the second and fourth ph1 rises. The band-pass alone moved the worst error to 2.4%, and both together to 1.4% at typical.

Parallel runs of one bench
--------------------------

Two ``signoff sim`` runs of the same bench at two corners, started together in one tree, share build/signoff/doorpulse.sim.BENCH, and the second run empties it while the first is working. The first run then writes into a folder that no longer exists. Run corners of one bench one after another, or each in its own clone.

Model code search
-----------------

The model's ``+search_hz`` first picked the code whose settled carrier was nearest the channel. Once the model stretched its first ring period, a burst on that code peaked 43 to 72 MHz below the channel at typical (``make long-train``), so the long train sat off its channel. The search now picks the code whose mean carrier over the MW code's slice windows, with the first period stretched, is nearest the channel. The model bench compares the model and the transistors code by code, so its figure does not depend on which codes the search picks.

Model bench out of the spectrum window
--------------------------------------

With the planted DAC fault at fast, the model picked codes whose transistor carrier lay outside the spectrum script's 2.5 to 6 GHz window. The whole-transmitter run gave no spectrum, the bench exited with an error, and sign-off reported model_peak as not measured, which is no catch of the fault. Where the spectrum misses, the bench now takes three times the ring rate of the second ring period as the transistors' carrier, as the code search does, and says so in its log. The error is then a figure, far above 3%.

Model at the fast corner
------------------------

The clean-clone sign-off run of the revision "Describe the model bench's ring fallback and the tests beside sign-off" missed model_peak at fast with 4.40% on C = 2, F = 1, where the model's burst-mean search had placed one of the 4493 MHz test codes. Two causes were found in that run's own logs. The ring law (edge time and node capacitance linear in C, starved part in 1 / I) missed the fast corner's DCO runs by up to 2.7%, because every coarse step adds more to the period than the one before and the period does not follow 1 / I alone. And at fast the first ring period is up to 190 ps longer than a settled one at F = 0, while the model drove its full drain current through that period, so the stretched period weighed too much in its spectrum. The law now has terms in C squared and one in 1 / sqrt(I), which fit the nine DCO runs of every corner within 0.4%, and the model's drain current builds up over the first ring period. Recomputed from that run's block and whole-transmitter logs, with the model rerun in Icarus and the spectrum taken in Python with the arithmetic of bench/spectrum.ctl, the worst error became 1.4% at fast, 1.3% at typical, 0.9% at slow and 0.3% at slow_cold. The model bench itself (``signoff sim signoff/doorpulse.toml model`` at each corner, each in its own clone) then gave 0.60% at fast, 1.20% at typical, 0.76% at slow and 0.45% at slow_cold, and 26.6% at typical with the planted DAC fault.

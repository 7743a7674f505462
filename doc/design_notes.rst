Design notes
============

Each design failure met while building doorpulse, with its cause and fix.

Junction areas
--------------

Every MOS in the schematics leaves as, ad, ps and pd at zero. The kit's sg13_lv_nmos and sg13_lv_pmos wrappers then compute the junction areas and perimeters from w and ng, so the drain and source capacitances are in every simulation.

Shared control scripts
----------------------

ngspice's ``source`` command, run inside a ``.control`` block, reads the file as a new circuit and replaces the one being simulated, so the spectrum script cannot be sourced between runs of a search. The shared scripts (bench/spectrum.ctl, bench/burst.ctl, bench/search.ctl) are therefore pasted into the decks by tools/benches.tcl at build time, and the decks in build/bench are never committed.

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

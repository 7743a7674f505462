Predriver, driver, DC block and decap
=====================================

The predriver gates each ring phase with MASK and drives the slice gates of the stacked driver, and it buffers en_fast into the cascode window. The driver's three slice groups pull current from the coil while two adjacent gates are high, so the drain current runs at three times the ring rate. A 0.50 pF MIM DC block couples the drain to the pad and antenna, and four MIM capacitors decouple VDD.

Predriver
---------

Each phase goes through two stages. The first is a NAND of the phase and MASK, whose MASK device is a shared footer of two stacked 24 um NMOS. Two are stacked because ph3 rests high, so the phase device of NAND 3 is on in idle. The second stage is an inverter whose pull-up runs through a shared 240 um PMOS header. Only one g net rises at a time, so one header serves all three stages. In idle MASK is low, every n node is held high by a 1 um PMOS on MASK, and every g net is low.

The header is gated by wn, the first stage of the window buffer, so it turns on with en_fast and stays on until STOP. MASK only opens the footer, and g3 rises two stages after MASK, 213 ps at slow in bench/blocks/latency.sp. A ring phase reaches its slice gate in 179 ps at slow and 175 ps at slow_cold. MASK presents about 73 fF at slow and 77 fF at typical.

The phase devices of the NAND are 4 um PMOS and 4.5 um NMOS, which keeps the phase load near 15 fF. The pull-up is left weaker than the pull-down on purpose, so each g net rises early and falls late and stays high for a little more than half the ring period. At the slow corner the g edges take about as long as a slice window (111 ps on the 4493 code), and in the sizing runs equal rise and fall delays gave about a third less swing there. The cost is supply energy at typical and fast, where the edges are sharp and adjacent slices overlap.

The window buffer is two stages. Two stacked 40 um NMOS on en_fast pull wn down, and wn drives the header and a 56 um window PMOS whose source is the header rail, so the header and that PMOS are the two off devices of the window pull-up in idle. A 6 um NMOS holds win low and pulls it down at STOP, which is not timed. win rises 202 ps after en_fast at slow. A wider window PMOS holds the cascode gates higher during the burst and raises the drain current, so the device is kept near the stiffness of the former stacked pair.

Driver
------

Each slice is a 72 um NMOS on g_k (upper) above a 104 um NMOS on g_k+1 (lower), all at L = 0.13 um with 4 um fingers. The lower device opens the window as g_k+1 rises, and the upper device closes it as g_k falls. Each g net therefore carries 176 um of slice gate, against 208 um in the first cut. The lower width sets most of the slice current at the slow corner, so the upper device is the narrower one.

Three 64 um thin-oxide cascodes on win sit between out and one shared node x, which joins the upper drains of all three slices. The slices conduct in turn, so every current pulse sees all 192 um of cascode, and x is not charged to win minus a threshold and discharged again around each window of a slice, as it was with one cascode for each slice. Against the first cut (three separate 96 um cascodes over 104 um slices) this gives 2% more swing on the 3494 code and 9 to 11% more on the 3994 and 4493 codes at slow, for the same driver energy at typical, with less capacitance at out and on win. In idle every path from out to vss still passes through the cascode and both slice devices, all off.

Until the layout was drawn, the schematic carried estimated wire loads of 9 fF on x, 3 fF on each y node and 40 fF on out for the drain bus, coil feed and DC block bottom plate. The block-run tables below were made with them. The schematic now has none. The runs recorded below as made without wire loads simulated that bare schematic. ``make driver-block``, ``make block-latency`` and ``make whole-BENCH`` now simulate the extraction (build/extracted/driver.spice, from ``signoff extract``), as sign-off does.

Layout
------

.. image:: ../driver_layout.png

The driver is drawn by layout/driver.tcl, a Magic script on the PDK's sg13_lv_nmos generator. ``make layout`` writes build/layout/driver.mag, the generated device cells and build/layout/driver.gds, and ``make layout-png`` redraws doc/driver_layout.png from that GDS. The device sizes come from the table at the top of the script, one line for each group, so you resize a group by editing its line. Every group must keep the cascodes' finger width.

Each slice is split into two segments of half its fingers (8 cascode, 9 upper and 13 lower fingers of 4 um), and the six segment columns are placed in the order 1 2 3 1 2 3. Every slice therefore sees the same gate, drain and source wiring, shifted by three columns. A column stacks the slice's cascode segment at the top, its upper device in the middle and its lower device at the bottom, so a slice's current runs straight down its two columns from out to vss. Each row ends on both sides in a two-finger dummy whose gate, drain and source are shorted to vss. A ring of substrate taps surrounds the three rows, and a tap strip crosses each of the two channels between them.

Metal2 straps take the even contact columns of a segment up and the odd ones down to Metal2 plates between the rows: out above the cascodes, x between the cascodes and the upper devices, one y plate for each column between the upper and lower devices, and vss below the lower devices. Each gate strip leaves its segment on Metal1 at a column end and climbs to a Metal3 track. The win track runs under the cascodes, and the g1, g2 and g3 tracks run between the upper and lower rows, next to the y1, y2 and y3 tracks that join each slice's two y plates. The ports g1, g2, g3 and win are labelled at the left end of their tracks and out and vss on their Metal3 plates. x, y1, y2 and y3 are labelled as well, so probes such as v(xdut.xdriver.x) work on the extraction.

The buses are sized for the peak drain current with the PDK's limit of 2 mA/um for Metal2 to Metal5. The peak is 28.5 mA, at the fast corner on the 3494 MHz ring rate, from ``make driver-block CORNER=fast`` with a 0 V source added in series with the driver's out. The script takes 30 mA.

======  ==============================================  ============  ==============
net     wiring                                          width         current
======  ==============================================  ============  ==============
out     Metal2 plate under a Metal3 plate, Via2 array   7.5 + 7.5 um  30 mA
vss     as out, with a Via1 strip to the ring           7.5 + 7.5 um  30 mA
x       Metal2 plate                                    5 um          10 mA sideways
======  ==============================================  ============  ==============

Only one slice conducts at a time while all six cascode segments feed x, so at most a third of the current runs along x. Each contact column serves two fingers and has 11 contacts (3.3 mA at 0.3 mA each). Its Via1 strip is cut to the vias that its share of the peak needs at 0.4 mA each: 41% of the strip for the cascodes (1.3 mA a column), 97% for the upper devices (3.3 mA) and 63% for the lower devices (2.3 mA). Drain vias sit at the top of the strip and source vias at the bottom, so drain and source Metal2 run side by side only as far as the current needs. Note that the 0.2 um Metal2 of a contact column carries more than 2 mA/um at the peak. Its mean current is far lower, about 0.2 mA at 10 Mpulse/s for the 18 pC that a burst draws at fast (24 pJ at 1.32 V in the block run).

``signoff run signoff/driver.toml --only drc,lvs,pex`` passes DRC, LVS (9 devices and 6 ports) and extraction. It reports an area of 2711 um2 (driver.area_um2, 64.2 um x 42.2 um with the port stubs) and 335 fF of wiring capacitance (driver.wiring_fF). The largest parts are out to x (33 fF), each y node to vss (29 fF) and to x (24 fF), out to vss (22 fF) and x to vss (16 fF). Most of it lies between neighbouring contact columns of the fingers, against 58 fF of estimated wire load that the schematic carried before it was drawn. The planted fault tests/faults/swapped_slice_gates.patch, which gives Ma1 and Ma2 each other's gate, is caught by LVS.

The whole transmitter on the 3994 MHz code was run by ``signoff sim`` at the corner named, with ``--samples 0`` for doorpulse.toml. Before the driver's layout key, doorpulse.toml simulated the schematic with its estimated wire loads. With the key, doorpulse.toml and driver.toml both simulate the Magic extraction.

==========================  ==========  =====================  ========  ========  ============
bench                       corner      driver netlist         vpp (V)   vgd (V)   t_half (ns)
==========================  ==========  =====================  ========  ========  ============
doorpulse.toml chan3994     typical     schematic, estimates   1.056     1.25      0.760
doorpulse.toml chan3994     typical     extracted              1.006     1.24      0.765
driver.toml drive           typical     extracted              1.006     1.24      0.765
driver.toml drive           slow        extracted              0.544     1.13      1.078
driver.toml drive           slow_cold   extracted              0.595     1.14      1.077
driver.toml drive           fast        extracted              1.320     1.38      0.561
==========================  ==========  =====================  ========  ========  ============

The extraction lowers the swing at typical by 5%. The drive bench is chan3994's deck with the netlists of the other leaf cells included, because driver.toml lists only the driver, and signoff keeps those includes. The fast row comes from the clean-clone sign-off run of the revision that lists the rows expected to miss with the extracted driver, whose drive bench also reproduced the other three rows. The table gives the rising data edge. The falling edge gives the same swing within 1 mV and a t_half of 0.807, 1.138, 1.142 and 0.591 ns at typical, slow, slow_cold and fast.

DC block and decap
------------------

The DC block is one 18.3 um x 18.3 um cap_cmim (0.50 pF at typical), with its bottom plate on out. With about 0.15 pF at out besides the block, the coil and block peak near 4.6 GHz at typical and slow, which tilts the gain toward the 4493 code, whose slice windows are shortest. Added capacitance at out (from the layout, for example) moves the peak down. In a sizing sweep at slow, 33 fF more at out raised the 3494 code by about 3% and lowered the 4493 code by about 2%. The decap is four 45 um x 45 um cap_cmim (3 pF each, 12 pF in all) and holds no MOS capacitor.

Interface loads
---------------

The loads are the charge each input draws over its edge, divided by VDD, so they include the Miller charge. They come from bench/blocks/driver.sp on the schematic netlists.

==========  ==========  ========  ==========
input       slow (fF)   typ (fF)  fast (fF)
==========  ==========  ========  ==========
ph1         13 to 15    14 to 16  16 to 18
en_fast     107         129       142
mask        70          76        82
==========  ==========  ========  ==========

The en_fast load is dominated by the two stacked 40 um NMOS of the window buffer, and the MASK load by the footer. The ph1 load is given over the three ring rates.

Block run
---------

bench/blocks/driver.sp drives the real predriver, driver, DC block and decap from stand-in sources. Three pulse sources at a ring-rate parameter feed 4 um / 2 um inverters, which give the phases 120 degrees apart, three ring periods long, starting from the idle state (ph1 low, ph2 low, ph3 high). MASK and en_fast come from pulse sources through 16 um / 8 um inverters. Both rise 100 ps before the first ring edge. MASK falls five ring half-periods after that edge, and en_fast falls two carrier cycles later. The stand-ins run from their own ideal rail. The blocks see the bench network, which is 0.5 ohm from the supply, 2.5 nH with 6.3 ohm from vdd to out, and 80 fF with 50 ohm on rf.

The deck includes hdr.spice, ../../build/netlist/{predriver,dcblock,decap}.spice and the driver's extraction ../../build/extracted/driver.spice, and it takes the shared spectrum script through its ``*@ spectrum`` line. It loops over the ring rates 1.165, 1.331 and 1.498 GHz and prints, for each, the load's peak-to-peak voltage over the burst, vgd_max (largest out minus win over the whole run), vds_max (largest out minus x, the cascodes' drain-source voltage, over the whole run), the energy drawn through the coil and by the predriver from 0.1 ns before EN to 1.5 ns after STOP, the VDD droop, the en_fast to win delay at half VDD, the input loads and the burst's spectral peak. An AC run before the loop gives the peak of the network's transimpedance from out to rf with the driver idle. A last run of 106 ns gives idle power as the mean over the final 50 ns. A failed measure prints a line, and the run then ends with "failed measures".

Run it at one corner with::

    make driver-block CORNER=slow

The target writes build/driver-CORNER, with the corner header, the kit's .spiceinit, the deck with the spectrum script pasted in, and driver.log.

Results
-------

Every figure below comes from ``make driver-block`` at the corner named, at the revision that added vds_max to bench/blocks/driver.sp, on the schematic (transistor-level) netlists with the driver's estimated wire loads, in ngspice 45. Energies are per burst on the default burst length, and the spectral peak is that of the load voltage over the burst window. vgd and vds are vgd_max and vds_max.

Typical (tt, 1.20 V, 27 C). The network peaks at 4.68 GHz with 71.4 ohm.

=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========
ring GHz   code   vpp (V)   vgd (V)   vds (V)   driver (pJ)  predriver (pJ)  droop (mV)  window (ps)  peak (GHz)
=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========
1.165      3494   1.034     1.26      1.48      19.1         6.3             11.1        106          3.518
1.331      3994   1.114     1.26      1.41      15.9         6.2             9.8         106          3.995
1.498      4493   1.077     1.26      1.32      14.2         6.2             8.7         106          4.472
=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========

Slow (ss, 1.08 V, 85 C). The network peaks at 4.60 GHz with 68.7 ohm.

=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========
ring GHz   code   vpp (V)   vgd (V)   vds (V)   driver (pJ)  predriver (pJ)  droop (mV)  window (ps)  peak (GHz)
=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========
1.165      3494   0.545     1.15      1.04      9.4          4.5             6.1         165          3.511
1.331      3994   0.554     1.15      1.04      8.0          4.4             5.6         165          3.991
1.498      4493   0.504     1.15      1.04      7.2          4.3             5.3         165          4.479
=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========

Slow and cold (ss, 1.08 V, -20 C). The network peaks at 4.59 GHz with 68.8 ohm.

=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========
ring GHz   code   vpp (V)   vgd (V)   vds (V)   driver (pJ)  predriver (pJ)  droop (mV)  window (ps)  peak (GHz)
=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========
1.165      3494   0.585     1.16      1.06      9.3          4.5             6.4         166          3.515
1.331      3994   0.599     1.16      1.06      7.8          4.4             5.8         166          3.994
1.498      4493   0.557     1.16      1.06      6.9          4.3             5.5         166          4.479
=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========

Fast (ff, 1.32 V, -20 C). The network peaks at 4.79 GHz with 74.5 ohm.

=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========
ring GHz   code   vpp (V)   vgd (V)   vds (V)   driver (pJ)  predriver (pJ)  droop (mV)  window (ps)  peak (GHz)
=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========
1.165      3494   1.514     1.62      2.05      28.8         8.4             15.3        72           3.515
1.331      3994   1.636     1.50      1.92      23.6         8.4             14.0        72           3.995
1.498      4493   1.594     1.42      1.84      21.3         8.3             12.9        72           4.472
=========  =====  ========  ========  ========  ===========  ==============  ==========  ===========  ==========

At slow and slow_cold vgd_max and vds_max come at the start or the end of the burst, so they are the same on every code. At fast they come during the burst and are largest on the 3494 code. The stack acts as a switch there and holds out near 0.2 V while the coil current ramps for the whole overlap of the two g nets, to about 34 mA. When the window closes, out rises to 2.96 V. The shared node x then rests at win minus a threshold, 0.91 V against 1.34 V, so vds_max exceeds vgd_max by about 0.43 V and is above the project's 1.65 V on every code at fast. The -10 dB bandwidth of the burst is 640 to 950 MHz, and the larger spectral line at a third or two thirds of the peak is 20 to 26 dB down at these four corners, with the weakest case at slow on the 4493 code.

Idle power, taken about 50 to 100 ns after STOP, is under 0.001 uW for the driver at every corner (0.0003 uW at typical) and 0.135 uW for the predriver at typical. It falls slowly after a burst, because the stack midpoints (the header and footer rails and the window buffer's stack nodes) are kicked beyond the rails by their gates' coupling when the burst ends and then relax through subthreshold current. At typical the predriver drew 225 nA 40 ns after STOP, 94 nA after 100 ns and 50 nA after 200 ns, so a bench that reads idle power sooner after a burst reads more.

The whole transmitter was run with this driver by ``signoff sim signoff/doorpulse.toml BENCH --corner CORNER`` on the schematics.

==========  ==========  ========  ===========  ============  ==========
bench       corner      vpp (V)   vgd (V)      t_half (ns)   bw10 (MHz)
==========  ==========  ========  ===========  ============  ==========
chan3494    slow        0.506     1.14         1.26          588
chan4493    slow        0.513     1.14         1.22          641
chan3494    slow_cold   0.536     1.15         1.26          587
chan3994    fast        0.997     1.39         0.55          807
==========  ==========  ========  ===========  ============  ==========

The chan3994 run at fast missed its frequency by 637 MHz (330 to 1064 MHz over its five mismatch samples), so its row is not a figure for the 3994 code (see below). These runs predate the 56 um window PMOS. With it, chan3494 at slow gave 0.497 V (design notes, Joining the front end and the driver).

The cascode stress in the whole transmitter was run by ``make whole-chanNNNN CORNER=CORNER``, with the chan benches that print vds_max and take the worse of a rising and a falling data edge. These runs simulate the driver's schematic without wire loads.

==========  ==========  ========  ========  ========  ============  ===========
bench       corner      vpp (V)   vgd (V)   vds (V)   t_half (ns)   error (MHz)
==========  ==========  ========  ========  ========  ============  ===========
chan3494    fast        1.304     1.47      1.91      0.596         15.6
chan3994    fast        1.319     1.46      1.89      0.587         9.4
chan4493    fast        1.480     1.36      1.74      0.578         14.2
chan3494    typical     0.883     1.25      1.40      0.809         3.6
==========  ==========  ========  ========  ========  ============  ===========

The prf bench at typical gives 27.9 pJ a burst (0.279 mW at 10 Mpulse/s) for the whole transmitter.

The corner crossings (ff at 1.08 V and 85 C, ss at 1.32 V and -20 C, typical transistors with both passive corners) have not been run on this revision of the driver.

Targets not met
---------------

* vds_max at fast is 1.91, 1.89 and 1.74 V on the 3494, 3994 and 4493 codes in the whole transmitter, above the project's 1.65 V, while vgd_max stays below it. Three ways of limiting the drive at fast were run, and each lost too much swing at slow or left vds_max above the limit (design notes, Driver stress at the fast corner).
* The load swing at slow is 0.506 V on the 3494 code and 0.513 V on the 4493 code in the whole transmitter, above the specification's 0.5 V but short of the 0.53 V that leaves room for the extracted driver. The driver's supply energy at typical and vgd_max at fast on the 3494 code (1.62 V) both sit at their limits, so neither a wider slice nor a higher drain load fits. The slice current at slow is set by the g edges, which take about as long as the slice window there.
* chan3994 at fast settles on a wrong code. At f = 128 every capacitor band puts the carrier above 5 GHz at fast, and the coarse step of the code search got no measurable spectrum from bands 2 to 4 (a -10 dB edge above 6 GHz), so it chose band 0 and ended 637 MHz from the channel. The network peak at fast moved from 4.53 GHz to 4.78 GHz with the narrower cascodes, which by an estimate of the network alone raises its gain from 5.5 to 6 GHz by about 8%. That may be why the coarse step now fails, but the search has not been rerun with the old network to confirm it. About 45 fF of MIM at out would put the peak back near 4.53 GHz, at about 2 to 3% of the slow swing on the 4493 code. This has not been run.
* At typical on the 3994 code the driver draws 15.9 pJ against its 12 pJ line and the predriver 6.2 pJ against its 4 pJ line. The driver is sized for the slow corner, where the load swing is about half of typical.
* The window follows en_fast in 165 ps at slow against 150 ps. In this bench it is still up before the first slice current, which at slow starts about 300 ps after en_fast.
* The phase load is 14 to 16 fF at typical, slightly over 15 fF.
* At slow the first slice pulse (g3 with g1) is weak. ph3 rests high, so g3 rises on MASK alone, and the path through the footer and the header does not bring g3 fully high before ph3 falls a sixth of a ring period after the first ring edge. g3 reaches about 0.5 V, so the burst at slow starts about one carrier cycle late unless MASK arrives earlier than 100 ps before the first ring edge.

Predriver, driver, DC block and decap
=====================================

The predriver gates each ring phase with MASK and drives the slice gates of the stacked driver, and it buffers en_fast into the cascode window. The driver's three slice groups pull current from the coil while two adjacent gates are high, so the drain current runs at three times the ring rate. A 0.50 pF MIM DC block couples the drain to the pad and antenna, and four MIM capacitors decouple VDD.

Predriver
---------

Each phase goes through two stages. The first is a NAND of the phase and MASK, whose MASK device is a shared footer of two stacked 24 um NMOS. Two are stacked because ph3 rests high, so the phase device of NAND 3 is on in idle. The second stage is an inverter whose pull-up runs through a shared 240 um PMOS header, gated by an internal inverse of MASK. Only one g net rises at a time, so one header serves all three stages. In idle MASK is low, every n node is held high by a 1 um PMOS on MASK, and every g net is low.

The phase devices of the NAND are 4 um PMOS and 4.5 um NMOS, which keeps the phase load near 15 fF. The pull-up is left weaker than the pull-down on purpose, so each g net rises early and falls late and stays high for a little more than half the ring period. At the slow corner the g edges take about as long as a slice window (111 ps on the 4493 code), and in the sizing runs equal rise and fall delays gave about a third less swing there. The cost is supply energy at typical and fast, where the edges are sharp and adjacent slices overlap.

The window buffer is two inverters. The first has its NMOS stacked (2 x 16 um) and the second its PMOS stacked (2 x 64 um), so both idle paths hold two off devices. win rises with en_fast and falls at STOP, and only the rising edge is timed.

Driver
------

Each slice is a 96 um thin-oxide cascode on win above two 104 um NMOS on g_k (upper) and g_k+1 (lower), all at L = 0.13 um with 4 um fingers. The lower device closes the slice, so the window starts on the device whose source sits at VSS. The cascode width sets most of the drain capacitance. Widening it beyond 96 um moved the network peak down without adding swing. The lower width sets the slice current at the slow corner and the gate energy everywhere. The driver carries estimated wire loads of 3 fF on each x and y node and 40 fF on out for the drain bus, coil feed and DC block bottom plate.

DC block and decap
------------------

The DC block is one 18.3 um x 18.3 um cap_cmim (0.50 pF at typical), with its bottom plate on out. With about 0.18 pF at out besides the block, the coil and block peak near 4.4 GHz, which tilts the gain toward the 4493 code, whose slice windows are shortest. The block sits at the low end of its 0.5 to 2 pF range. The decap is four 45 um x 45 um cap_cmim (3 pF each, 12 pF in all) and holds no MOS capacitor.

Interface loads
---------------

The loads are the charge each input draws over its edge, divided by VDD, so they include the Miller charge. They come from bench/blocks/driver.sp on the schematic netlists.

==========  ==========  ========  ==========
input       slow (fF)   typ (fF)  fast (fF)
==========  ==========  ========  ==========
ph1         13 to 15    15 to 17  16 to 18
en_fast     55          60        65
mask        141         173       194
==========  ==========  ========  ==========

The MASK load is dominated by the footer and the inverter that drives the 240 um header. The mask generator's output stage must be sized for it.

Block run
---------

bench/blocks/driver.sp drives the real predriver, driver, DC block and decap from stand-in sources. Three pulse sources at a ring-rate parameter feed 4 um / 2 um inverters, which give the phases 120 degrees apart, three ring periods long, starting from the idle state (ph1 low, ph2 low, ph3 high). MASK and en_fast come from pulse sources through 16 um / 8 um inverters. Both rise 100 ps before the first ring edge. MASK falls five ring half-periods after that edge, and en_fast falls two carrier cycles later. The stand-ins run from their own ideal rail. The blocks see the bench network, which is 0.5 ohm from the supply, 2.5 nH with 6.3 ohm from vdd to out, and 80 fF with 50 ohm on rf.

The deck includes hdr.spice and ../../build/netlist/{predriver,driver,dcblock,decap}.spice, and it takes the shared spectrum script through its ``*@ spectrum`` line. It loops over the ring rates 1.165, 1.331 and 1.498 GHz and prints, for each, the load's peak-to-peak voltage over the burst, vgd_max (largest out minus win over the whole run), the energy drawn through the coil and by the predriver from 0.1 ns before EN to 1.5 ns after STOP, the VDD droop, the en_fast to win delay at half VDD, the input loads and the burst's spectral peak. An AC run before the loop gives the peak of the network's transimpedance from out to rf with the driver idle. A last run of 106 ns gives idle power as the mean over the final 50 ns. A failed measure prints a line, and the run then ends with "failed measures".

Run it at one corner with::

    make driver-block CORNER=slow

The target writes build/driver-CORNER, with the corner header, the kit's .spiceinit, the deck with the spectrum script pasted in, and driver.log.

Results
-------

Every figure below comes from bench/blocks/driver.sp on the schematic (transistor-level) netlists in ngspice 45, at the corner named. Energies are per burst on the default burst length, and the spectral peak is that of the load voltage over the burst window.

Typical (tt, 1.20 V, 27 C). The network peaks at 4.42 GHz with 71.7 ohm.

=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============
ring GHz   code   vpp (V)   vgd (V)   driver (pJ)  predriver (pJ)  droop (mV)  window (ps)  peak (GHz)
=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============
1.165      3494   1.054     1.26      19.2         7.2             10.7        116          3.504
1.331      3994   1.023     1.26      16.1         7.1             9.5         116          3.974
1.498      4493   0.932     1.27      14.1         6.9             8.5         116          4.452
=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============

Slow (ss, 1.08 V, 85 C). The network peaks at 4.33 GHz with 68.7 ohm.

=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============
ring GHz   code   vpp (V)   vgd (V)   driver (pJ)  predriver (pJ)  droop (mV)  window (ps)  peak (GHz)
=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============
1.165      3494   0.536     1.14      8.8          5.0             6.0         181          3.503
1.331      3994   0.506     1.14      7.2          4.8             5.3         181          3.977
1.498      4493   0.452     1.14      6.5          4.7             5.2         181          4.456
=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============

Fast (ff, 1.32 V, -20 C). The network peaks at 4.53 GHz with 74.9 ohm.

=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============
ring GHz   code   vpp (V)   vgd (V)   driver (pJ)  predriver (pJ)  droop (mV)  window (ps)  peak (GHz)
=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============
1.165      3494   1.603     1.58      29.3         9.5             14.9        80           3.500
1.331      3994   1.538     1.42      25.2         9.5             13.9        80           3.973
1.498      4493   1.453     1.46      23.1         9.4             12.9        80           4.446
=========  =====  ========  ========  ===========  ==============  ==========  ===========  =============

The largest vgd_max at fast comes during the burst on the 3494 code, at a crest of out, while win is lifted above VDD by the cascodes' gate-drain capacitance. It stays under 1.65 V by 70 mV. The -10 dB bandwidth of the burst is 640 to 960 MHz and the larger spectral line at a third or two thirds of the peak is 17 to 25 dB down at these three corners, with the weakest case at slow on the 4493 code.

Idle power, taken about 50 to 100 ns after STOP, is 0.0004 uW for the driver and 0.147 uW for the predriver at typical. It falls slowly after a burst, because the stack midpoints (the header and footer rails and the window buffer's stack nodes) are kicked beyond the rails by their gates' coupling when the burst ends and then relax through subthreshold current. At typical the predriver drew 225 nA 40 ns after STOP, 94 nA after 100 ns and 50 nA after 200 ns, so a bench that reads idle power sooner after a burst reads more.

The corner crossings were run once with the same deck. vpp is listed for the 3494, 3994 and 4493 codes, energies for the 3994 code.

============================  =====================  =======  ===========  ==============  ==========  =============
corner                        vpp (V)                vgd (V)  driver (pJ)  predriver (pJ)  droop (mV)  idle pre (uW)
============================  =====================  =======  ===========  ==============  ==========  =============
slow_cold (ss 1.08 V -20 C)   0.562 / 0.528 / 0.466  1.15     6.8          4.8             6.2         0.090
ff_lv_hot (ff 1.08 V 85 C)    0.815 / 0.811 / 0.753  1.13     11.7         6.0             8.8         0.324
ss_hv_cold (ss 1.32 V -20 C)  1.318 / 1.257 / 1.149  1.41     21.5         8.4             12.6        0.128
tt_rwcs (tt, passives wcs)    1.064 / 1.018 / 0.924  1.27     16.3         7.1             10.5        0.147
tt_rbcs (tt, passives bcs)    1.033 / 1.019 / 0.939  1.27     15.8         7.1             10.9        0.147
============================  =====================  =======  ===========  ==============  ==========  =============

Targets not met
---------------

* The load swing at slow is 0.452 V on the 4493 code (0.466 V at slow_cold), under the 0.5 V limit, and 0.506 V on the 3994 code, short of the 0.6 V aim. The g edges at 1.08 V and 85 C take about as long as the 111 ps slice window, and the NAND cannot be made stronger within the 15 fF phase load.
* At typical on the 3994 code the driver draws 16.1 pJ against its 12 pJ line and the predriver 7.1 pJ against its 4 pJ line. The 22 pJ sum leaves about 8 pJ of the specification's 30 pJ burst for the other blocks. The driver is sized for the slow corner, where the load swing is about half of typical, and by estimate the three g nets alone take about 4 pJ at 104 um.
* The window follows en_fast in 181 ps at slow against 150 ps. In this bench it is still up before the first slice current, which at slow starts about 300 ps after en_fast.
* The phase load is 15 to 17 fF at typical, slightly over 15 fF.
* At slow the first slice pulse (g3 with g1) is weak. ph3 rests high, so g3 rises on MASK alone, and the path through the footer and the header does not bring g3 fully high before ph3 falls a sixth of a ring period after the first ring edge. g3 reaches about 0.5 V, so the burst at slow starts about one carrier cycle late unless MASK arrives earlier than 100 ps before the first ring edge.

DCO
===

The DCO is a three-stage ring at one third of the carrier. Each stage is an inverter whose pull-down is starved by a current DAC tail and whose pull-up is fast and unstarved. The ring nodes therefore rise quickly and fall on a linear ramp. A half-scale twin of each stage sets the falling edge of its phase, so the phases keep a duty near 50% although the ring stages are asymmetric. The spice/dco.spice assembly joins three leaf cells: dco_ring, dco_caps and dco_dac.

Ring
----

Stage k drives ring_k from ring_k+1, so the rising edges of ring1, ring2 and ring3 follow each other by a third of the ring period. The pull-up is two 24 um enable PMOS on en_fast_b above a 9 um input PMOS. The pull-down is a 4 um input NMOS and a 12 um enable NMOS on en_fast above the DAC tail. The PMOS enables are needed twice, because ring1 rests low while its input rests low, so its input device is on in idle.

A ring node falls only until the next stage trips, and the trip is referenced to VDD by the next input PMOS. A node that ramps from VDD and is then pulled up again is high for about two thirds of the period at any buffer threshold. Buffering the ring nodes alone would give phases near 65% duty, and the predriver's slice windows would then fill most of each carrier cycle. The twins remove this.

Twins and phases
----------------

Twin k is a copy of stage k at half size on the same input, with half-size capacitor units and its own DAC tail (tail4, shared by the three twins, whose ramps never overlap). Its node rises together with ring_k and ramps at twice the rate, so it reaches the trip level at half the period. A detector with a strong PMOS and a 0.2 um NMOS sees that trip, and a kicker then pulls the twin to VSS. The detector is cleared while the previous twin is high. The phase buffer is two gated inverters from the twin, so both phase edges come from sharp twin edges.

Each ring node also has a 0.7 um kicker stack, gated by its follower and its input. It ends the ramp once the follower has risen. Without it the ring nodes swing only from about 0.5 V to VDD at the fast corner, and the twins misfire.

In idle ring1, ring2, twin1 and twin2 are held low and ring3 and twin3 high by stacked 0.3 um presets on en_fast_b and en_fast. Every node also carries an unused preset stack of the other kind, with its gates tied off, so that the three stages see equal loads. ph1 and ph2 rest low and ph3 high, so the first phase edge after en_fast rises is a rise of ph1. Every buffer, detector and phase node has a stacked hold of the same form. en_slow and en_slow_b are not used, because the DAC has no enable of its own and its tails are cut by the ring's en_fast devices.

DAC
---

iref flows into a 0.15 um x 4 um diode. Each of the four tails has a 6 um base unit and eight binary units at L = 0.5 um, each behind an NMOS switch on its f pin. The bit widths were set from a DC sweep so that the steps at codes 31, 63 and 127 stay within 1.3 LSB. At typical and 0.3 V on the tail, the base gives 177 uA and code 255 gives 996 uA, about 3.2 uA per LSB.

The bias node carries two MIM capacitors, Cbias (9.8 um x 9.8 um) to VSS and Cpush (10 um x 10 um) to VDD, besides the gates of the tails, about 1 pF in all. The diode sets the DC level with an estimated time constant of about 100 ns, so above about 1 MHz the bias follows VDD by the capacitive ratio, 0.15 at typical. The tail current then rises with VDD during a burst and under 100 MHz ripple, while iref still sets it between bursts. The ratio was chosen for d(ln I)/d(ln VDD) = 1 at typical. Cpush carries no DC current, so the DAC still draws nothing from VDD in idle, and the bias, once iref has charged it after power-up, stays present between bursts, so no node settles when en_fast rises. For this the DAC has its own vdd pin, the last in its port list.

The supply tracking at the 3994 MHz code, with the tails held at 0.4 V and 100 MHz on the supply, from bench/blocks/dco_pushing.sp:

===========  =====================
corner       d(ln I)/d(ln VDD)
===========  =====================
typical      1.02
slow         0.57
fast         1.38
slow_cold    0.86
===========  =====================

The spread follows gm/I of the tail devices, which changes with temperature and process while the capacitive ratio does not. After a burst the bias relaxes back to its DC level through the diode, and the displacement current in Cpush shows at the DCO supply pin as a few tens of nA flowing back into the supply, decaying with the same time constant.

Coarse bank
-----------

Each ring node has four 2.4 um x 2.4 um cap_cmim units (about 9 fF) behind 0.5 um NMOS switches, and each twin node four 1.7 um units behind 0.3 um switches. c0 to c3 switch one unit on every node at a time.

Results
-------

All figures come from the schematic netlists of dco_ring, dco_caps and dco_dac with the predriver as load (mask and en_fast tied high, 0.2 pF on each slice gate, 0.3 pF on win, 10 fF on each phase for the mask generator), the core decap, and codes through 1 kohm. The slow, fast and slow_cold columns below were run with the supply-tracking DAC. The typical column of the range table and the table of other figures come from the same benches with the constant-current DAC, whose DC bias was the same.

Carrier (3 times the ring rate) at the band ends, from bench/blocks/dco_range.sp, in GHz:

=====  ==============  ==============  ===============  ==============
c      typical         slow            fast             slow_cold
=====  ==============  ==============  ===============  ==============
0      5.03 to 7.35    3.54 to 4.79    7.01 to 10.67    3.37 to 4.74
1      4.17 to 6.47    2.99 to 4.16    5.70 to 9.51     2.84 to 4.11
2      3.52 to 5.75    2.57 to 3.66    4.64 to 8.52     2.45 to 3.61
3      3.03 to 5.15    2.25 to 3.25    3.86 to 7.68     2.15 to 3.21
4      2.66 to 4.66    2.00 to 2.92    3.28 to 6.98     1.91 to 2.88
=====  ==============  ==============  ===============  ==============

The lower value is f = 0 and the upper f = 255. C = 0 with f = 255 reaches 4.79 GHz at slow and 4.74 GHz at slow_cold (at least 4.60 required), and C = 4 with f = 0 gives 3.28 GHz at fast (at most 3.40). Adjacent bands overlap by 50% to 67% of a band at slow and by more at the other corners.

Supply pushing at the code nearest 3993.6 MHz, with a 30 mV supply step during the burst, from bench/blocks/dco_pushing.sp. The last column is the pushing of the previous revision, whose DAC held a constant current:

===========  ========  =============  ===============  ===========  ==================
corner       code      carrier (GHz)  pushing (GHz/V)  LSB (MHz)    constant current
===========  ========  =============  ===============  ===========  ==================
typical      c4 f94    3.984          +6.65            11.4         +5.97
slow         c1 f168   3.992          +8.81            3.4          +8.61
fast         c4 f20    3.961          +5.20            65.8         +3.84
slow_cold    c1 f187   3.993          +10.79           1.3          +10.49
===========  ========  =============  ===============  ===========  ==================

The LSB column is the carrier change from f to f + 1, measured over ten ring periods, so steps below about 5 MHz are at the resolution of the measurement.

Other figures at the 3994 MHz codes, from a short deck with the same bench around the same netlists (7 ns, ring nodes saved):

====================================  ========  ========  ========
figure                                typical   slow      fast
====================================  ========  ========  ========
ph1 duty                              0.478     0.506     0.431
ph2 and ph3 lag, parts of a period    0.333     0.334     0.333
rising-edge share of the period       0.48      0.49      0.35
en_fast to first ph1 rise (ps)        287       395       197
====================================  ========  ========  ========

The rising-edge share adds the three delays from an input crossing VDD/2 downward to the output crossing VDD/2 upward. The three stage delays agree within 0.2 ps at each corner. The first ph1 rise after en_fast takes 373 to 471 ps at slow, 368 to 469 ps at slow_cold and 163 to 201 ps at fast over all band ends in dco_range.sp.

After a 4 ns burst at c = 2, f = 128, the DCO supply pin carries -0.015 uA at slow, -0.028 uA at slow_cold and +0.023 uA at fast, averaged 15 to 25 ns after en_fast falls. The negative values are the bias relaxing through Cpush. The phases rest at 0 V, 0 V and VDD at every corner run. The same burst takes 3.7 pJ at slow and slow_cold and 12.5 pJ at fast from the DCO pin (7.2 pJ at typical in the previous revision). A 10 ns stretch of ring takes 10 to 19 s of one core in dco_range.sp.

In the whole transmitter on the schematic, the ripple bench gives a shift of 299 MHz at slow_cold (291 MHz with the constant-current DAC, at most 80 allowed). chan3994 at typical gives an error of 3.4 MHz, 711 MHz of bandwidth, 0.99 V peak-to-peak, t_half of 0.85 ns and spurs 20.4 dB down, and the idle bench at typical gives 0.23 uW.

en_fast drives 110 um and en_fast_b 212 um of gate in dco_ring, so the EN buffers of the oneshot must be sized for about 0.15 pF and 0.3 pF.

Off capacitor plates
--------------------

The lower plate of an off capacitor unit has no DC path, because its switch is off and the plate sees only the switch's drain junction. The plate follows its ring or twin node through the unit and keeps its charge between bursts, so the nodes that rest at a preset carry plates that do not.

bench/blocks/dco_plates.sp runs the DCO with the loads of dco_range.sp at C = 3 and F = 128, so unit 3 is off on every node (plates b03 to b53 in dco_caps). en_fast gives a 4 ns burst from the operating point, a 10 ns sleep, a second burst, a 1 us sleep and a third burst, with a time step of at most 20 ps. You start it with ``make dco-plates CORNER=typical``, and the target fails if a measure fails. The figures below come from that run and the same run at slow_cold, both on the schematic netlists. Every plate starts within 1 nV of VSS.

Off plate voltages over the three bursts, in V:

=======  ===========  ======  =======  ==================  =================
plate    corner       lowest  highest  end of 10 ns sleep  end of 1 us sleep
=======  ===========  ======  =======  ==================  =================
ring1    typical      -0.06   1.14     0.00                0.00
ring2    typical      -0.03   1.14     0.00                0.00
ring3    typical      -0.66   0.73     0.69                0.72
twin1    typical      -0.01   1.14     0.00                0.00
twin2    typical      -0.15   1.14     0.00                0.00
twin3    typical      -0.70   0.78     0.73                0.76
ring1    slow_cold    -0.04   1.05     0.00                0.00
ring2    slow_cold    0.00    1.04     0.00                0.00
ring3    slow_cold    -0.70   0.64     0.54                0.57
twin1    slow_cold    -0.09   1.05     0.00                0.00
twin2    slow_cold    -0.01   1.05     0.00                0.00
twin3    slow_cold    -0.72   0.64     0.55                0.58
=======  ===========  ======  =======  ==================  =================

Carrier (3 times the ring rate) of the first ring period of each burst, from the first two ph1 rises after en_fast, in MHz:

=========================================  ========  ===========
burst                                      typical   slow_cold
=========================================  ========  ===========
burst 1, from the operating point          4558      2944
burst 2, after a 10 ns sleep               4570      2964
burst 3, after a 1 us sleep                4573      2962
burst 1 settled, ph1 rises 2 to 4          4643      2974
=========================================  ========  ===========

The plates on ring3 and twin3, which rest high, fall 0.66 to 0.72 V below VSS on the first fall of their node and forward-bias the switch's drain junction. They then rest at 0.54 to 0.76 V and are still there after the 1 us sleep, and the highest values come at the end of the third burst. The plates on the nodes that rest low return to VSS. The first period after a sleep is 12 to 19 MHz above the first period from the operating point, so the start of a burst depends on the bursts before it by 0.3% to 0.6% of the carrier.

The fix is a defined rest level for each off plate that follows its node's rest level, with two off devices in every idle path. It waits for the redesign of the ring, and the bank is unchanged until then.

Open points
-----------

The pushing is positive at every corner, +5.2 to +10.8 GHz/V against a target of 1 GHz/V and about 2.7 GHz/V for the ripple row. Each ring node rises while its input falls on the starved ramp, so every edge is limited by the slope of the previous node and the unstarved share of the period stays near one half. The starved ramp ends at a trip that sits a fixed voltage below VDD, so its length does not grow with the supply, while the rising edges get faster as VDD rises. The supply-tracking DAC adds to this, as expected. Three changes of the ring were tried and are described in the design notes (DCO supply tracking). The last of them, a precharged ramp with a latch per stage, brought the pushing to +1.6 GHz/V at typical, but it took 4.4 pJ in the first 2 ns of a burst at a 2.8 GHz carrier, against 3.2 pJ for this ring at 4.0 GHz, and it was stopped before its range was run at the other corners. The ring is therefore unchanged.

The first ph1 edge comes 287 ps after en_fast at typical and 395 ps at slow, against about 100 ps. About 130 ps at slow goes to the wide enable PMOS and the charge of the internal stack nodes, and the rest to the twin and two buffer stages.

The LSB at the fast corner's 3994 MHz code is 66 MHz against 40 MHz, because that code sits near the bottom of band 4. A larger base unit with larger capacitor units would move it up the band, at the cost of more energy per burst.

The DCO draws 7.2 pJ in a 4 ns burst at typical, about 3.6 pJ for a 2 ns burst, against the 2 pJ line for ring, DAC and capacitor switches.

Block runs
----------

bench/blocks/dco_range.sp prints the carrier and the first ph1 delay at both ends of every band, the two required range figures, and the idle current and burst energy. bench/blocks/dco_pushing.sp searches the band at f = 128 and bisects f for 3993.6 MHz, steps the supply by 30 mV at 6 ns into the burst, and prints the pushing and the single LSB step. It then runs a second DAC on its own supply at the found code, with its tails held at 0.4 V, and prints its supply tracking as pushing_dac_ratio. Both decks are run from a folder two levels below the repository root that holds hdr.spice from tools/corner_header.tcl and the kit's .spiceinit. At some corners the band search misses the sixth ph1 rise in the lowest bands and logs a failed measure, and those bands are skipped.

Edge spacing
============

Every DATA edge sets the oneshot's enable latch, and the latch stays set until STOP or the backstop clears it. The reset wins over the set network, so an edge that arrives while EN is high, or while STOP still holds the reset, cannot set the latch again. The transmitter therefore has a dead time after each edge, during which further edges are dropped.

You can measure it on the whole transmitter with::

    make edge-spacing CORNER=slow

The run uses the function bench's code (C = 2, F = 128, MW = 10) and the bench surroundings, with DATA fed through the fixture's 100 ohm. It sends a rising DATA edge (100 ps) at 2 ns and a falling edge 300 ps, 1, 2, 3, 4, 5, 6 or 8 ns later, one 30 ns transient for each spacing, all from the same idle start (alterparam and reset). The 300 ps case is a glitch on DATA. The driver is simulated as its Magic extraction and every other block as its xschem schematic.

A burst is a group of load samples above 0.1 V, and two groups belong to separate bursts when at least 0.5 ns without such a sample lies between them. A burst's length runs from its first to its last sample above 0.1 V. For each spacing the run prints the number of bursts, the start and length of each burst, every en_fast pulse, the en_fast voltage at the end of the run and the largest load voltage over the last 5 ns. The target fails with "edge_spacing: a case was not measured" when a transient stops early or a case is missing.

Results
-------

Times are from the 50% point of the edge named. The first burst follows the rising edge and the second burst the falling edge. The figures come from ``make edge-spacing CORNER=slow``, ``CORNER=typical`` and ``CORNER=fast`` at the revision that added the target.

=========================================  ===========  ===========  ===========
figure                                     slow         typical      fast
=========================================  ===========  ===========  ===========
en_fast rise after the first edge (ns)     0.23         0.17         0.13
en_fast fall after the first edge (ns)     4.49 - 4.66  2.94 - 3.05  2.05 - 2.09
first burst start after its edge (ns)      1.02         0.67         0.25
first burst length (ns)                    2.38         1.73         1.53
spacings whose second edge was dropped     0.3 to 4 ns  0.3 to 3 ns  0.3 to 2 ns
=========================================  ===========  ===========  ===========

The second burst, as its start after the second edge and its length, both in ns:

=======  ============  ============  ============
spacing  slow          typical       fast
=======  ============  ============  ============
3 ns     dropped       dropped       0.47 / 1.27
4 ns     dropped       0.68 / 1.69   0.47 / 1.31
5 ns     2.37 / 2.30   0.67 / 1.73   0.47 / 1.31
6 ns     1.11 / 2.29   0.67 / 1.74   0.47 / 1.31
8 ns     1.03 / 2.35   0.68 / 1.74   0.47 / 1.31
=======  ============  ============  ============

No burst was doubled, stretched or left running. In every case the number of bursts equals the number of en_fast pulses, and a dropped edge raised en_fast no second time. No second burst was more than 8 ps longer than the first edge's burst at its corner. en_fast ended below 0.03 mV, and the load stayed below 4 nV over the last 5 ns of every run.

Dead time
---------

The dead time is the en_fast pulse plus the reset that follows it. At typical an edge 3 ns after the previous one is dropped, and from 4 ns the second burst starts on time and is within 3% of its length at 8 ns spacing. At fast the line lies between 2 and 3 ns, and the 3 ns burst is again within 3% of its length at 8 ns.

At slow edges up to 4 ns are dropped. An edge 5 ns after the first, 0.47 ns after en_fast fell, still raises en_fast, but only 1.50 ns after the edge (0.27 ns at 8 ns spacing). Its burst is 2.30 ns long, within 3% of the 8 ns case, and starts 1.34 ns late. From 6 ns the slow burst is on time within 80 ps. STOP and reset_b were not saved in these runs, so the cause of the late start is taken from the schematic: the set network stays armed while the delayed DATA copy differs from DATA, so an edge that comes while the reset still holds sets the latch once the reset releases. An edge at the end of the dead time can thus give a late burst of full length, and it gave no shortened one in these runs.

At fast the rising edge's envelope passes 0.1 V 0.22 ns sooner after its edge than the falling edge's, while both bursts end about 1.78 ns after their edge. That is why the first burst is longer than the second at fast. The cause was not examined here.

These runs do not check the node levels after the bursts, which the idle bench does for a single burst, and they were not run at slow_cold.

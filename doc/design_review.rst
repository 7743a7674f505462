Design review
=============

The plan was reviewed before design work began. Each finding below has the case that fails without its fix, its severity, the fix that the design carries, and the test or run that covers it. "Pending" in the last column means that the run exists but its result is not yet recorded here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - chan4493 at slow, C = 0, full F: a ring at the carrier rate with starving, enable devices, capacitor switches and presets stays near 3 GHz
     - blocks tuning rows
     - the ring runs at a third of the carrier, three identical stages, and the driver's slice groups combine adjacent phases
     - ``make dco-range`` at slow, slow_cold and fast (doc/blocks/dco.rst)
   * - R2
     - chan3494 at slow: 13 FO4 of gates plus a wait for the first ring cycle give about 1.7 ns to half amplitude
     - blocks latency rows
     - a fast EN branch raises MASK and the cascode window beside the ring start, and the TSPC chain only ends the burst
     - latency rows of the chan benches at every corner, which also print the times of en_fast, the first ph1 rise, win and MASK after the DATA edge (t_en_ns, t_ring_ns, t_win_ns, t_mask_ns)
   * - R3
     - fast corner, 3494 code: a cascode gated by MASK sees the ringing tank at its drain with its gate grounded, above 1.65 V
     - breaks the 1.65 V stress rule
     - thin-oxide cascode whose gate stays high from EN to STOP, MASK gates the lower devices
     - vgd_max of every chan bench, held by the cascode_stress rows
   * - R4
     - chan4493 at slow: a TSPC chain at the carrier rate misses MASK and STOP, and the backstop gives an 8 ns burst
     - blocks bandwidth_4493
     - the chain counts ring half-periods, at most 1.6 GHz
     - ``make mask-window`` at slow and slow_cold from 1.0 to 1.6 GHz (doc/blocks/oneshot_mask.rst)
   * - R5
     - function at typical: the chain holds ones after STOP stops the ring, so the second edge gives no burst, and dynamic nodes drift to mid-rail in a long sleep
     - blocks function rows and idle power
     - a stacked preset on every TSPC and latch node on EN low, reset wins in the latch
     - idle bench from initial conditions opposite to every preset (node_error_mv), function bench at every corner
   * - R6
     - a 400 ns deck with no TMAX steps at TSTEP through idle time and takes up to an hour
     - blocks the CI time limits
     - every deck sets a TMAX, prf measures two periods, CI prints each bench's seconds
     - the CI log
   * - R7
     - ripple at slow_cold: only falling edges starved, rising edges push by about -1.7 per volt
     - blocks ripple_pushing at slow_cold
     - not yet achieved: the rising edges stay unstarved for about half of the period, and the DAC current follows VDD within a burst. Three ring changes were tried (doc/design_notes.rst, DCO supply tracking), and the ripple row stays pending
     - ``make dco-pushing`` at every corner (+5.2 to +10.8 GHz/V), ripple bench (136 to 287 MHz)
   * - R8
     - 12 carrier cycles at 3494 MHz give about 424 MHz of bandwidth
     - misses 500 MHz outside CI
     - MW selects 4.5 to 9 carrier cycles
     - ``make longest-burst``, chan3494 at typical with MW = 11: 567 MHz on the schematic
   * - R9
     - a 4.000 GHz sine gated for 2 ns peaks at 3.9905 GHz, not 4.000 GHz, because of the negative-frequency image
     - the spectrum test's answer was wrong
     - the known answer starts at 45 degrees (4.000 GHz, 738 MHz), with sine and cosine as two more cases
     - tests/cases/spectrum_burst45.sp, spectrum_burst_sine.sp, spectrum_burst_cosine.sp
   * - R10
     - the kit's bondpad model is empty, so no bench sees pad capacitance
     - bench load lacked the pad
     - 80 fF of pad capacitance before 50 ohm in every bench
     - bench/fixture.sp
   * - R11
     - prf at typical: 15 TSPC stages at the carrier rate take 3.1 pJ of clock energy
     - energy line missing
     - the chain runs at a third of the rate, and the budget has a phase distribution line
     - prf bench, energy_pj
   * - R12
     - chan3494 with a falling DATA edge at its searched code at slow: t_half 1.044 ns against 0.984 ns for the rising edge (``make whole-chan3494 CORNER=slow``, schematic), because the falling edge passes one more inverter in the oneshot
     - misses latency rows at slow on falling edges
     - every chan bench and the ripple bench run the best code on a rising and a falling edge and print the worse figure of the two (bench/worse.ctl). The latency rows that miss on the falling edge stand in signoff/pending with both figures
     - the chan and ripple benches at every corner, tests/cases/worse_first_then_second.sp and worse_second_then_first.sp
   * - R13
     - chan3494 at fast: out reaches 2.80 V, with 1.90 V from drain to source across the cascode, while vgd_max reads 1.47 V
     - cascode drain-source near the kit's breakdown
     - the chan benches print vds_max (largest out minus the cascode source x) beside vgd_max, and the drain_stress rows hold it to 1.65 V. Not yet achieved: three recorded ways of bounding the drive at fast (doc/design_notes.rst, Driver stress at the fast corner) each lost the slow swing or missed the limit, so the driver is drawn unchanged and the drain_stress rows stay pending with their figures
     - drain_stress_3494, drain_stress_3994 and drain_stress_4493 at every corner, tests/cases/burst_rising.sp and burst_falling.sp
   * - R14
     - the ripple bench computed each phase's operating point at the ripple's value at t = 0, so the DAC bias started away from its steady state by up to 4.5 mV
     - ripple figures off by up to about 40 MHz
     - the ripple starts at its mean at t = 0 and the data edge moves across its period in eighths, on both edges, each against its own ripple-free peak
     - ripple bench at every corner: 176, 242, 286 and 135 MHz at typical, slow, slow_cold and fast, against 178, 244, 287 and 136 MHz from one rising edge with the ripple started at its phase (the old figures on the schematic, the new ones with the driver extracted and every other block on its schematic)
   * - R15
     - typical, C = 3: the off units' plates on ring3 and twin3 fall 0.66 and 0.70 V below VSS on the first fall of their node, then rest near 0.7 V through a 1 us sleep
     - junction forward bias, nodes not at preset
     - none in this revision. A defined rest level for each off plate waits for the ring's redesign
     - ``make dco-plates`` (doc/blocks/dco.rst, Off capacitor plates)
   * - R16
     - any tuning row with 1 nH of package or grid in the supply, where the burst's charge rings the supply inside the burst
     - tuning unproven with a real supply path
     - the chan benches print vdd_min during the burst, and ``make supply-inductance`` runs chan3994 with 1 nH in series with the 0.5 ohm supply
     - ``make supply-inductance`` (doc/supply.rst)
   * - R17
     - ``make dco-pushing`` at typical: +5.97 GHz/V with a constant DAC current and +6.65 GHz/V with the tracking DAC, so ripple shifts 136 to 287 MHz against 80
     - blocks ripple_pushing at every corner
     - none in this revision. The ring's redesign (both edges starved, its own filtered or regulated rail) waits until the specification stands, and ripple_pushing stays pending
     - ``make dco-pushing``, ripple bench
   * - R18
     - ``make run`` on C = 2, F = 128 peaked at 5.13 GHz, the prf bench did not check that both bursts fired, and two size comments were wrong
     - README run off channel, small bench gaps
     - ``make run`` searches the 3994 MHz code first, the prf bench prints bursts and gives no power figure unless both fired, and the Rtimer and Mnis1 to Mnis3 comments give the real sizes
     - ``make run``, prf bench
   * - R19
     - chan3994 at slow, rising edge: en_fast 0.21 ns after the DATA edge, the first ph1 rise 0.72 ns, half amplitude 1.078 ns (falling edge 0.27, 0.78 and 1.138 ns)
     - blocks latency rows at slow and slow_cold
     - none in this revision. The ring's redesign must start its first phase within 100 ps of en_fast, and the latency rows stay pending with the ring's start figure
     - chan benches at every corner (t_en_ns, t_ring_ns)
   * - R20
     - the clean-clone CI run took 27.8 minutes before the model bench, whose whole-transmitter runs add to every corner
     - CI time at its limit before the model bench
     - the model bench simulates nine 5.5 ns whole-transmitter runs a corner with no code search, takes its ring figures from one DCO block deck, and its planted fault reruns only model_peak. The measurement tests now run beside sign-off instead of before it. The ripple bench is not cut in this revision
     - the CI log (bench seconds): the clean-clone run of "Rerun the tuning curves and the long train on the model with the curved ring law and the drain current's build-up" took 1716 s, with the model bench at 235 to 335 s a corner and the ripple bench still the longest, at 600 to 732 s
   * - R21
     - swing_3494 0.477 V and swing_4493 0.484 V at slow with the driver extracted, while at fast the cascode's drain-source voltage reaches 1.85 V
     - blocks swing rows at slow and stress rows at fast
     - none in this revision. A drive-strength code on a0 and a1 is planned, and the swing and drain_stress rows stay pending
     - chan benches at slow and fast
   * - R22
     - chan3994 at slow, MW = 10: MASK stays up 2.29 ns, about six ring half-periods where the code asks five
     - bursts 20% longer than the MW code says
     - none in this revision. The model sends the MW code's half-periods, so its burst is shorter than the transistors' by about one half-period. The spectral peak that model_peak compares does not depend on it
     - model bench (peak only); the burst's window count is not yet printed
   * - R23
     - DATA presents about 0.27 pF of gate capacitance by estimate, and an edge draws more charge. The benches drive it from 100 ohm with a 100 ps edge
     - bench easier than a real DATA driver; threatens latency rows
     - none in this revision
     - none yet
   * - R24
     - the idle bench's node_error_mv covers only latch and TSPC nodes, and no row holds it
     - presets of the ring and plates unchecked in CI
     - none in this revision
     - none yet
   * - R25
     - the 40 fF estimate on out was removed whole when the driver was drawn, though the extraction holds only the drain bus
     - out lost its wire-load estimate outside the drawn driver
     - none in this revision
     - none yet
   * - R26
     - the pending reason of latency_3494 blamed the falling edge's extra oneshot inverter, while the rising edge misses too and the cause is the ring's start
     - a pending reason names the wrong cause
     - each latency reason in signoff/pending gives the ring's start figure
     - signoff/pending against the chan benches' start times
   * - R27
     - datasheet gave DATA's load as a bare gate-width estimate, no new code search when the supply moves, no wait for the DAC bias after power-up
     - user underloads DATA, bursts off channel
     - datasheet states all three
     - none (documents)

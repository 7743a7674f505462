Datasheet runs
==============

The datasheet quotes the supply power of the transmitter as it sleeps after a burst, and the energy that each block draws from VDD during one burst. Both come from whole-transmitter runs outside sign-off, in the bench surroundings that every bench shares, on the 3994 MHz code that the search finds at typical (C = 4, F = 100, MW = 10). The driver is simulated as its Magic extraction from ``signoff extract`` (capacitance only) and every other block as its xschem schematic. You can run them with::

    make idle-temperatures
    make energy-by-block

Both decks include a copy of the top level that tools/meter_supplies.tcl writes from spice/doorpulse.spice into build/metered/doorpulse.spice. The copy puts a zero-volt source between vdd and the supply pin of each block and one between iref and the DCO, and it changes nothing else, so spice/doorpulse.spice stays the only description of the top level. The driver has no supply pin, and its supply current is the current of the coil, which feeds out from vdd in the bench.

A measure that fails, a run that ends early or a burst that never comes makes a deck print a line with "failed" and quit with status 1. The make target then prints the end of the log and stops.

Idle power
----------

``make idle-temperatures`` runs bench/src/sleep.sp (``make whole-sleep``) at four corners, in build/whole-sleep-CORNER. Each run starts from the preset state, sends one burst on a rising DATA edge at 2 ns and then sleeps until 10.13 us. The first 130 ns run at a TMAX of 50 ps, as in the idle bench. The run then stops, and it resumes with a TMAX of about 200 ns (a fiftieth of the run), because ngspice derives TMAX again on resume and the deck sets nostepsizelimit before it. Each run took 34 to 47 s of one core.

The deck prints the supply power (VDD times the supply current, so the 0.5 ohm source resistance is not counted) averaged over three windows, and the current and pin voltage of iref averaged over the last window:

=================  ====================================================
figure             window (time from the start of the run)
=================  ====================================================
power_100ns_uw     80 to 130 ns, as in the idle bench
power_9us_uw       8.13 to 9.13 us
power_10us_uw      9.13 to 10.13 us
iref_ua, iref_v    9.13 to 10.13 us
=================  ====================================================

Every figure in the table below comes from one run of ``make idle-temperatures`` at the revision "Add the idle-temperatures and energy-by-block runs on a metered copy of the top level", at the corner of its row (``make whole-sleep CORNER=corner``), with the driver extracted and every other block schematic. The corners are in tools/corner_header.tcl.

============  =======  =======  ===========  ========  ==========  ========  =========  ==========  ==========
corner        process  VDD (V)  temperature  passives  100 ns      9 us      10 us      iref (uA)   iref pin
                                                       (uW)        (uW)      (uW)                   (V)
============  =======  =======  ===========  ========  ==========  ========  =========  ==========  ==========
typical_cold  tt       1.20     -20 C        typ       0.287       0.0166    0.0163     1.000       0.587
typical       tt       1.20     27 C         typ       0.336       0.0267    0.0265     1.000       0.599
typical_hot   tt       1.20     85 C         typ       0.443       0.158     0.161      1.000       0.618
fast_hot      ff       1.32     85 C         bcs       1.11        1.06      1.06       1.000       0.536
============  =======  =======  ===========  ========  ==========  ========  =========  ==========  ==========

Note that the 100 ns figure still contains the stack midpoints and the DAC bias relaxing after the burst, so the 10 us figure is the settled leakage. With typical transistors the power falls between the two by a factor of 17.6 at -20 C, 12.7 at 27 C and 2.8 at 85 C. At fast_hot the leakage itself dominates, and the power falls by 5%. Between the 9 us and the 10 us window the power still changes by -2.0% at typical_cold, -0.9% at typical and +1.9% at typical_hot, and by less than 0.001% at fast_hot, so at typical_hot the leakage is still rising slowly at 10 us.

At typical the 100 ns figure agrees with the idle bench of sign-off (0.335 uW), which starts from initial conditions opposite to every preset. The settled leakage at typical is 0.0265 uW, against the specification's 2 uW.

The 1 uA reference enters at its own pin from the bench's ideal source, and no row counts it. The DAC holds the pin at 0.54 to 0.62 V, so the reference delivers 0.54 to 0.62 uW, which is more than the settled VDD leakage at every corner with typical transistors. The datasheet must list it beside the idle power.

The sleep takes steps of up to about 200 ns, and ngspice's avg uses the time points inside a window without interpolating at its edges. The two late windows can therefore start or end up to one step inside their nominal edges. The power changes by 2% or less over a microsecond there, so this moves those figures by well under 1%.

The log reports the stop at 130 ns as "doAnalyses: Too many iterations without convergence". That is the text of an earlier Newton failure that ngspice recovered from with a shorter step, which its error report prints in place of the pause. The next revision ("Stop the sleep run unless its burst part ran to the stop at 130 ns") makes the deck check that the burst part ended at the stop, and its rerun at typical (``make whole-sleep CORNER=typical SUFFIX=-guard``) printed the same figures to every digit.

Energy by block
---------------

``make energy-by-block`` runs bench/src/energy.sp (``make whole-energy``) at typical, in build/whole-energy-typical. One rising DATA edge starts at 0.5 ns, and the transient runs to 10.5 ns at a TMAX of 5 ps, as in the chan benches. Each block's energy is the integral of VDD times its meter current over a fixed window from 0.5 to 10.5 ns, which the deck prints as window_from_ns and window_to_ns. STOP rises 3.04 ns after the start of the window (stop_ns), and the largest load voltage in the last nanosecond of the window is 19 nV (tail_mv), so the window holds the whole burst, STOP and the ring-down. The run took 28 s of one core.

Every figure in the table below comes from one run of ``make energy-by-block`` at typical (tt, 1.20 V, 27 C, passives typ) at the revision "Add the idle-temperatures and energy-by-block runs on a metered copy of the top level", with the driver extracted and every other block schematic. The budget column is the energy budget of the architecture (doorpulse architecture, Budgets), for comparison only.

==============================================  ===============  ===========  ============
block                                           figure           energy (pJ)  budget (pJ)
==============================================  ===============  ===========  ============
driver, supply current through the coil         driver_pj        12.98        12
predriver                                       predriver_pj     6.65         4
DCO (ring, DAC and capacitor switches)          dco_pj           4.95         2
mask generator                                  mask_pj          0.75         2
oneshot                                         oneshot_pj       2.58         1.5
decap, net                                      decap_pj         0.0009
sum of the blocks                               total_pj         27.92        21.5
supply pin                                      supply_pj        27.92
==============================================  ===============  ===========  ============

The decap's net charge over the window is 0.74 fC (decap_charge_pc), so the supply has recharged it by the end of the window. The sum of the blocks agrees with the supply pin to 1e-7 (mismatch_pct), so no branch from vdd is left unmetered. The deck fails when the two differ by more than 3%. The total lies under the specification's 30 pJ a burst (0.3 mW at 10 Mpulse/s), and the prf bench of sign-off, which averages a rising and a falling edge over two 100 ns periods, gives 28.1 pJ a burst. The predriver, the DCO and the oneshot draw more than their budget lines, and the mask generator less.

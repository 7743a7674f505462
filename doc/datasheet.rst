doorpulse datasheet
===================

doorpulse is an impulse-radio UWB transmitter for IHP SG13G2, sized for the radio of a wearable ECG patch. Every edge on DATA, rising or falling, sends one carrier burst of about 2 ns on channel 1, 2 or 3 of IEEE 802.15.4a (3494.4, 3993.6 or 4492.8 MHz) into a 50 ohm antenna. Between bursts every node rests at a preset level and every path from VDD to VSS passes through two off transistors, so the transmitter draws only stacked leakage while the patch sleeps.

A three-stage current-starved ring runs at a third of the carrier. Four coarse capacitor units on every ring node (C) and an 8-bit current DAC (F) tune it. The driver's three slice groups each conduct while two adjacent ring phases are high, so the drain current runs at three times the ring rate into a 2.5 nH coil outside the core, and a MIM DC block matches the drain to the antenna. A TSPC mask generator counts ring half-periods and ends the burst.

.. image:: bursts_typical.png

One burst on each channel at typical, rising DATA edge at 0.5 ns, from ``make bursts`` (driver extracted, every other block schematic). Each run first searches its code as the chan benches do: C = 4, F = 46 (3.498 GHz, 0.87 V peak-to-peak), C = 4, F = 100 (3.994 GHz, 1.01 V) and C = 3, F = 110 (4.493 GHz, 1.01 V).

Block diagram
-------------

::

 data --> oneshot --en_fast--> window, mask --------------------------------+
              |  ^                                                           |
              |  +------ stop ------ mask_generator <--ring phases--+       |
              +--en_slow--> presets, dac, mask_generator             |       v
                                                                 dco_ring --> predriver --> driver --> out
                       f0..f7, iref --> dco_dac -------------------^   ^                              |
                       c0..c3 -------> dco_caps -----------------------+        vdd --[2.5 nH]-------+
                                                                                   dcblock --> rf --> 50 ohm

Pins
----

=========  =========  ===========================================================================
pin        direction  function
=========  =========  ===========================================================================
vdd, vss   supply     1.08 to 1.32 V
data       input      each edge sends one burst. About 0.27 pF of gate capacitance by estimate,
                      and an edge draws more charge than that (doc/blocks/oneshot_mask.rst)
c0 to c3   input      coarse tune, thermometer from c0, one cap_cmim unit on every ring node each
f0 to f7   input      fine tune, binary (f7 is the MSB), the DAC code
mw0, mw1   input      burst length of 3, 4, 5 or 6 ring half-periods for codes 00 to 11; every
                      figure here uses 10
iref       input      1 uA reference current into the pin, at all times
out        analog     driver drain, tied to vdd by the external 2.5 nH coil
rf         output     after the on-chip DC block, to the pad and the antenna
=========  =========  ===========================================================================

The codes are static pins, and a code holds only at the supply at which it was found. Search the code at the supply in use, and search again whenever the supply moves by more than a few millivolts. Once the DAC bias has settled, iref alone sets the DAC current, so a static supply change moves the carrier by about the pushing with a constant DAC current in the Supply pushing table, +3.84 to +10.49 GHz/V. A 5 mV change moves it by 19 to 52 MHz, against the 50 MHz of the tuning row. Temperature moves the code much less. slow and slow_cold differ only in temperature (85 C and -20 C), and their 3994 MHz codes from ``make dco-pushing`` are c1 f168 and c1 f187, 19 LSB apart. A large change of temperature can still call for a new search.

The pins a0 and a1 of a drive-strength code are not in this revision.

Operating conditions
--------------------

Every figure below assumes these surroundings, which all benches share (bench/fixture.sp).

=============================  =====================================================================
item                           condition
=============================  =====================================================================
supply                         1.08 to 1.32 V from a source of 0.5 ohm, with the 12 pF of MIM decap
                               inside the transmitter; a package inductance of 1 nH or more needs its
                               own decoupling (doc/supply.rst)
temperature                    -20 to 85 C
DATA                           100 ps edges through 100 ohm
codes                          static levels through 1 kohm
iref                           1 uA from an ideal source
coil                           2.5 nH in series with 6.3 ohm (Q 10 at 4 GHz) from vdd to out
load                           80 fF of pad capacitance at rf, then 50 ohm
=============================  =====================================================================

The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C), with the passives at their typical, worst and best cases.

Electrical characteristics
--------------------------

The table holds every row of the specification and every row of the project's own. Each chan and ripple figure is the worse of a rising and a falling DATA edge on the code that the bench's own search finds. Minimum and maximum are over the corners at which the row is held, and typical is the typical corner (for the mismatch row, the mean of its samples). The transistor figures simulate the driver as its Magic extraction (capacitance only) and every other block as its xschem schematic. model_peak compares the real-number model with those transistors. A row marked "not met" stands in signoff/pending with its reason.

.. include:: datasheet_figures.rst

Supply pushing
--------------

The specification asks the DAC's unit current to rise in proportion to the supply, so that the starved ring's pushing cancels. In this revision it does not cancel. Each ring stage is starved on its falling edge only, and its ramp ends where the next stage's input PMOS turns on, a fixed voltage below VDD. The ramp therefore does not grow with VDD while the unstarved rise gets faster, and the DAC current that follows VDD speeds the ring up further. The residual pushing at the code nearest 3994 MHz, from ``make dco-pushing`` (schematic), is:

==========  =================  ======================================
corner      pushing (GHz/V)    with a constant DAC current (GHz/V)
==========  =================  ======================================
typical     +6.65              +5.97
slow        +8.81              +8.61
fast        +5.20              +3.84
slow_cold   +10.79             +10.49
==========  =================  ======================================

With 60 mV of 100 MHz ripple this moves the spectral peak by 135 to 286 MHz against the specification's 80 MHz, so ripple_pushing is not met (doc/blocks/dco.rst and doc/design_notes.rst, DCO supply tracking).

Energy and power
----------------

The energy of one burst on the 3994 MHz code at typical, by block, from ``make energy-by-block`` (doc/datasheet_runs.rst, Energy by block):

==============================================  ===========
block                                           energy (pJ)
==============================================  ===========
driver, supply current through the coil         12.98
predriver                                       6.65
DCO (ring, DAC and capacitor switches)          4.95
oneshot                                         2.58
mask generator                                  0.75
total, equal to the supply pin                  27.92
==============================================  ===========

The supply power after one burst, from ``make idle-temperatures`` (doc/datasheet_runs.rst, Idle power). The 100 ns figure still holds stack midpoints and the DAC bias relaxing from the burst, and the 10 us figure is the settled leakage. The 1 uA reference is not in these figures, and it delivers a further 0.54 to 0.62 uW at its pin.

=============================  ===========  ==========
condition                      100 ns (uW)  10 us (uW)
=============================  ===========  ==========
tt, 1.20 V, -20 C              0.287        0.0163
tt, 1.20 V, 27 C               0.336        0.0265
tt, 1.20 V, 85 C               0.443        0.161
ff, 1.32 V, 85 C               1.11         1.06
=============================  ===========  ==========

Spectrum
--------

The chan benches print a single burst's spectral peak, its -10 dB bandwidth and its spur level, the larger line at one or two thirds of the carrier against the peak, as the worse of the two edges.

.. include:: datasheet_spurs.rst

A long train on air is judged against the FCC indoor UWB mask (47 CFR Part 15, Subpart F, section 15.517(c)). ``make long-train`` runs the real-number model at typical on 1000 bursts at 10 Mpulse/s on each channel, with each edge moved by a pseudo-random hop of up to 50 ns, and takes the power into 50 ohm as EIRP with a 0 dBi antenna (doc/long_train.rst). The model's train is 1.7 to 2.6 dB over the mask in the 0.96 to 1.61 GHz band, where the sidelobes of its slice windows and the line at a third of the carrier land, and its main lobe lies from 2.0 dB under to 0.1 dB over the -41.3 dBm/MHz limit (51-bin mean), because the swing at typical is about twice the specification's 0.5 V. No transistor-level train was run, so the figure below 1.61 GHz rests on the model's burst edges.

.. image:: long_train_psd.png

Tuning
------

The carrier against F for each C, from the model with its parameters from the block runs at slow, typical and fast (``make tuning-curves``, doc/tuning_curves.rst):

.. image:: tuning_curves.png

At fast the channels sit near the bottom of their bands, where one F step moves the carrier by 21 to 32 MHz on the model's curves (66 MHz at C = 4, F = 20 in ``make dco-pushing``), so the search's error there is largest.

Data edges
----------

Each DATA edge sets the enable latch, whose reset wins, so an edge that comes while a burst runs or while STOP still holds the reset is dropped. ``make edge-spacing`` sends a second edge 300 ps to 8 ns after the first on the function bench's code (doc/edge_spacing.rst):

==========  =========================================  ==============================
corner      edges dropped at spacings of               second burst full and on time
==========  =========================================  ==============================
fast        0.3 to 2 ns                                from 3 ns
typical     0.3 to 3 ns                                from 4 ns
slow        0.3 to 4 ns                                from 6 ns (5 ns: full, 1.34 ns late)
==========  =========================================  ==============================

A 300 ps glitch gives one burst. In every run the number of bursts equalled the number of en_fast pulses, no burst was doubled or stretched, and en_fast and the load were back at rest at the end. At the three corners run, edges 6 ns or more apart each gave a full burst on time. The transmitter is meant for edges at least 20 ns apart, and a closer edge may be dropped. slow_cold was not run.

Stability and start-up
----------------------

doorpulse contains no feedback amplifier and no self-biased reference, so no stability or start-up proof applies. The DAC's bias is a diode-connected device fed by iref from outside. After power-up, or whenever iref starts, iref's 1 uA alone charges the bias node, about 1 pF (doc/blocks/dco.rst, DAC), to the diode's level, and it then settles through the diode with an estimated time constant of about 100 ns. By that estimate the bias takes of the order of a microsecond to settle. No power-up run was made for this revision. Until it has settled the DAC current is wrong, and a DATA edge can give a long burst off its channel, so you must hold the first DATA edge after power-up, or after iref starts, until the bias has charged. The ring is an oscillator that starts from its preset on every EN, and the function bench shows three bursts for three edges at every corner. The enable latch is bistable and its operating point is anchored at idle in every bench (doc/design_notes.rst, Operating point of the whole transmitter).

Real-number model
-----------------

model/doorpulse.sv models the transmitter with its ports and takes its parameters from block simulations at each corner (doc/blocks/model.rst). The sign-off bench ``model`` compares its spectral peak with the transistors' on nine codes around the three channels, and the worst error is the row model_peak.

Layout
------

The driver is drawn in Magic on the PDK's MOS generator, 64.2 um by 42.2 um (doc/blocks/driver.rst). It passes DRC, LVS and extraction in signoff/driver.toml.

.. image:: driver_layout.png

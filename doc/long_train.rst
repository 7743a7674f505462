Long pulse train against the FCC mask
=====================================

A single burst says little about the spectrum that a receiver or a regulator sees, which is the average over many bursts. The transistor benches cover one or two bursts, so the long train runs on the real-number model (model/doorpulse.sv). The model sends 1000 bursts at 10 Mpulse/s on each channel's code, and the power spectral density of its load voltage is compared with the FCC indoor UWB mask (47 CFR Part 15, Subpart F, section 15.517(c)). The power into the 50 ohm load is taken as EIRP, that is, with a 0 dBi antenna.

Running it
----------

Run the three channels at the typical corner with::

    make long-train

The target takes the model's parameters from ``make model-params CORNER=typical`` (build/model-typical/model_parameters.txt) and the swing and spur of each ring rate from ``make driver-block CORNER=typical`` (build/driver-typical/driver_figures.txt). Both are block runs in ngspice on the schematic cells with the driver's extraction. They are made only when missing or older than the cell netlists, the extraction or their bench decks, so a second run of the target takes about 80 s of Icarus and Python. It writes build/long_train, with summary.txt, a PSD plot and table for each run (psd_RUN.png, psd_RUN.txt), and long_train_psd.png, which it also copies to doc/long_train_psd.png.

For each channel the model's own search (``+search_hz``) picks the code whose mean carrier over the slice windows is nearest the channel. The model's band-pass has unit gain at NETWORK_CENTRE, so SWING is set to the block run's peak-to-peak load voltage divided by the band-pass gain at the model's carrier, and the model's load swing then equals the block run's. SPUR_DB is the block run's spur on the same ring rate.

Spectrum
--------

tools/psd.py reads a record of "time value" lines, one at each change of the load voltage, and holds each value until the next line. It samples the record every 10 ps from its first line to its last, takes the one-sided periodogram of the whole record, padded to whole microseconds and scaled by its true length, and sums the power into 50 ohm in 1 MHz bins centred on whole MHz from 960 to 12000 MHz. A bin's power in dBm is then the average PSD in dBm/MHz. The margin is the mask minus the PSD, negative where the PSD is over, and a bin on a band edge takes the lower limit.

============  ===================
band (GHz)    mask (dBm/MHz EIRP)
============  ===================
0.96 to 1.61  -75.3
1.61 to 1.99  -53.3
1.99 to 3.1   -51.3
3.1 to 10.6   -41.3
above 10.6    -51.3
============  ===================

The script prints the mean power of the record, the power summed over the spectrum (the two agree), the largest bin and its frequency, the peak of the PSD's running mean over 51 bins, and the least margin and its frequency. It writes the plot with ``--png`` and the table with ``--table``. It exits with status 1 and a message on a missing, empty, binary or garbled file, on times that go backwards and on a record shorter than 1 us. Its tests are tests/cases/psd_*.py, each a script that writes its own input, and ``tclsh tests/run.tcl`` (part of ``make test``) runs them with the ngspice cases. They cover a 4 GHz sine of 0.5 V amplitude (3.979 dBm in its bin), two pairs of tones whose peak and least margin fall on different tones in both orders, a train of 1000 gated sines whose mean power and 10 MHz lines are known in closed form, and a missing, an empty, a garbled and a too short input.

Pulse train
-----------

The testbench toggles DATA 1000 times on a 100 ns grid from 0.5 ns, moves each edge by a pseudo-random hop in [0, H) ns (1024 steps from its 15-bit LFSR, seed 1) and stops at 100 us, so the record holds exactly 1000 grid periods. The MW code is 2. The train is run twice on each channel:

* H = 0. The train is periodic, so all its power falls on lines every 10 MHz, and each 1 MHz bin with a line carries about ten times the average density of the hopped train, 10 dB more. The bins between the lines are empty.
* H = 50 ns. The hop spans some 200 carrier periods, so it spreads the lines into a continuous spectrum, and edges stay at least 50 ns apart, well beyond the 20 ns under which an edge may be dropped. Note that successive hops come from overlapping bits of the LFSR, so they are not independent.

The testbench writes its time stamps with 13 significant digits. With six, the stamps near 100 us were rounded to 100 ps, coarser than the model's 5 ps step.

Results
-------

Every figure below comes from ``make long-train`` at the revision whose model fits the ring with terms in C squared and one over the square root of I and builds its drain current up over the first ring period (doorpulse design notes, Model at the fast corner). The model runs at typical with the parameters of ``make model-params CORNER=typical`` and the swing and spur of ``make driver-block CORNER=typical``. Those block runs simulate the schematic cells and the extracted driver. No transistor-level train was run.

=============  ==========  =============  =============  =========  =====  ==============  ========  =====================  =================  ========
channel (MHz)  code        carrier (MHz)  block vpp (V)  SWING (V)  hop    peak (dBm/MHz)  at (MHz)  51-bin mean (dBm/MHz)  least margin (dB)  at (MHz)
=============  ==========  =============  =============  =========  =====  ==============  ========  =====================  =================  ========
3494.4         C 4, F 53   3494.5         1.012          1.214      0 ns   -31.2           3540      -40.5                  -10.4              1090
3494.4         C 4, F 53   3494.5         1.012          1.214      50 ns  -40.3           3400      -41.2                  -1.7               1109
3993.6         C 3, F 59   3993.6         1.078          1.124      0 ns   -31.9           4030      -41.2                  -10.3              1250
3993.6         C 3, F 59   3993.6         1.078          1.124      50 ns  -40.8           4080      -41.9                  -2.6               1280
4492.8         C 4, F 207  4492.6         1.030          1.031      0 ns   -33.3           4490      -42.6                  -10.6              1400
4492.8         C 4, F 207  4492.6         1.030          1.031      50 ns  -42.0           4480      -43.3                  -2.4               1280
=============  ==========  =============  =============  =========  =====  ==============  ========  =====================  =================  ========

SPUR_DB was -25.2, -24.3 and -22.4 dB on the three channels, and the band-pass gain at the carrier 0.833, 0.960 and 1.000. The carrier column is the mean carrier over the slice windows, by which the model's search picks the code. One burst of the model reaches 1.059, 1.128 and 1.082 V peak-to-peak at the load, a little more than the block run because its lines add to the carrier. The mean power into the load is -14.0, -14.2 and -15.1 dBm, or 4.0, 3.8 and 3.1 pJ a burst, less than a burst at full amplitude from its start, because the model's drain current builds up over the first ring period.

.. image:: long_train_psd.png

The figure is doc/long_train_psd.png from the same run (model, typical), with the unhopped train above and the hopped train below.

Without a hop the 10 MHz lines are over the mask by 8 to 10 dB in the main lobe and by 10 to 11 dB in the band below 1.61 GHz. The main lobe peaks at 3540, 4030 and 4490 MHz. With the 50 ns hop the main lobe lies at the mask (its 51-bin mean is 0.1 dB over, 0.6 dB under and 2.0 dB under on the three channels), and single 1 MHz bins lie 0.9 to 1.3 dB higher, because each bin averages only 100 transform bins of one record. The least margin is in the 0.96 to 1.61 GHz band on every channel, where the train is 1.7 to 2.6 dB over the mask. Runs with other seeds and on a 5 ps grid were made on an earlier revision of the model only (-5.2 and -5.5 dB against -5.5 dB with seed 1 on its 3994 MHz code, and the same figures to 0.001 dB on the finer grid), and neither was repeated here.

The band below 1.61 GHz holds the sidelobes of the burst and the line at a third of the carrier. The model adds its lines to the drive ahead of its band-pass, so the line at a third of the carrier reaches the load 11.4 to 12.3 dB below SPUR_DB. The block run's spur, in turn, is the larger of the two lines of one burst's spectrum, at a third and two thirds of the carrier, and at two thirds it contains the burst's own sidelobes (one model burst on the 3994 MHz code with no lines, measured over 0.5 to 5.5 ns by bench/spectrum.ctl in ngspice, gave -21.2 dB on an earlier revision's code, C 2, F 20). The block run therefore does not fix the line at a third of the carrier, so the target brackets it at H = 50 ns with no lines and with SPUR_DB raised by the band-pass loss, which puts that line at the load at the block run's figure:

=============  =============  ============  =============
channel (MHz)  block SPUR_DB  no lines      lines raised
=============  =============  ============  =============
3494.4         -1.7 at 1109   -2.8 at 1610  -10.9 at 1280
3993.6         -2.6 at 1280   -0.5 at 4080  -11.5 at 1280
4492.8         -2.4 at 1280   +0.7 at 4480  -11.6 at 1600
=============  =============  ============  =============

The table gives the least margin in dB and its frequency in MHz. With no lines the 3494 MHz train is still 2.8 dB over at the 1.61 GHz band edge, while the other two meet the bands below 3.1 GHz and have their least margin in the main lobe. The model's drain current rises linearly over the first ring period and stops at once at the end of the windows, so its burst keeps sidelobes that the transistors' own edges may not have. No transistor-level train was run to compare.

Where the train is over the mask
--------------------------------

On the model at typical, the hopped train is over the FCC indoor mask by 1.7 to 2.6 dB below 1.61 GHz, and in the main lobe by up to 0.1 dB in the 51-bin mean and 1.0 dB in the largest 1 MHz bin. The figure below 1.61 GHz rests on the model's burst edges and lines, which the block runs do not set, so it needs a transistor-level spectrum of the burst's edges before it is trusted in either direction.

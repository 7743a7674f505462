Model tuning curves
===================

The model's carrier is three over the settled ring period, and that period is the unstarved edge time plus the node capacitance over the ring gain times the DAC current, with both times growing with the coarse code C. The stretch of the first period (FIRST_CHARGE over the tail current) does not enter the curves. The model's parameters come from block runs at each corner (``make model-params``), so the curves show how the fitted law places the three channels within the tuning range at slow, typical and fast.

You make the plot with::

    make tuning-curves

The target runs ``make model-params`` at slow, typical and fast where build/model-CORNER/model_parameters.txt is missing or older than the cell netlists, the driver's extraction or the model bench, then the model's ``+curves`` and ``+search_hz`` at each corner in Icarus. It writes the curves to build/tuning_curves and the plot to doc/tuning_curves.png.

.. image:: tuning_curves.png

The figure comes from ``make tuning-curves`` at the revision whose model fits the settled ring period and the first period's stretch, on the model with the parameters of the block runs at each corner, which simulate the schematic cells and the extracted driver. It shows the carrier against F for C = 0 to 4, with the channels dashed and the code that the model's search picks for each channel marked.

==========  ========  =============  =============  ==============
corner      channel   code           carrier (MHz)  F step (MHz)
==========  ========  =============  =============  ==============
slow        3494.4    C 2, F 173     3495.0         2.0
slow        3993.6    C 1, F 176     3993.6         2.1
slow        4492.8    C 0, F 120     4493.8         3.5
typical     3494.4    C 2, F 0       3494.2         29.5
typical     3993.6    C 2, F 20      3993.7         21.0
typical     4492.8    C 4, F 195     4491.9         3.5
fast        3494.4    C 4, F 5       3500.5         37.6
fast        3993.6    C 3, F 4       3991.1         41.6
fast        4492.8    C 4, F 37      4487.1         25.3
==========  ========  =============  =============  ==============

The F step is half the carrier difference between F - 1 and F + 1 on the same curve, and at F = 0 the difference between F = 0 and F = 1. At typical the model puts the 3994 MHz channel on C 2, F 20, and C 4, F 97 lies only 0.7 MHz from the channel. The whole-transmitter search of ``make run`` finds C 4, F 100 (doorpulse, section Setting up and running), which was not rerun for this revision. At slow the 4493 MHz channel needs C 0 at mid F, and the top of that curve is 4.78 GHz. At fast the channels sit at F under 40, where a fine step is 25 to 42 MHz, so the nearest code can miss a channel by up to about 21 MHz (6.1 MHz on the 3494 MHz channel here).

The model's law is fitted to the settled period of nine ring runs at each corner (C = 0, 2, 4 with F = 0, 128, 255), so the curves between those codes are the fit. On those nine codes the fitted carrier came within 1.1% of the ring runs at slow, 1.5% at typical and 2.7% at fast (the largest difference in the nine "model fit" lines that ``make model-params`` prints at each corner). At fast 2.7% is about 107 MHz near 4 GHz, more than the specification's 50 MHz tuning error, so a code that the model picks at fast still needs the transistor search. A burst's spectral peak also lies below the settled carrier, because the first period is stretched. On the three typical codes of the table, one burst of the model with MW code 2 peaks 43 to 72 MHz below the carrier (Long pulse train against the FCC mask, Results). The curves hold at the corner's own VDD, and no code was run on transistors for this figure.

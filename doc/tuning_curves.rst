Model tuning curves
===================

The model's carrier is three over the settled ring period, and that period is the unstarved edge time plus the node capacitance over the ring gain times the DAC current, with both times growing with the coarse code C. The stretch of the first period (FIRST_CHARGE over the tail current) does not enter the curves. The model's parameters come from block runs at each corner (``make model-params``), so the curves show how the fitted law places the three channels within the tuning range at slow, typical and fast.

You make the plot with::

    make tuning-curves

The target runs ``make model-params`` at slow, typical and fast where build/model-CORNER/model_parameters.txt is missing or older than the cell netlists, the driver's extraction or the model bench, then the model's ``+curves`` and ``+search_hz`` at each corner in Icarus. It writes the curves to build/tuning_curves and the plot to doc/tuning_curves.png.

.. image:: tuning_curves.png

The figure comes from ``make tuning-curves`` at the revision whose model searches codes by their burst's mean carrier, on the model with the parameters of the block runs at each corner, which simulate the schematic cells and the extracted driver. It shows the carrier against F for C = 0 to 4, with the channels dashed and the code that the model's search picks for each channel marked on its curve, at its settled carrier.

==========  ========  =============  ==============  ===============  ==============
corner      channel   code           burst (MHz)     settled (MHz)    F step (MHz)
==========  ========  =============  ==============  ===============  ==============
slow        3494.4    C 1, F 51      3494.0          3517.8           7.0
slow        3993.6    C 1, F 183     3993.3          4007.8           2.0
slow        4492.8    C 0, F 127     4493.6          4517.3           3.2
typical     3494.4    C 4, F 50      3494.1          3543.9           12.3
typical     3993.6    C 4, F 103     3993.3          4036.4           7.0
typical     4492.8    C 4, F 205     4492.6          4525.6           3.3
fast        3494.4    C 4, F 11      3480.9          3717.2           34.7
fast        3993.6    C 3, F 12      3995.5          4304.6           37.0
fast        4492.8    C 3, F 27      4491.8          4806.0           30.2
==========  ========  =============  ==============  ===============  ==============

The search picks the code whose mean carrier over the MW code's slice windows (MW = 10, five ring half-periods), with the first ring period stretched, is nearest the channel. That mean is the burst column. The settled column is the curve's carrier on the same code, and the F step is half the settled carrier difference between F - 1 and F + 1. At typical the model puts the 3994 MHz channel on C 4, F 103 and the 3494 MHz channel on C 4, F 50, where the whole-transmitter searches of ``make bursts`` found C 4, F 100 and C 4, F 46 (doorpulse datasheet). At slow the 4493 MHz channel needs C 0 at mid F, and the top of that curve is 4.78 GHz. At fast the channels sit at F under 30, where a fine step is 30 to 37 MHz, so the nearest code can miss a channel by up to about 18 MHz (13.5 MHz on the 3494 MHz channel here). At fast the first period's stretch takes 6% to 7% off the settled carrier, against under 1.5% at typical and slow.

The model's law is fitted to the settled period of nine ring runs at each corner (C = 0, 2, 4 with F = 0, 128, 255), so the curves between those codes are the fit. On those nine codes the fitted carrier came within 1.1% of the ring runs at slow, 1.5% at typical and 2.7% at fast (the largest difference in the nine "model fit" lines that ``make model-params`` prints at each corner). At fast 2.7% is about 107 MHz near 4 GHz, more than the specification's 50 MHz tuning error, so a code that the model picks at fast still needs the transistor search. The curves hold at the corner's own VDD, and no code was run on transistors for this figure.

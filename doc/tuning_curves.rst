Model tuning curves
===================

The model's carrier is three over the ring period, and the ring period is the unstarved edge time plus the node capacitance over the ring gain times the DAC current, with both times growing with the coarse code C. Its parameters come from block runs at each corner (``make model-params``), so the curves show how the fitted law places the three channels within the tuning range at slow, typical and fast.

You make the plot with::

    make tuning-curves

The target runs ``make model-params`` at slow, typical and fast where build/model-CORNER/model_parameters.txt is missing or older than the cell netlists, the driver's extraction or the model bench, then the model's ``+curves`` and ``+search_hz`` at each corner in Icarus. It writes the curves to build/tuning_curves and the plot to doc/tuning_curves.png.

.. image:: tuning_curves.png

The figure comes from ``make tuning-curves`` at the revision that adds the target, on the model with the parameters of the block runs at each corner, which simulate the schematic cells and the extracted driver. It shows the carrier against F for C = 0 to 4, with the channels dashed and the code that the model's search picks for each channel marked.

==========  ========  =============  =============  ==============
corner      channel   code           carrier (MHz)  F step (MHz)
==========  ========  =============  =============  ==============
slow        3494.4    C 2, F 183     3494.4         1.9
slow        3993.6    C 1, F 187     3994.0         2.0
slow        4492.8    C 0, F 129     4493.4         3.3
typical     3494.4    C 2, F 4       3493.8         28.0
typical     3993.6    C 4, F 103     3991.6         7.2
typical     4492.8    C 3, F 112     4492.9         7.0
fast        3494.4    C 4, F 13      3486.0         33.9
fast        3993.6    C 3, F 14      3990.6         36.6
fast        4492.8    C 3, F 29      4494.0         30.8
==========  ========  =============  =============  ==============

The F step is half the carrier difference between F - 1 and F + 1 on the same curve. At typical the model puts the 3994 MHz channel on C 4, F 103, where the whole-transmitter search of ``make run`` finds C 4, F 100. At slow the 4493 MHz channel needs C 0 at mid F, and the top of that curve is 4.76 GHz. At fast the channels sit at F under 30, where a fine step is 31 to 37 MHz, so the nearest code can miss a channel by up to about 18 MHz (8.4 MHz on the 3494 MHz channel here).

The model's law is fitted to nine ring runs at each corner (C = 0, 2, 4 with F = 0, 128, 255), so the curves between those codes are the fit. On those nine codes the fit came within 0.9% of the ring runs at slow, 1.0% at typical and 1.6% at fast (``make model-params``). At fast 1.6% is about 65 MHz near 4 GHz, more than the specification's 50 MHz tuning error, so a code that the model picks at fast still needs the transistor search. The curves hold at the corner's own VDD, and no code was run on transistors for this figure.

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
slow        3494.4    C 2, F 172     3494.2          3505.8           2.3
slow        3993.6    C 0, F 44      3993.3          4026.5           7.9
slow        4492.8    C 0, F 140     4492.1          4514.2           3.3
typical     3494.4    C 4, F 53      3494.5          3542.9           11.7
typical     3993.6    C 3, F 59      3993.6          4053.5           11.5
typical     4492.8    C 4, F 207     4492.6          4525.4           3.6
fast        3494.4    C 4, F 13      3498.8          3729.8           31.8
fast        3993.6    C 4, F 30      3984.0          4219.7           26.2
fast        4492.8    C 4, F 52      4499.7          4735.2           21.0
==========  ========  =============  ==============  ===============  ==============

The search picks the code whose mean carrier over the MW code's slice windows (MW = 10, five ring half-periods), with the first ring period stretched, is nearest the channel. That mean is the burst column. The settled column is the curve's carrier on the same code, and the F step is half the settled carrier difference between F - 1 and F + 1. The bands overlap widely, so the model's code can lie in another band than the transistor search's: at typical the whole-transmitter searches of ``make bursts`` found C 4, F 46, C 4, F 100 and C 3, F 110 (doorpulse datasheet), where the model's C 4, F 53 is within seven steps of the first. At slow the 4493 MHz channel needs C 0, and the top of that curve is 4.79 GHz. At fast the channels sit at F under 60, where a fine step is 21 to 32 MHz, so the nearest code can miss a channel by up to about 16 MHz (9.6 MHz on the 3994 MHz channel here). At fast the first period's stretch takes 5% to 7% off the settled carrier, against under 1.5% at typical and slow.

The model's law is fitted to the settled period of nine ring runs at each corner (C = 0, 2, 4 with F = 0, 128, 255), so the curves between those codes are the fit. On those nine codes the fitted carrier came within 0.44% of the ring runs at every corner (the largest difference in the "model fit" lines that ``make model-params`` printed at slow, typical and fast). The curves hold at the corner's own VDD, and no code was run on transistors for this figure.

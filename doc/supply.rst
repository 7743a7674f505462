Supply impedance
================

Every bench feeds vdd from an ideal source through 0.5 ohm, and the 12 pF of MIM decap in the transmitter supplies the fast part of each burst's current. A package or supply grid adds inductance, which rings with the decap inside the burst. You can run chan3994 with 1 nH in series with the 0.5 ohm at typical and slow with::

    make supply-inductance

The target runs ``make whole-chan3994`` with SUPPLY_L=1n at each corner, in build/whole-chan3994-CORNER-1nH. The search runs with the inductor in place, so it may settle on another code. The chan benches print vdd_min, the lowest vdd between the data edge and the end of the burst window, and the figures below are the worse of the rising and the falling edge.

The figures come from the revision that simulates the extracted driver in these runs (the other blocks as schematics), from ``make supply-inductance`` and from ``make whole-chan3994`` at the same corners without the inductor.

==========  ========  ==========  ============  ==========  ===========  ========  ============
corner      supply    best code   vdd_min (V)   droop (mV)  error (MHz)  vpp (V)   t_half (ns)
==========  ========  ==========  ============  ==========  ===========  ========  ============
typical     0.5 ohm   C 4, F 100  1.190         10          0.6          1.006     0.807
typical     + 1 nH    C 4, F 99   1.104         96          1.6          1.028     0.721
slow        0.5 ohm   C 1, F 174  1.074         6           0.4          0.544     1.138
slow        + 1 nH    C 1, F 177  0.990         90          2.4          0.563     1.148
==========  ========  ==========  ============  ==========  ===========  ========  ============

With 1 nH the supply droops by about 90 to 100 mV during the burst, about ten times more than with the resistive source alone. The search then settles within three fine steps of the code that it finds without the inductor, and the carrier error stays under 3 MHz. That is far less than the ring's static pushing of about +6.6 GHz/V would give for a steady 100 mV step. The droop's waveform was not examined, so the reason is not established. Every other bench assumes the resistive 0.5 ohm source with the on-chip 12 pF, so a package inductance of 1 nH or more needs its own decoupling or a run of this target.

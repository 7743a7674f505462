Supply impedance
================

Every bench feeds vdd from an ideal source through 0.5 ohm, and the 12 pF of MIM decap in the transmitter supplies the fast part of each burst's current. A package or supply grid adds inductance, which rings with the decap inside the burst. You can run chan3994 with 1 nH in series with the 0.5 ohm at typical and slow with::

    make supply-inductance

The target runs ``make whole-chan3994`` with SUPPLY_L=1n at each corner, in build/whole-chan3994-CORNER-1nH. The search runs with the inductor in place, so it may settle on another code. The chan benches print vdd_min, the lowest vdd between the data edge and the end of the burst window, and the figures below are the worse of the rising and the falling edge.

The figures come from the schematic netlists at the revision that measures both data edges (before the driver's repair for the fast corner), from ``make supply-inductance`` and from ``make whole-chan3994`` at the same corners without the inductor.

==========  ========  ==========  ============  ==========  ===========  ========  ============
corner      supply    best code   vdd_min (V)   droop (mV)  error (MHz)  vpp (V)   t_half (ns)
==========  ========  ==========  ============  ==========  ===========  ========  ============
typical     0.5 ohm   C 4, F 99   1.190         10          0.4          1.056     0.802
typical     + 1 nH    C 4, F 99   1.096         104         4.4          1.088     0.712
slow        0.5 ohm   C 1, F 173  1.073         7           0.4          0.562     1.034
slow        + 1 nH    C 1, F 175  0.984         96          2.4          0.586     1.026
==========  ========  ==========  ============  ==========  ===========  ========  ============

With 1 nH the supply droops by about 100 mV during the burst, ten times more than with the resistive source alone. At typical the same code moves the spectral peak by only 4 MHz, far less than the ring's static pushing of about +6.6 GHz/V would give for a steady 100 mV step. The droop's waveform was not examined, so the reason is not established. Every other bench assumes the resistive 0.5 ohm source with the on-chip 12 pF, so a package inductance of 1 nH or more needs its own decoupling or a run of this target.

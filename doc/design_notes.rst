Design notes
============

Each design failure met while building doorpulse, with its cause and fix.

Junction areas
--------------

Every MOS in the schematics leaves as, ad, ps and pd at zero. The kit's sg13_lv_nmos and sg13_lv_pmos wrappers then compute the junction areas and perimeters from w and ng, so the drain and source capacitances are in every simulation.

Shared control scripts
----------------------

ngspice's ``source`` command, run inside a ``.control`` block, reads the file as a new circuit and replaces the one being simulated, so the spectrum script cannot be sourced between runs of a search. The shared scripts (bench/spectrum.ctl, bench/burst.ctl, bench/search.ctl) are therefore pasted into the decks by tools/benches.tcl at build time, and the decks in build/bench are never committed.

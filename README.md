# doorpulse

doorpulse is an impulse-radio UWB transmitter for IHP SG13G2, the radio of a wearable ECG patch. Every edge on DATA sends one carrier burst of about 2 ns on channel 1, 2 or 3 of IEEE 802.15.4a (3494.4, 3993.6 or 4492.8 MHz) into a 50 ohm antenna, at 0.5 V peak-to-peak for under 30 pJ. Between bursts every node rests at a preset level and every path from VDD to VSS passes through two off transistors, so the transmitter draws only stacked leakage.

A three-stage current-starved ring runs at a third of the carrier. A capacitor bank (C, four cap_cmim units per node) and an 8-bit current DAC (F) tune it. The driver's three slice groups each conduct while two adjacent ring phases are high, so the drain current runs at three times the ring rate into a 2.5 nH coil, and a MIM DC block matches the drain to the antenna. A TSPC mask generator counts ring half-periods and ends the burst.

```
 data --> oneshot --en_fast--> window, mask --------------------------------+
              |  ^                                                           |
              |  +------ stop ------ mask_generator <--ring phases--+       |
              +--en_slow--> presets, dac, mask_generator             |       v
                                                                 dco_ring --> predriver --> driver --> out
                       f0..f7, iref --> dco_dac -------------------^   ^                              |
                       c0..c3 -------> dco_caps -----------------------+        vdd --[2.5 nH]-------+
                                                                                   dcblock --> rf --> 50 ohm
```

## Results

Every figure below comes from the transistor-level schematic netlists (xschem cells with estimated wire capacitance and the kit's junction areas) simulated in ngspice 45 by `signoff run signoff/doorpulse.toml` in the clean-clone run of `bash .ci/run` at the revision "Size the front end and the window for the real EN loads", which gave SIGNOFF OPEN with 18 of 22 specification items passed. No layout is drawn yet, so no figure comes from an extracted layout, and the real-number model is not written yet. Rows not met stand in signoff/pending with their reasons, and `make test` runs every bench at every corner and prints each figure.

| row | limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| function (pulses for three edges) | 3 | 3 | 3 | 3 | 3 |
| idle_power (uW) | at most 2 | 0.33 | | | |
| average_power at 10 Mpulse/s (mW) | at most 0.3 | 0.285 (28.5 pJ a burst) | | | |
| tuning_3494 error (MHz) | at most 50 | 2.6 | 1.4 | 0.4 | 13.6 |
| bandwidth_3494 (MHz) | at least 500 | 641 | 573 | 572 | 1101 |
| swing_3494 (V) | at least 0.5 | 0.90 | 0.497 | 0.53 | 1.27 |
| latency_3494 (ns) | at most 1.0 | 0.77 | 0.98 | 0.99 | 0.57 |
| tuning_3994 error (MHz) | at most 50 | 0.4 | 0.4 | 1.4 | 1.4 |
| bandwidth_3994 (MHz) | at least 500 | 728 | 639 | 640 | 828 |
| swing_3994 (V) | at least 0.5 | 1.06 | 0.56 | 0.61 | 1.33 |
| latency_3994 (ns) | at most 1.0 | 0.76 | 0.97 | 1.07 | 0.56 |
| tuning_4493 error (MHz) | at most 50 | 2.8 | 2.2 | 1.2 | 2.2 |
| bandwidth_4493 (MHz) | at least 500 | 820 | 662 | 614 | 869 |
| swing_4493 (V) | at least 0.5 | 1.06 | 0.51 | 0.56 | 1.44 |
| latency_4493 (ns) | at most 1.0 | 0.74 | 0.95 | 0.95 | 0.46 |
| cascode stress vgd_max (V) | at most 1.65 | 1.25 | 1.14 | 1.15 | 1.47 |

Three rows miss. swing_3494 misses at slow by 3 mV, and latency_3994 misses at slow_cold, where the first ring phase rises about 0.5 ns after en_fast. The ripple row misses at every corner, with shifts of 178 MHz at typical, 244 at slow, 287 at slow_cold and 136 at fast against 80, because the ring's supply pushing is +5 to +11 GHz/V (doc/blocks/dco.rst). The DAC current follows the supply within a burst as specified, and the ring trials that aimed to cancel the pushing are in doc/design_notes.rst. chan3994 with five mismatch samples gives 0.6 to 4.4 MHz of error at typical. The idle bench also prints node_error_mv, 0.44 mV at typical. Each block's shortest bench also ran at the crossed corners of process, supply and temperature (doc/crossings.rst). The plot below is `make run` at typical on the default codes (C = 2, F = 128), whose spectral peak is 5.13 GHz.

![burst and spectrum at typical](doc/burst_typical.png)

## Setting up and running

The tools come with the machine: ngspice 45, xschem, tclsh with tcllib, GNU make, and the IHP SG13G2 kit under `PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and judges each row. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole transmitter at the typical corner on its default codes, print its figures and write a PNG of the burst and its spectrum:

    make run

Run the tests and then the sign-off of every configuration in signoff/:

    make test

`make test` netlists the xschem cells, writes the bench decks to build/bench, runs the measurement tests in tests/, then `signoff run` on each configuration, and prints signoff/pending and the seconds each bench run took. It fails on SIGNOFF FAIL or SIGNOFF ERROR.

## Files

| path | content |
|---|---|
| xschem/ | one leaf cell a block, with the reason for each size beside the device |
| spice/ | the hand-written assemblies dco and doorpulse |
| bench/fixture.sp | the bench surroundings shared by every bench |
| bench/src/ | bench decks, with `*@ NAME` lines where tools/benches.tcl pastes bench/NAME.ctl |
| bench/spectrum.ctl, bench/burst.ctl, bench/search.ctl | the shared spectrum script, burst figures and code search |
| tests/ | measurement tests on signals with known answers (tests/cases) |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design review table, design notes and block results |

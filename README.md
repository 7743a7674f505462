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

Every figure below is from the transistor-level schematic netlists simulated in ngspice 45 by `signoff run signoff/doorpulse.toml` at the corner named. No layout is drawn yet, so no figure comes from an extracted layout, and the real-number model is not written yet. Rows not met stand in signoff/pending with their reasons.

| row | limit | typical | run |
|---|---|---|---|
| function_typical (pulses for three edges) | 3 | not run yet | function bench |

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

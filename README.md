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

The figures below come from `signoff run signoff/doorpulse.toml` in a clean-clone run of `bash .ci/run` at the revision "Rerun the tuning curves and the long train on the model with the curved ring law and the drain current's build-up", which ended with SIGNOFF OPEN for doorpulse (both planted circuit faults caught) and SIGNOFF PASS for the drawn driver, in 1716 s. Every transistor figure equals that of the previous revision's run, since no circuit changed. model_peak compares the real-number model (doc/blocks/model.rst) with the transistors on nine codes around the channels at each corner. The driver is simulated as its Magic extraction (capacitance only) and every other block as its xschem schematic, with the kit's junction areas and estimated wire loads. Each chan figure is the worse of a rising and a falling DATA edge on the code that the bench's own search finds. signoff's table labels these rows "on the schematic", although its run decks hold the driver's extraction. The full table of every row, with minimum, typical and maximum over the corners, is in the datasheet, doc/datasheet.rst, and the recorded runs are in doc/.

| row | limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| function (pulses for three edges) | 3 | 3 | 3 | 3 | 3 |
| idle_power (uW) | at most 2 | 0.335 | | | |
| average_power at 10 Mpulse/s (mW) | at most 0.3 | 0.281 (28.1 pJ a burst) | | | |
| tuning_3494 error (MHz) | at most 50 | 4.6 | 0.6 | 0.4 | 14.6 |
| bandwidth_3494 (MHz) | at least 500 | 642 | 570 | 569 | 1083 |
| swing_3494 (V) | at least 0.5 | 0.869 | **0.477** | 0.503 | 1.231 |
| latency_3494 (ns) | at most 1.0 | 0.817 | **1.068** | **1.080** | 0.503 |
| tuning_3994 error (MHz) | at most 50 | 0.6 | 0.4 | 0.6 | 5.4 |
| bandwidth_3994 (MHz) | at least 500 | 730 | 637 | 637 | 815 |
| swing_3994 (V) | at least 0.5 | 1.006 | 0.544 | 0.595 | 1.320 |
| latency_3994 (ns) | at most 1.0 | 0.807 | **1.138** | **1.142** | 0.591 |
| tuning_4493 error (MHz) | at most 50 | 2.2 | 0.8 | 1.8 | 8.2 |
| bandwidth_4493 (MHz) | at least 500 | 821 | 679 | 632 | 869 |
| swing_4493 (V) | at least 0.5 | 1.007 | **0.484** | 0.540 | 1.388 |
| latency_4493 (ns) | at most 1.0 | 0.792 | **1.028** | **1.039** | 0.496 |
| ripple_pushing shift (MHz) | at most 80 | **176** | **242** | **286** | **135** |
| model_peak, model against transistors (%) | at most 3 | 1.20 | 0.76 | 0.45 | 0.60 |
| cascode gate-drain vgd_max, worst code (V) | at most 1.65 | 1.243 | 1.128 | 1.137 | 1.439 |
| cascode drain-source vds_max, 3494 / 3994 / 4493 (V) | at most 1.65 | 1.378 / 1.309 / 1.211 | 1.029 | 1.046 | **1.854 / 1.779** / 1.605 |
| swing_extracted, drive bench on the 3994 MHz code (V) | at least 0.5 | 1.006 | 0.544 | 0.595 | 1.320 |

Figures in bold miss, and their rows stand in signoff/pending. The prf bench counted both bursts. chan3994 with five mismatch samples gives 0.6 to 4.6 MHz of error at typical, and the idle bench ends with every latch and TSPC node within 0.44 mV of its preset.

The drawn driver passes DRC, LVS and extraction in `signoff run signoff/driver.toml` (SIGNOFF PASS). It takes 2711 um2 and carries 335 fF of wiring capacitance, against 58 fF estimated on the schematic. The extraction lowers the swing by up to 6%:

| swing (V) | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| 3494 MHz, schematic with wire estimates, rising edge | 0.898 | 0.497 | 0.526 | 1.27 |
| 3494 MHz, extracted driver, worse edge | 0.869 | 0.477 | 0.503 | 1.231 |
| 3994 MHz, schematic with wire estimates, rising edge | 1.06 | 0.562 | 0.611 | 1.33 |
| 3994 MHz, extracted driver, worse edge | 1.006 | 0.544 | 0.595 | 1.320 |
| 4493 MHz, schematic with wire estimates, rising edge | 1.06 | 0.513 | 0.565 | 1.44 |
| 4493 MHz, extracted driver, worse edge | 1.007 | 0.484 | 0.540 | 1.388 |

The schematic rows come from the sign-off run of the last revision before the driver was drawn.

Four groups of rows miss in this revision. The ring pushes by +5 to +11 GHz/V, so the ripple row misses at every corner (doc/blocks/dco.rst, with three ring trials in doc/design_notes.rst). At the fast corner the coil current builds over the long slice overlaps and the drain flies up to about 3 V when the window closes, so the cascode's drain-source voltage exceeds 1.65 V on the 3494 and 3994 MHz codes (three driver trials in doc/design_notes.rst, Driver stress at the fast corner). At the slow corners the falling data edge reaches half amplitude after more than 1 ns on every code, and the rising edge does too on the 3494 and 3994 MHz codes, because the first ring phase comes 0.4 to 0.5 ns after en_fast (doc/design_review.rst, R19). The driver's wiring also puts the slow swing of the 3494 and 4493 MHz codes under 0.5 V.

The plot below is `make run` at typical. The search put the 3994 MHz channel on C = 4, F = 100, and the burst's spectral peak is 3.994 GHz.

![burst and spectrum at typical](doc/burst_typical.png)

The drawn driver, from `make layout-png`:

![driver layout](doc/driver_layout.png)

## Setting up and running

The tools come with the machine: ngspice 45, xschem, Magic, Icarus Verilog, tclsh with tcllib, Python 3 with NumPy, GNU make, and the IHP SG13G2 kit under `PDK_ROOT`. `make test` installs NumPy and Matplotlib with pip where they are missing. The project also needs `signoff`, the sign-off command installed on this machine, which draws nothing itself but runs DRC, LVS and extraction on the drawn driver, runs the benches at every corner and judges each row. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole transmitter at the typical corner, print its figures and write a PNG of the burst and its spectrum:

    make run

The run first searches the code for the 3994 MHz channel at typical, as the chan benches do, and then sends one burst on the code that it finds (C = 4, F = 100 at this revision). It prints that code, the spectral peak, the -10 dB bandwidth, the swing, the time to half amplitude, the cascode stress and the lowest supply during the burst, and writes build/doorpulse_burst.png. The driver is simulated as its extraction and the other blocks as schematics.

Run the tests and then the sign-off of every configuration in signoff/:

    make test

`make test` netlists the xschem cells, draws the driver with Magic into build/layout, writes the bench decks to build/bench, and runs the measurement tests in tests/ beside `signoff run` on each configuration. It prints each sign-off log, signoff/pending, the seconds each bench run took and, last, the tests' log. It fails on SIGNOFF FAIL or SIGNOFF ERROR and on a failed test.

Longer runs are make targets whose results are recorded in doc/:

| target | run | record |
|---|---|---|
| `make whole-BENCH CORNER=c` | one whole-transmitter bench (function, idle, chan3494, chan3994, chan4493, ripple, prf, show3494, show3994, show4493, sleep, energy) at any corner of tools/corner_header.tcl | |
| `make idle-temperatures` | supply power 100 ns and 10 us after one burst, with iref's current, with typical transistors at -20, 27 and 85 C and at ff, 1.32 V, 85 C | doc/datasheet_runs.rst |
| `make energy-by-block` | supply energy of each block over one burst at typical, against the supply pin | doc/datasheet_runs.rst |
| `make supply-inductance` | chan3994 at typical and slow with 1 nH in the supply | doc/supply.rst |
| `make dco-plates` | the off capacitor plates and the first carrier period after a short and a long sleep | doc/blocks/dco.rst |
| `make dco-range`, `make dco-pushing` | the DCO's tuning range and supply pushing | doc/blocks/dco.rst |
| `make driver-block` | predriver, extracted driver and output network from stand-in phases | doc/blocks/driver.rst |
| `make longest-burst` | chan3494 with the longest burst | doc/design_review.rst |
| `make crossings` | the shortest benches at the crossed corners | doc/crossings.rst |
| `make edge-spacing CORNER=c` | a second DATA edge 300 ps to 8 ns after the first, on the function bench's code | doc/edge_spacing.rst |
| `make layout`, `make layout-png` | the driver's GDS, and doc/driver_layout.png from it | doc/blocks/driver.rst |
| `make bursts` | a burst and its spectrum on each channel's searched code at typical, into doc/bursts_typical.png | doc/datasheet.rst |
| `make long-train` | the model's train of 1000 bursts at 10 Mpulse/s on each channel at typical, its PSD in dBm/MHz against the FCC indoor UWB mask, and doc/long_train_psd.png | doc/long_train.rst |
| `make tuning-curves` | the model's carrier against F for each C at slow, typical and fast, into doc/tuning_curves.png | doc/tuning_curves.rst |

## Files

| path | content |
|---|---|
| xschem/ | one leaf cell a block, with the reason for each size beside the device |
| spice/ | the hand-written assemblies dco and doorpulse |
| layout/driver.tcl | the Magic script that draws the driver on the kit's device generator |
| bench/fixture.sp | the bench surroundings shared by every bench |
| bench/src/ | bench decks, with `*@ NAME` lines where tools/benches.tcl pastes bench/NAME.ctl |
| bench/spectrum.ctl, burst.ctl, worse.ctl, search.ctl | the shared spectrum script, burst figures, worse of two edges and code search |
| bench/blocks/ | block runs outside sign-off |
| bench/model/, tools/model_bench.tcl | the model bench: block runs that give the model its parameters, and the whole transmitter on the test codes |
| model/ | the real-number SystemVerilog model and its testbench |
| tests/ | measurement tests on signals with known answers (tests/cases) and the planted layout and circuit faults (tests/faults) |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| doc/ | design review table, design notes, block results and the recorded runs |

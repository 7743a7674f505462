Real-number model
=================

model/doorpulse.sv is a SystemVerilog model of the whole transmitter with the ports of the top subcircuit. The supply, the reference current and the load are real-valued ports, and DATA and the code pins are logic. It runs in Icarus Verilog (``iverilog -g2012``). Every figure of the model comes from block simulations at the same corner, so you run it with the parameters that ``make model-params CORNER=c`` writes to build/model-c/model_parameters.txt.

Equations
---------

The DAC gives each ring tail the base unit plus F equal steps, scaled by the reference current:

    I = (DAC_BASE + F DAC_STEP) iref / 1 uA

A ring period is the starved ramps, which the ring gain sets from the tail current and the node capacitance, plus the unstarved edges, which do not depend on the current, plus a term for the overdrive that the ramps must also cover. The overdrive grows as the square root of the current, so its time falls as one over it, and it is fitted as one figure for every C:

    T_ring = EDGE_TIME + C EDGE_STEP + C^2 EDGE_CURVE + C_node / (RING_GAIN I) + OVERDRIVE / sqrt(I)

Each coarse step adds a little more to the period than the one before, at every corner and every F of the DCO runs, so the edges and the node capacitance carry a term in C squared:

    C_node = NODE_CAP + C CAP_STEP + C^2 CAP_CURVE

The carrier is three times the ring rate, and the supply enters through the measured pushing:

    f_c = 3 / T_ring + PUSHING (VDD - VDD_NOMINAL)

The first ring period after EN is longer than a settled one, because its first node is charged from its preset level by the starved current alone. The model stretches it by FIRST_CHARGE / I, and its drain current builds up linearly over that period, as the window and the slices open.

A burst starts START_DELAY after the data edge. The slice windows last the MW code's 3 to 6 ring half-periods plus the first period's stretch, and the drain current in them is a sine at the carrier with the lines at one and two thirds of it SPUR_DB below. The load voltage is that drive through a band-pass of unit gain at NETWORK_CENTRE with a -3 dB width of NETWORK_WIDTH, scaled by SWING, so the network's tilt pulls the spectral peak as it does on the transistors. An edge that comes while a burst is running, or within STOP_CYCLES carrier cycles and RELEASE_TIME after it, is dropped.

The unstarved term cannot be left out for this ring, whose pull-up is not starved (doc/blocks/dco.rst). In the block runs of ``make model-params CORNER=typical`` the tail current rises 5.6 times from F = 0 to F = 255, while the settled carrier at C = 4 rises only from 2.66 to 4.66 GHz.

Parameters
----------

======================  ===========================================================================
parameter               block run (bench/model)
======================  ===========================================================================
DAC_BASE, DAC_STEP      dac.sp: the mean of the three ring tails at F = 0 and F = 255, tails at 0.3 V
CAP_STEP                caps.sp: capacitance at ring1 (mid supply, 1 GHz) with C = 0 and C = 4
RING_GAIN, NODE_CAP,    dco.sp: the DCO with the predriver as load at C = 0, 2, 4 and F = 0, 128,
EDGE_TIME, EDGE_STEP,   255, settled period from the second to the fourth ph1 rise, least squares
EDGE_CURVE, CAP_CURVE,  on the relative error
OVERDRIVE
FIRST_CHARGE            dco.sp: the first period's excess over a settled one, least squares on 1 / I
PUSHING                 dco.sp: settled carrier at C = 2, F = 128 with a 30 mV supply step before EN
START_DELAY             oneshot.sp: data edge to en_fast with the EN loads, plus dco.sp: en_fast to
                        the first slice gate, mean over the grid
NETWORK_CENTRE, _WIDTH  network.sp: transimpedance from out to rf with the coil, the extracted driver
                        (off), the DC block, the pad and 50 ohm
======================  ===========================================================================

SWING and SPUR_DB are not taken by the model bench, because the spectral peak does not depend on them. The long-train run sets them from the driver's block run.

Model bench
-----------

tools/model_bench.tcl is the command bench ``model`` of signoff/doorpulse.toml. At each corner it runs the block simulations above on the netlists that sign-off hands it (the schematic leaf cells and the extracted driver), fits the parameters, builds the model with them, and asks the model for the codes that it puts 4% below, on and 4% above each channel. It then simulates the whole transmitter on those nine codes, runs the model on the same codes, and passes both load voltages through bench/spectrum.ctl. Where a transistor burst's peak lies outside the script's 2.5 to 6 GHz window, three times the rate of its second ring period stands in, and the log says so. The fit is in tools/ring_fit.tcl, and tests/cases/ring_fit_*.tcl check it on periods from a known law, on one code repeated (which it must refuse) and on no runs. The comparison is in tools/peak_error.tcl, and tests/cases/peak_error_*.tcl check it with the larger miss first and last, and with a code that has no transistor peak. The bench prints each code's two peaks and peak_error_pct, the largest error in percent, which the row model_peak holds to 3%. The bench writes no cache and reads no other bench's results.

The planted fault tests/faults/dac_msb_unit_width.patch draws every tail's MSB unit at the bit-0 unit's size. The DAC step that the model takes from its end codes then no longer holds in mid-range, and model_peak must fail.

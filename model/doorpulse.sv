// doorpulse real-number model
`timescale 1ps/1fs

module doorpulse #(
    // ring: period = edge time + node capacitance / (ring gain * DAC current) + overdrive term
    parameter real RING_GAIN = 2.0,          // 1/V
    parameter real OVERDRIVE = 0.0,          // s sqrt(A), ramp time that falls as the square root of I
    parameter real NODE_CAP = 60e-15,        // F on each ring node with no capacitor unit on
    parameter real CAP_STEP = 9e-15,         // F that each coarse unit adds to a ring node
    parameter real EDGE_TIME = 200e-12,      // s of unstarved edges in a ring period, C = 0
    parameter real EDGE_STEP = 10e-12,       // s that each coarse unit adds to the unstarved edges
    parameter real EDGE_CURVE = 0.0,         // s times C squared, the edges' growth beyond linear
    parameter real CAP_CURVE = 0.0,          // F times C squared, the node's growth beyond linear
    parameter real FIRST_CHARGE = 10e-15,    // C that the first ring period takes beyond a settled one
    parameter real DAC_BASE = 177e-6,        // A of one tail at F = 0
    parameter real DAC_STEP = 3.2e-6,        // A of one tail for each F step
    parameter real PUSHING = 6.65e9,         // Hz of carrier for each volt of VDD
    parameter real VDD_NOMINAL = 1.2,        // V at which the ring was measured
    parameter real IREF_NOMINAL = 1e-6,      // A into iref at which the DAC was measured
    parameter real START_DELAY = 0.55e-9,    // s from the data edge to the first drain current
    parameter real NETWORK_CENTRE = 4.4e9,   // Hz, peak of the output network's transimpedance
    parameter real NETWORK_WIDTH = 3.3e9,    // Hz, its -3 dB width
    parameter real SWING = 1.0,              // V peak-to-peak at rf
    parameter real SPUR_DB = -20.0,          // dB of the lines at one and two thirds of the carrier
    parameter real STOP_CYCLES = 2.0,        // carrier cycles from the end of MASK to STOP
    parameter real RELEASE_TIME = 1.0e-9,    // s from STOP until a new edge is taken
    parameter real STEP = 5e-12              // s, time step of the output
) (
    input  real  vdd,
    input  real  vss,
    input  logic data,
    input  logic c0, c1, c2, c3,
    input  logic f0, f1, f2, f3, f4, f5, f6, f7,
    input  logic mw0, mw1,
    input  real  iref,
    output real  out,
    output real  rf
);
    localparam real PI = 3.14159265358979;

    real carrier_hz;
    real window_s;
    real phase;
    real drive;
    real burst_time;
    real ring_down;
    real first_excess;
    real first_period;
    real spur;
    real b0, a1, a2, x1, x2, y1, y2;
    integer coarse;
    integer fine;
    integer half_periods;
    logic busy;

    // tail current of the DAC
    function automatic real dac_current(input integer f, input real reference);
        return (DAC_BASE + f * DAC_STEP) * reference / IREF_NOMINAL;
    endfunction

    // first ring period's excess over a settled one
    function automatic real first_excess_of(input integer f, input real reference);
        real current;
        current = dac_current(f, reference);
        return FIRST_CHARGE / current;
    endfunction

    // settled carrier of the static codes at the present supply
    function automatic real carrier_of(input integer c, input integer f, input real supply, input real reference);
        real current, cap, ring_period;
        current = dac_current(f, reference);
        cap = NODE_CAP + c * CAP_STEP + c * c * CAP_CURVE;
        if (current <= 0.0)
            return 0.0;
        ring_period = EDGE_TIME + c * EDGE_STEP + c * c * EDGE_CURVE + cap / (RING_GAIN * current) + OVERDRIVE / $sqrt(current);
        return 3.0 / ring_period + PUSHING * (supply - VDD_NOMINAL);
    endfunction

    // mean carrier over the slice windows, the first ring period stretched
    function automatic real burst_carrier_of(input integer c, input integer f, input real supply,
                                             input real reference, input integer halves);
        real settled;
        settled = carrier_of(c, f, supply, reference);
        if (settled <= 0.0)
            return 0.0;
        return halves * 1.5 / (halves * 1.5 / settled + first_excess_of(f, reference));
    endfunction

    // decode the code pins
    always_comb begin
        coarse = c0 + c1 + c2 + c3;
        fine = {f7, f6, f5, f4, f3, f2, f1, f0};
        half_periods = 3 + {mw1, mw0};
    end

    initial begin
        rf = 0.0;
        out = 0.0;
        busy = 1'b0;
        spur = 10.0 ** (SPUR_DB / 20.0);
    end

    // bilinear band-pass of the output network, unit gain at its centre
    initial begin : network_filter
        real omega, alpha;
        omega = 2.0 * PI * NETWORK_CENTRE * STEP;
        alpha = $sin(omega) * NETWORK_WIDTH / (2.0 * NETWORK_CENTRE);
        b0 = alpha / (1.0 + alpha);
        a1 = -2.0 * $cos(omega) / (1.0 + alpha);
        a2 = (1.0 - alpha) / (1.0 + alpha);
        ring_down = 8.0 / (PI * NETWORK_WIDTH);
    end

    always @(vdd) if (!busy) out = vdd;

    // one burst for each data edge that arrives while idle
    // An edge that comes while a burst runs is lost, as in the latch, whose reset wins.
    always @(data) begin
        if ($realtime > 0 && !$isunknown(data) && !busy) begin
            busy = 1'b1;
            #(START_DELAY * 1e12);

            // slice windows for the MW code's ring half-periods
            carrier_hz = carrier_of(coarse, fine, vdd, iref);
        end
        if (busy && carrier_hz > 0.0) begin
            first_excess = first_excess_of(fine, iref);
            first_period = 3.0 / carrier_hz + first_excess;
            window_s = half_periods * 1.5 / carrier_hz + first_excess;
            phase = 0.0;
            burst_time = 0.0;
            x1 = 0.0;
            x2 = 0.0;
            y1 = 0.0;
            y2 = 0.0;

            // drain current in the slice windows, then the network rings down
            while (burst_time < window_s + ring_down) begin
                drive = 0.0;
                if (burst_time < window_s)
                    drive = $sin(phase) + spur * ($sin(phase / 3.0) + $sin(2.0 * phase / 3.0));

                // The drain current builds up over the first ring period, as the window and the slices open.
                if (burst_time < first_period)
                    drive = drive * burst_time / first_period;
                rf = b0 * (drive - x2) - a1 * y1 - a2 * y2;
                x2 = x1;
                x1 = drive;
                y2 = y1;
                y1 = rf;
                rf = 0.5 * SWING * rf;
                out = vdd - rf;
                carrier_hz = carrier_of(coarse, fine, vdd, iref);
                if (burst_time < first_period)
                    phase = phase + 2.0 * PI * carrier_hz * (first_period - first_excess) / first_period * STEP;
                else
                    phase = phase + 2.0 * PI * carrier_hz * STEP;
                burst_time = burst_time + STEP;
                #(STEP * 1e12);
            end
            rf = 0.0;
            out = vdd;

            // STOP, then the latch releases
            #((STOP_CYCLES / carrier_hz + RELEASE_TIME) * 1e12);
        end
        busy = 1'b0;
    end
endmodule

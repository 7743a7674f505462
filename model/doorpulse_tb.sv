// doorpulse model testbench
`timescale 1ps/1fs

module doorpulse_tb #(
    parameter real RING_GAIN = 2.0,
    parameter real OVERDRIVE = 0.0,
    parameter real NODE_CAP = 60e-15,
    parameter real CAP_STEP = 9e-15,
    parameter real EDGE_TIME = 200e-12,
    parameter real EDGE_STEP = 10e-12,
    parameter real EDGE_CURVE = 0.0,
    parameter real CAP_CURVE = 0.0,
    parameter real FIRST_CHARGE = 10e-15,
    parameter real DAC_BASE = 177e-6,
    parameter real DAC_STEP = 3.2e-6,
    parameter real PUSHING = 6.65e9,
    parameter real VDD_NOMINAL = 1.2,
    parameter real START_DELAY = 0.55e-9,
    parameter real NETWORK_CENTRE = 4.4e9,
    parameter real NETWORK_WIDTH = 3.3e9,
    parameter real SWING = 1.0,
    parameter real SPUR_DB = -20.0
);
    real vdd, iref, out, rf;
    logic data;
    logic [3:0] coarse_pins;
    logic [7:0] fine_pins;
    logic [1:0] width_pins;

    integer ccode, fcode, mwcode, edges, seed, wave, index, hop;
    real supply, first_ns, spacing_ns, hop_ns, stop_ns, target_hz, carrier, best_error;
    integer coarse, fine, best_coarse, best_fine;
    reg [14:0] prbs;

    doorpulse #(
        .RING_GAIN(RING_GAIN), .OVERDRIVE(OVERDRIVE), .NODE_CAP(NODE_CAP), .CAP_STEP(CAP_STEP),
        .EDGE_TIME(EDGE_TIME), .EDGE_STEP(EDGE_STEP), .EDGE_CURVE(EDGE_CURVE), .CAP_CURVE(CAP_CURVE), .FIRST_CHARGE(FIRST_CHARGE), .DAC_BASE(DAC_BASE), .DAC_STEP(DAC_STEP),
        .PUSHING(PUSHING), .VDD_NOMINAL(VDD_NOMINAL), .START_DELAY(START_DELAY),
        .NETWORK_CENTRE(NETWORK_CENTRE), .NETWORK_WIDTH(NETWORK_WIDTH), .SWING(SWING), .SPUR_DB(SPUR_DB)
    ) dut (
        .vdd(vdd), .vss(0.0), .data(data),
        .c0(coarse_pins[0]), .c1(coarse_pins[1]), .c2(coarse_pins[2]), .c3(coarse_pins[3]),
        .f0(fine_pins[0]), .f1(fine_pins[1]), .f2(fine_pins[2]), .f3(fine_pins[3]),
        .f4(fine_pins[4]), .f5(fine_pins[5]), .f6(fine_pins[6]), .f7(fine_pins[7]),
        .mw0(width_pins[0]), .mw1(width_pins[1]), .iref(iref), .out(out), .rf(rf)
    );

    // write each change of the load voltage
    always @(rf) if (wave != 0) $fdisplay(wave, "%.12e %.6e", $realtime * 1e-12, rf);

    initial begin
        // read the run from the command line
        if (!$value$plusargs("ccode=%d", ccode)) ccode = 2;
        if (!$value$plusargs("fcode=%d", fcode)) fcode = 128;
        if (!$value$plusargs("mwcode=%d", mwcode)) mwcode = 2;
        if (!$value$plusargs("vdd=%f", supply)) supply = VDD_NOMINAL;
        if (!$value$plusargs("edges=%d", edges)) edges = 1;
        if (!$value$plusargs("first_ns=%f", first_ns)) first_ns = 0.5;
        if (!$value$plusargs("spacing_ns=%f", spacing_ns)) spacing_ns = 100.0;
        if (!$value$plusargs("hop_ns=%f", hop_ns)) hop_ns = 0.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = first_ns + edges * spacing_ns;

        // print the code whose burst is nearest a carrier, or every code's settled carrier, and stop
        if ($value$plusargs("search_hz=%f", target_hz)) begin
            best_error = 1e30;
            for (coarse = 0; coarse <= 4; coarse = coarse + 1)
                for (fine = 0; fine <= 255; fine = fine + 1) begin
                    carrier = dut.burst_carrier_of(coarse, fine, supply, 1e-6, 3 + mwcode);
                    if ((carrier - target_hz) ** 2 < best_error) begin
                        best_error = (carrier - target_hz) ** 2;
                        best_coarse = coarse;
                        best_fine = fine;
                    end
                end
            $display("best coarse %0d fine %0d carrier_hz %.6e", best_coarse, best_fine,
                     dut.burst_carrier_of(best_coarse, best_fine, supply, 1e-6, 3 + mwcode));
            $finish;
        end
        if ($test$plusargs("curves")) begin
            for (coarse = 0; coarse <= 4; coarse = coarse + 1)
                for (fine = 0; fine <= 255; fine = fine + 1)
                    $display("curve coarse %0d fine %0d carrier_hz %.6e", coarse, fine,
                             dut.carrier_of(coarse, fine, supply, 1e-6));
            $finish;
        end
        wave = 0;
        begin : open_output
            string path;
            if (!$value$plusargs("wave=%s", path)) begin
                $display("doorpulse_tb: no +wave=FILE given");
                $fatal(1);
            end
            wave = $fopen(path, "w");
            if (wave == 0) begin
                $display("doorpulse_tb: cannot write %s", path);
                $fatal(1);
            end
        end

        // static codes, thermometer C
        coarse_pins = (4'b1 << ccode) - 4'b1;
        fine_pins = fcode;
        width_pins = mwcode;
        vdd = supply;
        iref = 1e-6;
        data = 1'b0;
        prbs = 15'h7fff ^ seed[14:0];
        $fdisplay(wave, "%.12e %.6e", 0.0, 0.0);
        $display("doorpulse_tb: carrier code c %0d f %0d mw %0d, %0d edges", ccode, fcode, mwcode, edges);

        // data edges on a fixed grid, each moved by a pseudo-random hop
        for (index = 0; index < edges; index = index + 1) begin
            prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
            hop = prbs % 1024;
            #((first_ns + index * spacing_ns + hop_ns * hop / 1024.0) * 1e3 - $realtime);
            data = ~data;
        end
        #(stop_ns * 1e3 - $realtime);
        $fdisplay(wave, "%.12e %.6e", $realtime * 1e-12, rf);
        $fclose(wave);
        $display("doorpulse_tb: done at %.3f ns", $realtime / 1e3);
        $finish;
    end
endmodule

// Drives the modulator model with a tone or a DC input and writes its bitstream.
`timescale 1ns/1ps
module tb_model;

    localparam real PI = 3.14159265358979;
    localparam real HALF_PERIOD = 1953.125;  // ns, 256 kHz

    logic clk = 1;
    logic rstn = 0;
    real  u = 0.0;
    logic dout;
    real  x1, x2;
    logic replay = 0, replayed_decision = 0;
    real  x1_peak = 0.0, x2_peak = 0.0;
    real  amplitude, dc, phase;
    integer cycles, bin, length, out, n, source;
    string path, replay_path, line;
    logic replayed[$];                     // decisions to force, the first after reset first

    // The bench writes the parameters from its block runs into this file.
    mudsig_model #(
`include "model_parameters.svh"
    ) dut (.clk(clk), .rstn(rstn), .test(1'b0), .tpol(1'b0), .u(u),
        .replay(replay), .replayed_decision(replayed_decision), .dout(dout), .x1(x1), .x2(x2));

    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("bin=%d", bin)) bin = 77;
        if (!$value$plusargs("length=%d", length)) length = 65536;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 512 + 65536;
        if (!$value$plusargs("bits=%s", path)) path = "bits.txt";
        out = $fopen(path, "w");

        // REPLAYED DECISIONS
        // One 0 or 1 a line; the model runs free once they are used up.
        if ($value$plusargs("replay=%s", replay_path)) begin
            source = $fopen(replay_path, "r");
            if (source == 0) $fatal(1, "cannot read %s", replay_path);
            while ($fgets(line, source)) begin
                while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                    line = line.substr(0, line.len() - 2);
                if (line == "0" || line == "1")
                    replayed.push_back(line == "1");
                else
                    $fatal(1, "%s: line %0d is not a decision: '%s'", replay_path, replayed.size() + 1, line);
            end
            $fclose(source);
            if (replayed.size() == 0) $fatal(1, "%s holds no decision", replay_path);
            if (replayed.size() > cycles) $fatal(1, "%s holds %0d decisions for %0d cycles", replay_path, replayed.size(), cycles);
        end

        // RSTN released while CLK is high
        repeat (4) @(posedge clk);
        #(HALF_PERIOD / 2) rstn = 1;

        for (n = 0; n < cycles; n++) begin
            u = dc + amplitude * $sin(2.0 * PI * bin * n / length + phase);
            replay = n < replayed.size();
            if (replay) replayed_decision = replayed[n];
            @(posedge clk);
            $fdisplay(out, "%0d", dout);
            if (n >= 32) begin
                if ((x1 > 0 ? x1 : -x1) > x1_peak) x1_peak = (x1 > 0 ? x1 : -x1);
                if ((x2 > 0 ? x2 : -x2) > x2_peak) x2_peak = (x2 > 0 ? x2 : -x2);
            end
        end
        $fclose(out);
        $display("x1_peak_v = %f", x1_peak);
        $display("x2_peak_v = %f", x2_peak);
        $finish;
    end

endmodule

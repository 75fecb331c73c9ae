// Runs the ideal loop on a tone or a DC input and writes the bitstream.
`timescale 1ns/1ps
module tb_loop_ideal;

    localparam real PI = 3.14159265358979;

    logic clk = 0;
    logic rst = 1;
    real  u;
    logic v;
    real  x1, x2;
    real  x1_peak = 0.0, x2_peak = 0.0;
    real  amplitude, dc, phase, g, x1_start, x2_start;
    integer cycles, bin, length, out, n;

    loop_ideal dut (.clk(clk), .rst(rst), .u(u), .g(g), .x1_start(x1_start), .x2_start(x2_start),
                    .v(v), .x1(x1), .x2(x2));

    always #1953 clk = ~clk;

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("g=%f", g)) g = 0.0;
        if (!$value$plusargs("x1_start=%f", x1_start)) x1_start = 0.0;
        if (!$value$plusargs("x2_start=%f", x2_start)) x2_start = 0.0;
        if (!$value$plusargs("bin=%d", bin)) bin = 77;
        if (!$value$plusargs("length=%d", length)) length = 65536;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 512 + 65536;
        out = $fopen("bits.txt", "w");
        u = dc;
        repeat (2) @(negedge clk);
        rst = 0;
        for (n = 0; n < cycles; n++) begin
            u = dc + amplitude * $sin(2.0 * PI * bin * n / length + phase);
            @(posedge clk);
            #1;
            $fdisplay(out, "%0d", v);
            if (n >= 32) begin
                if ((x1 > 0 ? x1 : -x1) > x1_peak) x1_peak = (x1 > 0 ? x1 : -x1);
                if ((x2 > 0 ? x2 : -x2) > x2_peak) x2_peak = (x2 > 0 ? x2 : -x2);
            end
        end
        $fclose(out);
        $display("x1_peak_fs = %f", x1_peak);
        $display("x2_peak_fs = %f", x2_peak);
        $finish;
    end

endmodule

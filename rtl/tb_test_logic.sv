// Self-checking testbench of the test logic driving the modulator model.
`timescale 1ns/1ps
module tb_test_logic;

    localparam real HALF_PERIOD = 1953.125;
    localparam int DISCARD_CYCLES = 32;
    localparam int COUNT_CYCLES = 1024;
    localparam int WINDOW_CYCLES = DISCARD_CYCLES + COUNT_CYCLES;
    localparam int FRAME_BITS = 11;
    localparam int EXPECTED_HIGH = 640;
    localparam int EXPECTED_LOW = 384;
    localparam int TOLERANCE = 16;

    logic clk = 1'b0;
    logic rstn = 1'b1;
    logic test = 1'b0;
    real  u = 0.0;
    logic dout;
    logic tpol;
    logic tdo;

    int failures = 0;
    int unknown_outputs = 0;

    mudsig_model modulator (.clk(clk), .rstn(rstn), .test(test), .tpol(tpol), .u(u), .dout(dout), .x1(), .x2());

    test_logic dut (.clk(clk), .rstn(rstn), .test(test), .dout(dout), .tpol(tpol), .tdo(tdo));

    always #(HALF_PERIOD) clk = ~clk;

    // MONITOR
    // Every figure below is taken from the values before each CLK rise, as the registers see them.
    logic last_tpol = 1'b0;
    int   since_change = 0;       // rises since TPOL last changed
    bit   window_open = 0;
    int   reference = 0;
    int   frame_bit = -1;         // -1 while TDO idles
    int   frame_value = 0;
    int   rises = 0;

    int   references[$];          // own counts of each finished window
    logic polarities[$];
    int   frames[$];              // counts decoded from TDO
    int   high_runs[$];           // rises that TPOL stayed high

    always @(posedge clk) begin
        rises++;
        unknown_outputs += $isunknown(tpol) + $isunknown(tdo);

        if (!rstn) begin
            last_tpol = 1'b0;
            since_change = 0;
            window_open = 0;
            frame_bit = -1;
        end else begin
            if (tpol !== last_tpol) begin
                if (last_tpol === 1'b1) high_runs.push_back(since_change);
                last_tpol = tpol;
                since_change = 0;
                reference = 0;
                window_open = 1;
            end
            since_change++;
            if (window_open && since_change > DISCARD_CYCLES) begin
                if ($isunknown(dout)) fail("DOUT unknown inside a counted window");
                reference += (dout === 1'b1);
                if (since_change == WINDOW_CYCLES) begin
                    references.push_back(reference);
                    polarities.push_back(last_tpol);
                    window_open = 0;
                end
            end

            if (frame_bit < 0) begin
                if (tdo === 1'b1) begin
                    frame_bit = 0;
                    frame_value = 0;
                end
            end else begin
                frame_value = 2 * frame_value + (tdo === 1'b1);
                frame_bit++;
                if (frame_bit == FRAME_BITS) begin
                    frames.push_back(frame_value);
                    frame_bit = -1;
                end
            end
        end
    end

    // HELPERS
    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0t ns: %s", $realtime, message);
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic clear_records();
        references.delete();
        polarities.delete();
        frames.delete();
        high_runs.delete();
    endtask

    task automatic assert_reset();
        rstn = 1'b0;
        #1;
        if (tpol !== 1'b0 || tdo !== 1'b0) fail("outputs not cleared as RSTN is asserted");
    endtask

    // Release RSTN while CLK is high, as the modulator needs.
    task automatic release_reset(input int low_cycles);
        cycles(low_cycles);
        #(HALF_PERIOD / 2);
        rstn = 1'b1;
    endtask

    // Assert RSTN away from any edge.
    task automatic pulse_reset(input int low_cycles);
        @(posedge clk);
        #(HALF_PERIOD / 3);
        assert_reset();
        release_reset(low_cycles);
    endtask

    task automatic expect_quiet(input int count, input string label);
        int frames_before;
        frames_before = frames.size();
        repeat (count) begin
            @(posedge clk);
            if (tpol !== 1'b0) fail({"TPOL not low ", label});
            if (tdo !== 1'b0) fail({"TDO not idle low ", label});
        end
        if (frames.size() != frames_before) fail({"frame sent ", label});
    endtask

    // One whole test with TEST high, started from IDLE with empty records.
    task automatic check_sequence(input int start_limit, input string label);
        int waited;

        waited = 0;
        while (tpol !== 1'b1 && waited <= start_limit) begin
            @(posedge clk);
            waited++;
        end
        if (tpol !== 1'b1) begin
            fail($sformatf("%s: TPOL not high within %0d rises", label, start_limit));
            return;
        end

        waited = 0;
        while ((frames.size() < 2 || references.size() < 2) && waited < 2 * WINDOW_CYCLES + 64) begin
            @(posedge clk);
            waited++;
        end

        if (high_runs.size() != 1)
            fail($sformatf("%s: TPOL rose %0d times, expected once", label, high_runs.size()));
        else if (high_runs[0] != WINDOW_CYCLES)
            fail($sformatf("%s: TPOL high for %0d rises, expected %0d", label, high_runs[0], WINDOW_CYCLES));
        if (references.size() != 2) begin
            fail($sformatf("%s: %0d counted windows, expected 2", label, references.size()));
            return;
        end
        if (polarities[0] !== 1'b1 || polarities[1] !== 1'b0)
            fail($sformatf("%s: windows at TPOL %b then %b, expected 1 then 0", label, polarities[0], polarities[1]));
        if (frames.size() != 2) begin
            fail($sformatf("%s: %0d frames on TDO, expected 2", label, frames.size()));
            return;
        end

        for (int i = 0; i < 2; i++) begin
            $display("%s, TPOL %0d: shifted %0d, counted %0d", label, polarities[i], frames[i], references[i]);
            if (frames[i] != references[i])
                fail($sformatf("%s: shifted count %0d differs from the bench's %0d", label, frames[i], references[i]));
        end
        if (frames[0] < EXPECTED_HIGH - TOLERANCE || frames[0] > EXPECTED_HIGH + TOLERANCE)
            fail($sformatf("%s: count at +FS/4 is %0d", label, frames[0]));
        if (frames[1] < EXPECTED_LOW - TOLERANCE || frames[1] > EXPECTED_LOW + TOLERANCE)
            fail($sformatf("%s: count at -FS/4 is %0d", label, frames[1]));

        expect_quiet(64, {"after the ", label});
    endtask

    // SEQUENCE
    initial begin
        #100;
        assert_reset();
        release_reset(4);
        expect_quiet(40, "with TEST low");

        // whole test
        clear_records();
        @(negedge clk);
        test = 1'b1;
        check_sequence(4, "first test");

        // TEST low, then high again
        @(negedge clk);
        test = 1'b0;
        expect_quiet(20, "after TEST falls");
        clear_records();
        @(negedge clk);
        test = 1'b1;
        check_sequence(4, "second test");

        // reset in the middle of the first frame, with TEST held high
        @(negedge clk);
        test = 1'b0;
        cycles(8);
        clear_records();
        @(negedge clk);
        test = 1'b1;
        wait (tdo === 1'b1);
        cycles(3);
        pulse_reset(3);
        clear_records();
        check_sequence(6, "test after a reset");

        // reset with TEST low
        @(negedge clk);
        test = 1'b0;
        cycles(10);
        pulse_reset(2);
        expect_quiet(40, "after a reset with TEST low");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stops a run that hangs without printing any figure.
    initial begin
        #(2.0 * HALF_PERIOD * 12000);
        $display("FAIL: run did not finish");
        $fatal(1);
    end

endmodule

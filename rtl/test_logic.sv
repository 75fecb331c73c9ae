// Production test sequencer: counts DOUT's ones at +FS/4 and -FS/4 and shifts each count out of TDO.
module test_logic (
    input  logic clk,
    input  logic rstn,
    input  logic test,
    input  logic dout,
    output logic tpol,
    output logic tdo
);

    localparam int DISCARD_CYCLES = 32;
    localparam int COUNT_CYCLES = 1024;

    typedef enum logic [1:0] {IDLE, DISCARD, COUNT, DONE} state_t;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [1:0]  test_sync;
    state_t      state;
    logic [9:0]  cycle;
    logic [10:0] ones;
    logic [11:0] frame;        // start bit and count, MSB first

    // RESET AND TEST SYNCHRONISERS
    // RSTN clears every register at once and is released two CLK rises later.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) test_sync <= 2'b00;
        else          test_sync <= {test_sync[0], test};
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            tpol  <= 1'b0;
            cycle <= '0;
            ones  <= '0;
        end else if (!test_sync[1]) begin
            state <= IDLE;
            tpol  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= DISCARD;
                    tpol  <= 1'b1;
                    cycle <= '0;
                end
                DISCARD: begin
                    cycle <= cycle + 1'b1;
                    if (cycle == DISCARD_CYCLES - 1) begin
                        state <= COUNT;
                        cycle <= '0;
                        ones  <= '0;
                    end
                end
                COUNT: begin
                    cycle <= cycle + 1'b1;
                    ones  <= ones + dout;
                    if (cycle == COUNT_CYCLES - 1) begin
                        cycle <= '0;
                        tpol  <= 1'b0;
                        if (tpol) state <= DISCARD;
                        else      state <= DONE;
                    end
                end
                default: ;
            endcase
        end
    end

    // SHIFT OUT
    // The first frame leaves during the second discard, which is longer than a frame.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            frame <= '0;
        else if (state == COUNT && cycle == COUNT_CYCLES - 1)
            frame <= {1'b1, ones + dout};
        else
            frame <= frame << 1;
    end

    assign tdo = frame[11];

endmodule

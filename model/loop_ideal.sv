// Ideal second-order CIFB loop of the modulator, one update a clock.
module loop_ideal #(
    parameter real A1 = 0.25,
    parameter real A2 = 0.5,
    parameter real B2 = 0.125
) (
    input  logic clk,
    input  logic rst,
    input  real  u,          // input, in units of full scale
    output logic v,          // decision, 1 for +1
    output real  x1,
    output real  x2
);

    real feedback;

    always @(posedge clk) begin
        if (rst) begin
            x1 <= 0.0;
            x2 <= 0.0;
            v  <= 1'b0;
        end else begin
            // v[n] = sign(x2[n]); x1[n] = x1[n-1] + a1(u - v); x2[n+1] = x2[n] + a2 x1[n] - b2 v
            feedback = (x2 >= 0.0) ? 1.0 : -1.0;
            v  <= (x2 >= 0.0);
            x1 <= x1 + A1 * (u - feedback);
            x2 <= x2 + A2 * (x1 + A1 * (u - feedback)) - B2 * feedback;
        end
    end

endmodule

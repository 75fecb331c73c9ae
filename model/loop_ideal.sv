// Ideal second-order CIFB loop of the modulator with its resonator, one update a clock.
module loop_ideal #(
    parameter real A1 = 0.25,
    parameter real A2 = 0.5,
    parameter real B2 = 0.125
) (
    input  logic clk,
    input  logic rst,
    input  real  u,          // input, in units of full scale
    input  real  g,          // resonator weight of x2 into x1
    input  real  x1_start,   // states loaded by reset
    input  real  x2_start,
    output logic v,          // decision, 1 for +1
    output real  x1,
    output real  x2
);

    real feedback;
    real x1_next;

    always @(posedge clk) begin
        if (rst) begin
            x1 <= x1_start;
            x2 <= x2_start;
            v  <= 1'b0;
        end else begin
            // v[n] = sign(x2[n])
            // x1[n] = x1[n-1] + a1 (u[n] - v[n]) - g x2[n]
            // x2[n+1] = x2[n] + a2 x1[n] - b2 v[n]
            feedback = (x2 >= 0.0) ? 1.0 : -1.0;
            x1_next = x1 + A1 * (u - feedback) - g * x2;
            v  <= (x2 >= 0.0);
            x1 <= x1_next;
            x2 <= x2 + A2 * x1_next - B2 * feedback;
        end
    end

endmodule

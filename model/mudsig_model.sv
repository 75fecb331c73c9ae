// Real-number model of the MUDSIG modulator, stepped once a phase.
`timescale 1ns/1ps
module mudsig_model #(
    // LOOP
    parameter real FULL_SCALE = 0.6,       // V differential, VREFP - VREFN
    parameter real A1 = 0.25,
    parameter real G = 6e-4,
    parameter real A2 = 0.5,
    parameter real B2 = 0.125,

    // FIRST INTEGRATOR
    parameter real CIN1 = 0.0,             // OTA input capacitance over Ci1
    parameter real INV_GAIN1_0 = 0.0,      // 1/A(v) = c0 + c1 v + c2 v^2, v the output in V
    parameter real INV_GAIN1_1 = 0.0,
    parameter real INV_GAIN1_2 = 0.0,
    parameter real TAU1 = 0.0,             // s, closed loop at the integrating feedback factor
    parameter real SLEW1 = 1e12,           // V/s differential
    parameter real OFFSET1 = 0.0,          // V at the input, left after CDS
    parameter real X1_CLIP = 1e9,          // V differential, from OTA1's output range

    // SECOND INTEGRATOR
    parameter real CIN2 = 0.0,
    parameter real INV_GAIN2_0 = 0.0,
    parameter real INV_GAIN2_1 = 0.0,
    parameter real INV_GAIN2_2 = 0.0,
    parameter real TAU2 = 0.0,
    parameter real SLEW2 = 1e12,
    parameter real OFFSET2 = 0.0,          // V differential that each P1 leaves on x2 beside its charges
    parameter real X2_CLIP = 1e9,

    // COMPARATOR AND NOISE
    parameter real COMPARATOR_OFFSET = 0.0, // V at x2
    parameter real NOISE_SIGMA = 0.0,       // V rms at the input, each cycle
    parameter integer SEED = 1,
    parameter real SETTLE_TIME = 1.9e-6,    // s, P2 and P1 after their non-overlap gaps
    parameter real X1_START = 0.0,          // V, loaded while RSTN is low
    parameter real X2_START = 0.0
) (
    input  logic clk,
    input  logic rstn,
    input  logic test,
    input  logic tpol,
    input  real  u,                        // input in FS
    input  logic replay = 1'b0,            // decision taken from replayed_decision
    input  logic replayed_decision = 1'b0,
    output logic dout,
    output real  x1,                       // V differential
    output real  x2
);

    real    v;                             // decision, +1 or -1
    real    sample;
    integer state = SEED;

    function automatic real inverse_gain1(input real out);
        return INV_GAIN1_0 + INV_GAIN1_1 * out + INV_GAIN1_2 * out * out;
    endfunction

    function automatic real inverse_gain2(input real out);
        return INV_GAIN2_0 + INV_GAIN2_1 * out + INV_GAIN2_2 * out * out;
    endfunction

    // Fraction of a step left after slewing and then settling with one pole
    function automatic real unsettled(input real step, input real tau, input real slew);
        real size, slewing;
        size = (step < 0.0) ? -step : step;
        if (tau <= 0.0 || size == 0.0) return 0.0;
        if (size <= slew * tau) return $exp(-SETTLE_TIME / tau);
        slewing = (size - slew * tau) / slew;
        if (slewing >= SETTLE_TIME) return 1.0 - slew * SETTLE_TIME / size;
        return slew * tau / size * $exp(-(SETTLE_TIME - slewing) / tau);
    endfunction

    function automatic real clip(input real value, input real limit);
        return (value > limit) ? limit : (value < -limit) ? -limit : value;
    endfunction

    function automatic real uniform();
        return ($unsigned($random(state)) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    // P2: decision, then the first integrator's charge transfer
    //   v[n] = sign(x2[n] + offset), or the replayed bit
    //   x1[n] (1 + (1 + a1 + cin1) / A1(x1[n])) = x1[n-1] (1 + 1 / A1(x1[n-1]))
    //                                            + a1 FS (u[n] + os1 + noise - v[n]) - g x2[n]
    //   x1 then falls short of its target by the unsettled part of its travel from the follower level.
    //   Its sides sit at VCM +- x1/2 and keep 60 dB of gain from low1 to high1, so
    //   |x1| <= X1_CLIP = 2 min(high1 - VCM, VCM - low1).
    always @(negedge clk) begin
        real target, carried;
        if (!rstn) begin
            v <= -1.0;
            dout <= #20 1'b0;
        end else begin
            if (replay)
                v = replayed_decision ? 1.0 : -1.0;
            else
                v = (x2 + COMPARATOR_OFFSET >= 0.0) ? 1.0 : -1.0;
            dout <= #20 (v > 0.0);
            sample = test ? (tpol ? 0.25 : -0.25) : u;
            carried = x1 * (1.0 + inverse_gain1(x1));
            target = x1;
            repeat (3)
                target = (carried + A1 * (FULL_SCALE * (sample - v) + OFFSET1 + NOISE_SIGMA * gaussian())
                          - G * x2) / (1.0 + (1.0 + A1 + CIN1) * inverse_gain1(target));
            x1 = clip(target * (1.0 - unsettled(target, TAU1, SLEW1)), X1_CLIP);
        end
    end

    // P1: the second integrator's charge transfer, the step leaving x2 where it was held
    //   x2[n+1] (1 + (1 + a2 + b2 + cin2) / A2(x2[n+1])) = x2[n] (1 + 1 / A2(x2[n])) + a2 x1[n] - b2 FS v[n]
    //                                                    + os2
    //   os2 is what the transistors' P1 adds with x1 and v summing to zero, measured on both integrators.
    //   |x2| <= X2_CLIP = 2 min(high2 - VCM, VCM - low2), from OTA2's range as for x1
    always @(posedge clk) begin
        real target, carried;
        if (!rstn) begin
            x1 = X1_START;
            x2 = X2_START;
        end else begin
            carried = x2 * (1.0 + inverse_gain2(x2));
            target = x2;
            repeat (3)
                target = (carried + A2 * x1 - B2 * FULL_SCALE * v + OFFSET2)
                         / (1.0 + (1.0 + A2 + B2 + CIN2) * inverse_gain2(target));
            x2 = clip(target - (target - x2) * unsettled(target - x2, TAU2, SLEW2), X2_CLIP);
        end
    end

endmodule

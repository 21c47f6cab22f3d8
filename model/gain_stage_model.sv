// Differential stage with a tanh limit and one pole: the buffer, each limiter cell and the driver.
`timescale 1ps / 1ps

module gain_stage_model #(
    parameter real STEP  = 5e-12,
    parameter real GAIN  = 4.0,          // small-signal differential gain
    parameter real POLE  = 3e9,          // Hz
    parameter real SWING = 0.4           // largest differential output, V
) (
    input  logic tick,
    input  logic enable,
    input  real  in,
    output real  out
);

    // The exact step response of the pole for an input held over the step
    localparam real Alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * POLE * STEP);

    real state;

    initial state = 0.0;

    always @(posedge tick)
        if (!enable) state <= 0.0;
        else         state <= state + Alpha * (SWING * $tanh(GAIN * in / SWING) - state);

    assign out = state;

endmodule

// Test current injector at IN: 200 uA or 5 uA of either sign.
`timescale 1ps / 1ps

module injector_model #(
    parameter real BIG_POS   = 200e-6,   // into IN
    parameter real BIG_NEG   = -200e-6,
    parameter real SMALL_POS = 5e-6,
    parameter real SMALL_NEG = -5e-6
) (
    input  logic enable,
    input  logic positive,
    input  logic big,
    output real  current
);

    assign current = !enable ? 0.0
                   : big     ? (positive ? BIG_POS : BIG_NEG)
                   :           (positive ? SMALL_POS : SMALL_NEG);

endmodule

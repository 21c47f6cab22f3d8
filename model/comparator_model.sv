// Static comparator on the driver outputs, low while powered down.
`timescale 1ps / 1ps

module comparator_model #(
    parameter real OFFSET = 0.0          // OUTP - OUTN at which it trips, V
) (
    input  logic enable,
    input  real  inp,
    input  real  inn,
    output logic out
);

    assign out = enable && (inp - inn > OFFSET);

endmodule

// Shunt-feedback transimpedance amplifier with the photodiode on its input.
`timescale 1ps / 1ps

module tia_model #(
    parameter real STEP     = 5e-12,
    parameter real RF       = 600.0,     // feedback resistance, ohm
    parameter real A0       = 4.0,       // core amplifier's gain, RF as its load
    parameter real TAU      = 50e-12,    // core amplifier's time constant
    parameter real C_IN     = 0.2e-12,   // amplifier's input capacitance
    parameter real C_PD     = 0.5e-12,   // photodiode
    parameter real OUT_LOW  = -0.3,      // output limits, from the dark level
    parameter real OUT_HIGH = 0.3
) (
    input  logic tick,
    input  logic enable,
    input  real  current,                // into IN, less the sink
    output real  out                     // from the dark level
);

    real v_in;                           // input node, from the dark level
    real v_out;

    initial begin
        v_in  = 0.0;
        v_out = 0.0;
    end

    // NODE EQUATIONS
    //   (C_PD + C_IN) dv_in/dt = current - (v_in - v_out) / RF
    //   TAU dv_out/dt = -A0 v_in - v_out
    // The output is updated from the new input voltage, which keeps the
    // loop stable at the fixed step.
    always @(posedge tick) begin
        real v_in_next, v_out_next;
        if (!enable) begin
            v_in_next  = 0.0;
            v_out_next = 0.0;
        end else begin
            v_in_next  = v_in + STEP / (C_PD + C_IN) * (current - (v_in - v_out) / RF);
            v_out_next = v_out + STEP / TAU * (-A0 * v_in_next - v_out);
            if (v_out_next < OUT_LOW)  v_out_next = OUT_LOW;
            if (v_out_next > OUT_HIGH) v_out_next = OUT_HIGH;
        end
        v_in  <= v_in_next;
        v_out <= v_out_next;
    end

    assign out = v_out;

endmodule

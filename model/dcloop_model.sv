// DC-cancellation loop: ripple filter, Gm-C integrator with hold, and the sink beside its pedestal.
`timescale 1ps / 1ps

module dcloop_model #(
    parameter real STEP     = 5e-12,
    parameter real FILTER   = 1e6,       // ripple filter and the copies' pole, Hz
    parameter real GM       = 50e-9,     // integrator's output current per volt of limiter output
    parameter real I_MAX    = 20e-9,     // integrator's largest output current
    parameter real OFFSET   = 0.0,       // limiter output at which the integrator rests, V
    parameter real C_I      = 30e-12,    // control node
    parameter real CTL_DARK = 0.7,       // control voltage that cancels no current
    parameter real VDD      = 1.8
) (
    input  logic tick,
    input  logic enable,
    input  logic hold,
    input  real  sense,                  // limiter output, differential
    output real  sink                    // drawn from IN, pedestal included
);
    import carlimo_params::SinkPoints, carlimo_params::SinkStep, carlimo_params::sink_table;

    localparam real Alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * FILTER * STEP);

    real filtered;
    real ctl;

    initial begin
        filtered = 0.0;
        ctl      = CTL_DARK;
    end

    // INTEGRATOR
    // The pair's output current saturates as a tanh. With hold asserted, or
    // with no bias, the control node floats, and its leakage is left out.
    always @(posedge tick) begin
        real ctl_next;
        filtered <= filtered + Alpha * (sense - filtered);
        ctl_next = ctl;
        if (enable && !hold)
            ctl_next = ctl + STEP / C_I * I_MAX * $tanh(GM * (filtered - OFFSET) / I_MAX);
        if (ctl_next < 0.0) ctl_next = 0.0;
        if (ctl_next > VDD) ctl_next = VDD;
        ctl <= ctl_next;
    end

    // SINK
    // Tabulated from the sink device, its degeneration and its current limit,
    // less the pedestal, which keeps it conducting in the dark.
    assign sink = enable ? sink_current(ctl) : 0.0;

    function automatic real sink_current(input real v);
        int  k;
        real share;
        k = int'($floor(v / SinkStep));
        if (k < 0)              return sink_table(0);
        if (k >= SinkPoints - 1) return sink_table(SinkPoints - 1);
        share = v / SinkStep - k;
        return (1.0 - share) * sink_table(k) + share * sink_table(k + 1);
    endfunction

    // BENCH ACCESS
    // The model starts at the dark operating point. A bench can start it at
    // the operating point of a given input average, or at any control voltage
    // (0 V after power-up).
    task automatic set_control(input real volts);
        ctl = volts;
    endtask

    task automatic preset(input real amps);
        real low, high, middle;
        low  = 0.0;
        high = VDD;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (sink_current(middle) < amps) low = middle;
            else                             high = middle;
        end
        ctl = 0.5 * (low + high);
    endtask

endmodule

// DC-cancellation loop: ripple filter, Gm-C integrator with hold, acquisition booster and the sink beside its pedestal.
`timescale 1ps / 1ps

module dcloop_model #(
    parameter real STEP           = 5e-12,
    parameter real FILTER         = 1e6,      // ripple filter and the copies' pole, Hz
    parameter real GM             = 50e-9,    // integrator's output current per volt of limiter output
    parameter real I_MAX          = 20e-9,    // integrator's largest output current
    parameter real OFFSET         = 0.0,      // limiter output at which the integrator rests, V
    parameter real C_I            = 30e-12,   // control node
    parameter real CTL_DARK       = 0.7,      // control voltage that cancels no current
    parameter real VDD            = 1.8,
    parameter real BOOST_FILTER   = 0.6e6,    // booster's own filter on the limiter output, Hz
    parameter real BOOST_UP       = 1e-6,     // into C_I while boosting up
    parameter real BOOST_DOWN     = 47e-9,    // out of C_I while boosting down
    parameter real THRESHOLD_UP   = 25e-3,    // filtered limiter output beyond which a side arms, V
    parameter real THRESHOLD_DOWN = -25e-3,
    parameter real ARM_UP         = 2.5e-6,   // time beyond the threshold before a boost starts
    parameter real ARM_DOWN       = 2.5e-6,
    parameter real LOCK_TIME      = 7.1e-6,   // quiet time that clears a lock (drawn DC loop at tt; 9.1 us at slow)
    parameter real PULL           = 15e-9,    // integrator's extra sink after a long up boost
    parameter real PULL_TIME      = 3e-6      // its rise and decay
) (
    input  logic tick,
    input  logic enable,
    input  logic hold,
    input  real  sense,                  // limiter output, differential
    output real  sink                    // drawn from IN, pedestal included
);
    import carlimo_params::SinkPoints, carlimo_params::SinkStep, carlimo_params::sink_table;

    localparam real Alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * FILTER * STEP);
    localparam real BoostAlpha = 1.0 - $exp(-2.0 * 3.14159265358979 * BOOST_FILTER * STEP);
    localparam real PullAlpha = 1.0 - $exp(-STEP / PULL_TIME);

    real  filtered;
    real  ctl;
    real  boost_sense;                   // booster's filtered limiter output
    real  armed_up, armed_down;          // time spent arming, s
    real  lock_up, lock_down;            // quiet time still to run on each side's lock, s
    real  pull;                          // integrator's extra sink from the up boost, A
    logic boost_up, boost_down;

    initial begin
        filtered = 0.0;
        ctl      = CTL_DARK;
        rest_booster();
    end

    // BOOSTER
    // A side's timer runs while the filtered output stands beyond its
    // threshold and its lock is clear, and restarts once the output is back
    // inside, which ends a boost at once. Either boost sets the up side's
    // lock and only a down boost sets the down side's, so an up boost that
    // overshoots can be pulled back at once. A lock runs down only while the
    // filtered output stays inside both thresholds, and clears after
    // LOCK_TIME of that; while the output stands outside, it holds. HOLD
    // gates both outputs but not the timers.
    always @(posedge tick) begin
        logic above, below, quiet;
        if (enable) begin
            above = boost_sense > THRESHOLD_UP;
            below = boost_sense < THRESHOLD_DOWN;
            quiet = !above && !below;
            boost_sense <= boost_sense + BoostAlpha * (sense - boost_sense);

            if (!above || (lock_up > 0.0 && !boost_up))     armed_up <= 0.0;
            else                                            armed_up <= armed_up + STEP;
            if (!below || (lock_down > 0.0 && !boost_down)) armed_down <= 0.0;
            else                                            armed_down <= armed_down + STEP;

            if (boost_up || boost_down) lock_up <= LOCK_TIME;
            else if (quiet)             lock_up <= lock_up > STEP ? lock_up - STEP : 0.0;
            if (boost_down)             lock_down <= LOCK_TIME;
            else if (quiet)             lock_down <= lock_down > STEP ? lock_down - STEP : 0.0;

            boost_up   <= above && armed_up >= ARM_UP && !hold;
            boost_down <= below && armed_down >= ARM_DOWN && !hold;
        end else begin
            boost_up   <= 1'b0;
            boost_down <= 1'b0;
        end
    end

    // INTEGRATOR
    // The pair's output current saturates as a tanh. A boost shorts the
    // pair's inputs, so its current decays to the offset's at the filter's
    // pole. The up boost also feeds the output mirror, which then sinks PULL
    // and keeps sinking for about PULL_TIME after the boost, against the
    // boost's overshoot. With hold asserted, or with no bias, the control
    // node floats, and its leakage is left out.
    always @(posedge tick) begin
        real ctl_next, current;
        filtered <= filtered + Alpha * ((boost_up || boost_down ? 0.0 : sense) - filtered);
        pull     <= pull + PullAlpha * ((boost_up ? PULL : 0.0) - pull);
        current = I_MAX * $tanh(GM * (filtered - OFFSET) / I_MAX) - pull;
        if (boost_up)   current = current + BOOST_UP;
        if (boost_down) current = current - BOOST_DOWN;
        ctl_next = ctl;
        if (enable && !hold)
            ctl_next = ctl + STEP / C_I * current;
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
    // (0 V after power-up). Either way the booster starts at rest, with its
    // timers and locks discharged.
    task automatic rest_booster();
        boost_sense = 0.0;
        armed_up    = 0.0;
        armed_down  = 0.0;
        lock_up     = 0.0;
        lock_down   = 0.0;
        pull        = 0.0;
        boost_up    = 1'b0;
        boost_down  = 1'b0;
    endtask

    task automatic set_control(input real volts);
        ctl = volts;
        rest_booster();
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
        rest_booster();
    endtask

endmodule

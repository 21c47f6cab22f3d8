// Testbench that drives the receiver model with a tone, a stimulus file or the production test, and writes its outputs.
`timescale 1ps / 100fs

module tb_model;

    localparam int MaxPoints = 1 << 18;
    localparam int StepPs = 5;

    real  photocurrent = 0.0;
    real  outp, outn;
    real  ibias = 50e-6;
    real  vdd = 1.8;
    real  vss = 0.0;
    logic tck = 1'b0;
    logic trst_n = 1'b0;
    logic tmode = 1'b0;
    logic tpass, tdone;

    carlimo dut (
        .IN(photocurrent), .OUTP(outp), .OUTN(outn), .IBIAS(ibias),
        .TCK(tck), .TRST_N(trst_n), .TMODE(tmode), .TPASS(tpass), .TDONE(tdone),
        .VDD(vdd), .VSS(vss)
    );

    // OPTIONS
    real   tone_hz = 0.0;                // sine of tone_amp amperes about the average
    real   tone_amp = 0.0;
    real   average = 0.0;                // input average, also the DC loop's starting point
    real   time_scale = 1.0;             // stimulus file's times are multiplied by this
    real   stop_ns = 100.0;
    real   write_ps = 5.0;               // output sample interval
    int    power_up = 0;                 // start with C_I discharged, not at the operating point
    real   test_ns = -1.0;               // production test from this time on
    string stimulus = "";
    string waveform = "";
    string record = "";                  // period figures and zero crossings
    string pattern_bits = "";            // PRBS7 period of the stimulus, for the record
    real   first_bit_ps = 0.0;           // start of the pattern's first bit in the stimulus

    // STIMULUS FILE
    real pwl_time [0:MaxPoints-1];
    real pwl_current [0:MaxPoints-1];
    int  pwl_count = 0;
    int  pwl_index = 0;

    task automatic read_stimulus();
        int  file, found;
        real t, i;
        file = $fopen(stimulus, "r");
        if (file == 0) $fatal(1, "tb_model: cannot open %s", stimulus);
        while (!$feof(file)) begin
            found = $fscanf(file, "%e %e\n", t, i);
            if (found == 2) begin
                if (pwl_count == MaxPoints) $fatal(1, "tb_model: more than %0d points in %s", MaxPoints, stimulus);
                pwl_time[pwl_count]    = t * time_scale;
                pwl_current[pwl_count] = i;
                pwl_count++;
            end else if (found != -1) begin
                $fatal(1, "tb_model: unreadable line in %s", stimulus);
            end
        end
        $fclose(file);
        if (pwl_count < 2) $fatal(1, "tb_model: fewer than two points in %s", stimulus);
    endtask

    function automatic real stimulus_at(input real t);
        while (pwl_index < pwl_count - 2 && pwl_time[pwl_index + 1] <= t) pwl_index++;
        if (t <= pwl_time[0])             return pwl_current[0];
        if (t >= pwl_time[pwl_count - 1]) return pwl_current[pwl_count - 1];
        return pwl_current[pwl_index] + (pwl_current[pwl_index + 1] - pwl_current[pwl_index])
               * (t - pwl_time[pwl_index]) / (pwl_time[pwl_index + 1] - pwl_time[pwl_index]);
    endfunction

    // PERIOD RECORD
    // For every pattern period, the eye on the step grid: the sample q steps
    // after a bit's start counts for that bit's level, over 2.5 unit
    // intervals, as the eye script searches its sampling offset. A period is
    // closed once its last bit's span has passed, so two periods are open at
    // a time, each in a slot of its own. The duty cycle counts each step
    // high, or the share of it before or after a zero crossing.
    localparam int Bits = 127;
    localparam int UnitSteps = 160;
    localparam int SpanSteps = 400;

    logic pattern [Bits];
    real  lowest_one [2 * SpanSteps];
    real  highest_zero [2 * SpanSteps];
    real  duty [2];                      // %, of each open period
    real  control [2];                   // ctl at each open period's end, V
    int   boosting [2];                  // 1 up, -1 down at each open period's end
    int   locks [2];                     // sides of the booster locked at each open period's end
    real  high_steps = 0.0;
    real  last_difference = 0.0;
    int   first_step;
    int   record_file, crossing_file;

    // Position of the present sample: step within its bit, the bit within
    // its period, the period
    int unit_step = 0;
    int bit_in_period = 0;
    int period = 0;
    int closing_step = -1;               // within the present period, or -1 when none is open

    task automatic clear_slot(input int slot);
        for (int q = 0; q < SpanSteps; q++) begin
            lowest_one[slot * SpanSteps + q]   = 1e9;
            highest_zero[slot * SpanSteps + q] = -1e9;
        end
    endtask

    task automatic close_period(input int closed);
        int  slot, best;
        real opening;
        slot    = closed % 2;
        best    = 0;
        opening = -1e9;
        for (int q = 0; q < SpanSteps; q++)
            if (lowest_one[slot * SpanSteps + q] - highest_zero[slot * SpanSteps + q] > opening) begin
                opening = lowest_one[slot * SpanSteps + q] - highest_zero[slot * SpanSteps + q];
                best    = q;
            end
        $fdisplay(record_file, "%0d %.6f %0d %.5f %.6f %0d %0d", closed, opening, best * StepPs, duty[slot],
                  control[slot], boosting[slot], locks[slot]);
        clear_slot(slot);
    endtask

    task automatic take_sample(input int step, input real difference);
        int  index, q, slot;
        real high;
        high = 0.0;
        if (difference > 0.0 && last_difference > 0.0)
            high = 1.0;
        else if (difference > 0.0 && last_difference <= 0.0)
            high = difference / (difference - last_difference);
        else if (difference <= 0.0 && last_difference > 0.0)
            high = last_difference / (last_difference - difference);
        if ((difference > 0.0) != (last_difference > 0.0) && step > 1)
            $fdisplay(crossing_file, "%.4f", (step - difference / (difference - last_difference)) * StepPs);
        last_difference = difference;
        if (step < first_step) return;
        high_steps += high;

        // This bit and the two before it
        for (int back = 0; back < 3; back++) begin
            q     = unit_step + back * UnitSteps;
            index = bit_in_period - back;
            slot  = period % 2;
            if (index < 0) begin
                index += Bits;
                slot   = 1 - slot;
                if (period == 0) continue;
            end
            if (q >= SpanSteps) continue;
            if (pattern[index]) begin
                if (difference < lowest_one[slot * SpanSteps + q]) lowest_one[slot * SpanSteps + q] = difference;
            end else begin
                if (difference > highest_zero[slot * SpanSteps + q]) highest_zero[slot * SpanSteps + q] = difference;
            end
        end

        // The last bit's span of the period before ends here
        if (bit_in_period * UnitSteps + unit_step == closing_step) begin
            close_period(period - 1);
            closing_step = -1;
        end

        // Period ends: the duty cycle and ctl now, the eye when its last bit's span has passed
        unit_step++;
        if (unit_step == UnitSteps) begin
            unit_step = 0;
            bit_in_period++;
            if (bit_in_period == Bits) begin
                slot           = period % 2;
                duty[slot]     = 100.0 * high_steps / (Bits * UnitSteps);
                control[slot]  = dut.dc_loop.ctl;
                boosting[slot] = dut.dc_loop.boost_up ? 1 : dut.dc_loop.boost_down ? -1 : 0;
                locks[slot]    = (dut.dc_loop.lock_up > 0.0 ? 1 : 0) + (dut.dc_loop.lock_down > 0.0 ? 1 : 0);
                high_steps     = 0.0;
                bit_in_period  = 0;
                period++;
                closing_step   = SpanSteps - UnitSteps - 1;
            end
        end
    endtask

    // PRODUCTION TEST
    // The tester's timing of the production-test deck, from test_ns on: TCK
    // crosses at 10.5 ns and every 20 ns after, TRST_N is released at
    // 60.5 ns and TMODE rises at 100.5 ns. TPASS and TDONE are read at
    // 1.49 us, as the deck reads them.
    task automatic production_test();
        #(test_ns * 1e3);
        fork
            begin
                #10500;
                forever begin
                    tck = 1'b1;
                    #10000 tck = 1'b0;
                    #10000;
                end
            end
            begin
                #60500 trst_n = 1'b1;
                #40000 tmode = 1'b1;
            end
        join_none
        #1490000;
        $display("tpass = %0d", tpass === 1'b1);
        $display("tdone = %0d", tdone === 1'b1);
    endtask

    // STEP
    // At every falling edge of the model's step clock the outputs hold the
    // tick before, and the input set here is the one the next tick takes.
    real next_write = 0.0;
    int  waveform_file = 0;
    int  step = 0;

    always @(negedge dut.tick) begin
        real t;
        step++;
        t = step * StepPs * 1e-12;
        if (waveform_file != 0 && $realtime >= next_write) begin
            $fdisplay(waveform_file, "%.6e %.9e %.9e", t, outp, outn);
            next_write = next_write + write_ps;
        end
        if (record_file != 0) take_sample(step, outp - outn);
        if (stimulus != "")     photocurrent = stimulus_at(t);
        else if (tone_amp != 0) photocurrent = average + tone_amp * $sin(2.0 * 3.14159265358979 * tone_hz * t);
    end

    // RUN
    initial begin
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("tone_amp=%f", tone_amp));
        void'($value$plusargs("average=%f", average));
        void'($value$plusargs("time_scale=%f", time_scale));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("write_ps=%f", write_ps));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("power_up=%d", power_up));
        void'($value$plusargs("test_ns=%f", test_ns));
        void'($value$plusargs("stimulus=%s", stimulus));
        void'($value$plusargs("waveform=%s", waveform));
        void'($value$plusargs("record=%s", record));
        void'($value$plusargs("pattern=%s", pattern_bits));
        void'($value$plusargs("first_bit_ps=%f", first_bit_ps));
        if (stimulus != "") read_stimulus();
        if (stimulus != "") photocurrent = stimulus_at(0.0);
        else                photocurrent = average;

        if (power_up != 0) dut.dc_loop.set_control(0.0);
        else               dut.dc_loop.preset(average);

        if (waveform != "") begin
            waveform_file = $fopen(waveform, "w");
            if (waveform_file == 0) $fatal(1, "tb_model: cannot write %s", waveform);
            $fdisplay(waveform_file, "time v(outp) v(outn)");
        end
        if (record != "") begin
            if (pattern_bits.len() != Bits) $fatal(1, "tb_model: the record needs a %0d-bit pattern", Bits);
            for (int k = 0; k < Bits; k++) pattern[k] = pattern_bits[k] == "1";
            first_step = int'(first_bit_ps) / StepPs;
            if (first_step * StepPs != int'(first_bit_ps)) $fatal(1, "tb_model: the first bit is off the step grid");
            clear_slot(0);
            clear_slot(1);
            high_steps = 0.0;
            record_file   = $fopen({record, "_periods.txt"}, "w");
            crossing_file = $fopen({record, "_crossings.txt"}, "w");
            if (record_file == 0 || crossing_file == 0) $fatal(1, "tb_model: cannot write %s", record);
            $fdisplay(record_file, "# period eye_v offset_ps duty_pct ctl_v boost locks");
            $fdisplay(crossing_file, "# zero crossings of OUTP - OUTN, ps");
        end

        if (test_ns >= 0.0) production_test();
        else                #(stop_ns * 1e3);
        if (waveform_file != 0) $fclose(waveform_file);
        if (record_file != 0) begin
            $fclose(record_file);
            $fclose(crossing_file);
        end
        $display("tb_model complete");
        $finish;
    end

endmodule

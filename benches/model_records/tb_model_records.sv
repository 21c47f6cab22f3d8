// Long PRBS7 records of the receiver model in mission mode, one line for every pattern period.
`timescale 1ps / 100fs

module tb_model_records;

    // PATTERN AND TIMING
    localparam int Bits = 127;
    localparam int StepPs = 5;
    localparam int UnitSteps = 160;          // 800 ps
    localparam int EdgeSteps = 20;           // 100 ps, linear, centred on the bit boundary
    localparam int PeriodSteps = Bits * UnitSteps;
    localparam int Phases = 2 * UnitSteps;   // sampling phases over two bits, for any latency
    localparam real ExtinctionRatio = 10.0;

    real  photocurrent;
    real  outp, outn;
    real  ibias = 50e-6;
    real  vdd = 1.8;
    real  vss = 0.0;
    logic tck, trst_n, tmode;
    logic tpass, tdone;

    carlimo dut (
        .IN(photocurrent), .OUTP(outp), .OUTN(outn), .IBIAS(ibias),
        .TCK(tck), .TRST_N(trst_n), .TMODE(tmode), .TPASS(tpass), .TDONE(tdone),
        .VDD(vdd), .VSS(vss)
    );

    // OPTIONS
    real   ipp;                 // A
    real   start_offset;        // DC loop started this far above the input average, A
    real   start_control;       // V, used when at_control is set
    int    at_control;
    int    dark_periods;        // periods of no light before the traffic
    int    periods;             // periods of traffic
    string record;

    logic pattern [Bits];

    function automatic real level(input int bit_index, input real zero, input real one);
        if (bit_index < 0 && dark_periods > 0) return 0.0;
        return pattern[((bit_index % Bits) + Bits) % Bits] ? one : zero;
    endfunction

    // Photocurrent a given number of steps after the first bit begins. A
    // record of 20 ms holds 4e9 steps, beyond the range of an int.
    function automatic real current_at(input longint steps, input real zero, input real one);
        int  bit_index, position;
        real here;
        bit_index = steps >= 0 ? int'(steps / longint'(UnitSteps)) : -1;
        position  = int'(steps - longint'(bit_index) * UnitSteps);
        here      = level(bit_index, zero, one);
        if (position < EdgeSteps / 2)
            return here + (level(bit_index - 1, zero, one) - here) * real'(EdgeSteps / 2 - position) / EdgeSteps;
        if (position >= UnitSteps - EdgeSteps / 2)
            return here + (level(bit_index + 1, zero, one) - here)
                        * real'(position - (UnitSteps - EdgeSteps / 2)) / EdgeSteps;
        return here;
    endfunction

    // PERIOD FIGURES
    real high_time;             // steps
    real last_difference;
    real lowest_one [Phases];
    real highest_zero [Phases];

    task automatic clear_period();
        high_time = 0.0;
        for (int q = 0; q < Phases; q++) begin
            lowest_one[q]   = 1e9;
            highest_zero[q] = -1e9;
        end
    endtask

    // The model's outputs move in 5 ps ticks, and with 160 ticks to a bit
    // every edge would cross on the same grid, so the high time is read from
    // a straight line between samples. For the eye, a sample belongs to the
    // bit that began q steps before it, for both bits that can own it, from
    // the start of the traffic on.
    task automatic take_sample(input longint steps);
        real difference;
        int  bit_index, q;
        difference = outp - outn;
        if (difference > 0.0 && last_difference > 0.0)
            high_time += 1.0;
        else if (difference > 0.0 && last_difference <= 0.0)
            high_time += difference / (difference - last_difference);
        else if (difference <= 0.0 && last_difference > 0.0)
            high_time += last_difference / (last_difference - difference);
        last_difference = difference;
        if (steps < 0) return;
        for (int back = 0; back < 2; back++) begin
            bit_index = int'(steps / longint'(UnitSteps)) - back;
            q         = int'(steps - longint'(bit_index) * UnitSteps);
            if (bit_index < 0 || q >= Phases) continue;
            if (level(bit_index, 0.0, 1.0) > 0.5) begin
                if (difference < lowest_one[q]) lowest_one[q] = difference;
            end else begin
                if (difference > highest_zero[q]) highest_zero[q] = difference;
            end
        end
    endtask

    initial begin
        int     file, lfsr, best_phase;
        longint steps, first;
        real    zero, one, average, eye;

        record = "record";
        ipp = 20e-6;
        start_offset = 0.0;
        start_control = 0.0;
        at_control = 0;
        dark_periods = 0;
        periods = 10;
        void'($value$plusargs("record=%s", record));
        void'($value$plusargs("ipp=%f", ipp));
        void'($value$plusargs("start_offset=%f", start_offset));
        void'($value$plusargs("start_control=%f", start_control));
        void'($value$plusargs("at_control=%d", at_control));
        void'($value$plusargs("dark_periods=%d", dark_periods));
        void'($value$plusargs("periods=%d", periods));

        // PRBS7, x^7 + x^6 + 1, seed all ones
        lfsr = 'h7f;
        for (int k = 0; k < Bits; k++) begin
            pattern[k] = lfsr[6] ^ lfsr[5];
            lfsr       = ((lfsr << 1) | int'(pattern[k])) & 'h7f;
        end

        zero    = ipp / (ExtinctionRatio - 1.0);
        one     = zero + ipp;
        average = 0.0;
        for (int k = 0; k < Bits; k++) average += pattern[k] ? one : zero;
        average /= Bits;

        last_difference = 0.0;

        // MISSION MODE, TCK IDLE
        tck    = 1'b0;
        trst_n = 1'b1;
        tmode  = 1'b0;

        if (at_control != 0) dut.dc_loop.set_control(start_control);
        else                 dut.dc_loop.preset(average + start_offset);

        file = $fopen({record, ".txt"}, "w");
        if (file == 0) $fatal(1, "tb_model_records: cannot write %s.txt", record);
        $fdisplay(file, "# %s: PRBS7 at 1.25 Gb/s, Ipp %.3e A, zero %.4e A, one %.4e A, average %.4e A",
                  record, ipp, zero, one, average);
        $fdisplay(file, "time_us duty_pct eye_mv phase_ps ctl_v sink_ua");

        // PERIODS
        // The current set at each 5 ps step is the one that the model's next
        // tick takes. The traffic's first bit begins after the dark periods.
        first = longint'(dark_periods) * PeriodSteps;
        for (int period = 0; period < dark_periods + periods; period++) begin
            clear_period();
            for (int k = 0; k < PeriodSteps; k++) begin
                steps        = longint'(period) * PeriodSteps + longint'(k) - first;
                photocurrent = current_at(steps, zero, one);
                #StepPs;
                take_sample(steps);
            end
            eye        = period < dark_periods ? 0.0 : -1e9;
            best_phase = 0;
            for (int q = 0; q < Phases && period >= dark_periods; q++)
                if (lowest_one[q] - highest_zero[q] > eye) begin
                    eye        = lowest_one[q] - highest_zero[q];
                    best_phase = q;
                end
            if (tpass !== 1'b0 || tdone !== 1'b0) $fatal(1, "tb_model_records: test outputs high in mission mode");
            $fdisplay(file, "%.6f %.5f %.4f %0d %.6f %.5f", $realtime * 1e-6,
                      100.0 * high_time / PeriodSteps, 1e3 * eye, best_phase * StepPs,
                      dut.dc_loop.ctl, 1e6 * dut.dc_loop.sink);
        end
        $fclose(file);
        $display("%s complete, %0d periods", record, dark_periods + periods);
        $finish;
    end

endmodule

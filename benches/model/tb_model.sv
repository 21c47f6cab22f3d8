// Testbench that drives the receiver model with a tone or a stimulus file and writes its outputs.
`timescale 1ps / 100fs

module tb_model;

    localparam int MaxPoints = 8192;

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
    string stimulus = "";
    string waveform = "model.txt";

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

    // RUN
    initial begin
        int  file;
        real t, next_write;

        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("tone_amp=%f", tone_amp));
        void'($value$plusargs("average=%f", average));
        void'($value$plusargs("time_scale=%f", time_scale));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("write_ps=%f", write_ps));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("stimulus=%s", stimulus));
        void'($value$plusargs("waveform=%s", waveform));
        if (stimulus != "") read_stimulus();

        dut.dc_loop.preset(average);
        file = $fopen(waveform, "w");
        if (file == 0) $fatal(1, "tb_model: cannot write %s", waveform);
        $fdisplay(file, "time v(outp) v(outn)");

        next_write = 0.0;
        while ($realtime < stop_ns * 1e3) begin
            t = $realtime * 1e-12;
            if (stimulus != "") photocurrent = stimulus_at(t);
            else                photocurrent = average + tone_amp * $sin(2.0 * 3.14159265358979 * tone_hz * t);
            #5;
            if ($realtime >= next_write) begin
                $fdisplay(file, "%.6e %.9e %.9e", $realtime * 1e-12, outp, outn);
                next_write = next_write + write_ps;
            end
        end
        $fclose(file);
        $display("tb_model complete");
        $finish;
    end

endmodule

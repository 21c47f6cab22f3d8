// Reset and mission-mode idle test of the production-test sequencer.
`timescale 1ns / 1ps

module tb_seq_reset;

    localparam int Starts = 9;        // start 0 leaves every flip-flop unknown
    localparam time HalfPeriod = 10ns;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic tmode = 1'b0;
    logic cmp = 1'b0;
    logic hold, inj_en, inj_pos, inj_big, cmp_en, pass, done;

    test_sequencer dut (
        .clk, .rst_n, .tmode, .cmp,
        .hold, .inj_en, .inj_pos, .inj_big, .cmp_en, .pass, .done
    );

    // OUTPUT GROUPS
    logic [6:0] outputs;
    logic [4:0] test_outputs;
    logic [6:0] unknown_seen = '0;
    logic [4:0] high_idle_seen = '0;

    assign outputs      = {hold, inj_en, inj_pos, inj_big, cmp_en, pass, done};
    assign test_outputs = {hold, inj_en, inj_pos, inj_big, cmp_en};

    task automatic check_known();
        for (int i = 0; i < 7; i++)
            if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;
    endtask

    // An unknown enable counts as high, because it is not shown to be off.
    task automatic check_idle();
        for (int i = 0; i < 5; i++)
            if (test_outputs[i] !== 1'b0) high_idle_seen[i] = 1'b1;
    endtask

    task automatic clock(input int cycles);
        repeat (cycles) begin
            #HalfPeriod clk = 1'b1;
            #HalfPeriod clk = 1'b0;
        end
    endtask

    // RANDOM FLIP-FLOP STATES
    // The register list follows the RTL. A flip-flop missing from it is
    // still covered by start 0, where it stays unknown.
    task automatic scramble(inout int seed);
        dut.reset_sync = $random(seed);
        dut.tmode_sync = $random(seed);
        dut.running    = $random(seed);
        dut.cycle      = $random(seed);
        dut.failed     = $random(seed);
        dut.hold_q     = $random(seed);
        dut.inj_en_q   = $random(seed);
        dut.inj_pos_q  = $random(seed);
        dut.inj_big_q  = $random(seed);
        dut.cmp_en_q   = $random(seed);
        dut.pass_q     = $random(seed);
        dut.done_q     = $random(seed);
    endtask

    initial begin
        int seed;

        for (int start = 0; start < Starts; start++) begin
            seed = 1000 + 17 * start;

            // MISSION MODE, TCK IDLE
            rst_n = 1'b1;
            tmode = 1'b0;
            clk   = start[0];
            cmp   = $random(seed);
            #1ns;
            if (start != 0) scramble(seed);
            #1ns check_idle();
            cmp = ~cmp;
            #1us check_idle();

            // RESET WITH TCK IDLE
            rst_n = 1'b0;
            #1ns check_known();
            tmode = 1'b1;
            #1ns check_known();

            // RESET WITH TCK RUNNING
            clk = 1'b0;
            clock(4);
            check_known();

            // RELEASE AND RUN THE TEST
            #(HalfPeriod / 2) rst_n = 1'b1;
            for (int i = 0; i < 50; i++) begin
                cmp = inj_pos;
                clock(1);
                check_known();
            end
            tmode = 1'b0;
            #1ns check_known();
            clock(4);
            check_known();
        end

        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("test_outputs_high_idle = %0d", $countones(high_idle_seen));
        $display("seq_reset complete, %0d starts", Starts);
        $finish;
    end

endmodule

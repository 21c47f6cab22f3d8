// Production-test sequencer that steps the injector and checks the comparator under the tester clock.
`timescale 1ns / 1ps

module test_sequencer (
    input  logic clk,      // TCK, 50 MHz
    input  logic rst_n,    // TRST_N
    input  logic tmode,    // TMODE, raw pin
    input  logic cmp,      // comparator verdict, 1 when OUTP is above OUTN
    output logic hold,
    output logic inj_en,
    output logic inj_pos,  // 1 sources current into IN, 0 sinks it
    output logic inj_big,  // 1 for 200 uA, 0 for 5 uA
    output logic cmp_en,
    output logic pass,
    output logic done
);

    // STEP BOUNDARIES
    localparam logic [5:0] HoldStart     = 6'd4;
    localparam logic [5:0] InjectorOn    = 6'd4;  // a cycle ahead of the first step
    localparam logic [5:0] BigPosStart   = 6'd5;
    localparam logic [5:0] BigNegStart   = 6'd13;
    localparam logic [5:0] SmallPosStart = 6'd21;
    localparam logic [5:0] SmallNegStart = 6'd29;
    localparam logic [5:0] LastCycle     = 6'd37;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // TMODE SYNCHRONISER
    // Cleared by the raw pin, so TMODE and TRST_N can be released in either
    // order and the first test cycle still starts at the third edge.
    logic [1:0] tmode_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) tmode_sync <= 2'b00;
        else        tmode_sync <= {tmode_sync[0], tmode};

    // CYCLE COUNTER
    // The test starts at the first TCK edge at which TRST_N and TMODE are both
    // high at the pins. Cycle 0 begins at the third edge counted from that one,
    // so TPASS and TDONE rise after the 40th edge, which begins cycle 37.
    logic       running;
    logic [5:0] cycle;
    logic [5:0] next_cycle;
    logic       finishing;

    assign next_cycle = running ? cycle + 6'd1 : 6'd0;
    assign finishing  = running && cycle == LastCycle - 6'd1;

    // VERDICT
    // cmp is read without a synchroniser at the edge that ends the last cycle
    // of a step. The sequence holds it still for more than 100 ns before that
    // edge and it can only move a few ns after it, so it is a false path.
    logic sample_now;
    logic expected;
    logic mismatch;
    logic failed;

    assign sample_now = running && (cycle == BigNegStart - 6'd1 || cycle == SmallPosStart - 6'd1
                                 || cycle == SmallNegStart - 6'd1 || cycle == LastCycle - 6'd1);
    assign expected   = cycle == BigNegStart - 6'd1 || cycle == SmallNegStart - 6'd1;
    assign mismatch   = sample_now && cmp != expected;

    // STATE AND OUTPUT REGISTERS
    // The injector is enabled in the hold cycle, a cycle before its first
    // step, and sinks 5 uA there. Charging its source gates kicks vbp for
    // about 30 ns, which then settles before the first step begins.
    logic hold_q, inj_en_q, inj_pos_q, inj_big_q, cmp_en_q, pass_q, done_q;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            running   <= 1'b0;
            cycle     <= 6'd0;
            failed    <= 1'b0;
            hold_q    <= 1'b0;
            inj_en_q  <= 1'b0;
            inj_pos_q <= 1'b0;
            inj_big_q <= 1'b0;
            cmp_en_q  <= 1'b0;
            pass_q    <= 1'b0;
            done_q    <= 1'b0;
        end else if (!tmode_sync[1]) begin
            running   <= 1'b0;
            cycle     <= 6'd0;
            failed    <= 1'b0;
            hold_q    <= 1'b0;
            inj_en_q  <= 1'b0;
            inj_pos_q <= 1'b0;
            inj_big_q <= 1'b0;
            cmp_en_q  <= 1'b0;
            pass_q    <= 1'b0;
            done_q    <= 1'b0;
        end else if (!done_q) begin
            running   <= 1'b1;
            cycle     <= next_cycle;
            failed    <= failed || mismatch;
            hold_q    <= next_cycle >= HoldStart && next_cycle < LastCycle;
            inj_en_q  <= next_cycle >= InjectorOn && next_cycle < LastCycle;
            inj_pos_q <= (next_cycle >= BigPosStart && next_cycle < BigNegStart)
                      || (next_cycle >= SmallPosStart && next_cycle < SmallNegStart);
            inj_big_q <= next_cycle >= BigPosStart && next_cycle < SmallPosStart;
            cmp_en_q  <= next_cycle < LastCycle;
            pass_q    <= finishing && !failed && !mismatch;
            done_q    <= finishing;
        end

    // MISSION-MODE GATING
    // Every output is gated by the raw TMODE pin, so the test blocks are off
    // in mission mode whatever the flip-flops powered up to, with or without TCK.
    assign hold    = tmode && hold_q;
    assign inj_en  = tmode && inj_en_q;
    assign inj_pos = tmode && inj_pos_q;
    assign inj_big = tmode && inj_big_q;
    assign cmp_en  = tmode && cmp_en_q;
    assign pass    = tmode && pass_q;
    assign done    = tmode && done_q;

endmodule

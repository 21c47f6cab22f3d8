// Self-checking testbench of the production-test sequencer inside the receiver model, under wafer-probe conditions.
`timescale 1ps / 100fs

module tb_seq_bench;

    // TESTER TIMING, AS IN THE PRODUCTION-TEST DECK
    // TCK crosses mid-supply at 10.5 ns and every 20 ns after. The pins move
    // at TCK's falling edges, and the outputs are checked 5 ns before each
    // rising edge.
    localparam int FirstRise = 10500;    // ps
    localparam int HalfPeriod = 10000;
    localparam int CheckDelay = 15000;   // after a rising edge
    localparam int DisturbDelay = 1000;  // after a rising edge
    localparam int TrstRelease = 60500;
    localparam int TmodeRise = 100500;

    // CYCLE TABLE
    localparam int HoldStart = 4;
    localparam int BigPosStart = 5;
    localparam int BigNegStart = 13;
    localparam int SmallPosStart = 21;
    localparam int SmallNegStart = 29;
    localparam int LastCycle = 37;
    localparam int Started = 10;         // the mission-mode phase included
    localparam int Completed = 7;
    localparam int Watchdog = 12_000_000;
    localparam int MaxPrinted = 40;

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

    logic [6:0] outputs;
    assign outputs = {dut.sequencer.hold, dut.sequencer.inj_en, dut.sequencer.inj_pos,
                      dut.sequencer.inj_big, dut.sequencer.cmp_en, tpass, tdone};

    // FAILURE LOG
    int    failures;
    int    checks;
    int    sequence_number;
    string sequence_name;

    task automatic fail(input string message);
        failures++;
        if (failures <= MaxPrinted)
            $display("FAIL at %0.1f ns, sequence %0d (%s): %s", $realtime / 1000.0, sequence_number,
                     sequence_name, message);
        else if (failures == MaxPrinted + 1)
            $display("FAIL further failures not printed");
    endtask

    // TESTER CLOCK
    // With clock_running low the tester holds TCK low and keeps its grid.
    logic clock_running;

    initial begin
        tck = 1'b0;
        #FirstRise;
        forever begin
            tck = clock_running;
            #HalfPeriod tck = 1'b0;
            #HalfPeriod;
        end
    end

    // REFERENCE CYCLE COUNT
    // Cycle 0 begins at the third TCK edge counted from the first one at
    // which TRST_N and TMODE are both high.
    int run_edges;

    always @(posedge tck or negedge trst_n)
        if (!trst_n || !tmode)   run_edges <= 0;
        else if (run_edges < 99) run_edges <= run_edges + 1;

    function automatic logic [6:0] expected_outputs(input int cycle, input logic pass);
        logic hold, inj_en, inj_pos, inj_big, cmp_en, done;
        if (cycle < 0) return 7'b0;
        hold    = cycle >= HoldStart && cycle < LastCycle;
        inj_en  = hold;
        inj_pos = (cycle >= BigPosStart && cycle < BigNegStart)
               || (cycle >= SmallPosStart && cycle < SmallNegStart);
        inj_big = cycle >= BigPosStart && cycle < SmallPosStart;
        cmp_en  = cycle < LastCycle;
        done    = cycle >= LastCycle;
        return {hold, inj_en, inj_pos, inj_big, cmp_en, pass && done, done};
    endfunction

    function automatic string output_name(input int index);
        case (index)
            6:       return "hold";
            5:       return "inj_en";
            4:       return "inj_pos";
            3:       return "inj_big";
            2:       return "cmp_en";
            1:       return "TPASS";
            default: return "TDONE";
        endcase
    endfunction

    // Nominal injector current in a cycle, into IN
    function automatic real injection(input int cycle);
        if (cycle == HoldStart)                                   return -5e-6;
        if (cycle >= BigPosStart && cycle < BigNegStart)          return 200e-6;
        if (cycle >= BigNegStart && cycle < SmallPosStart)        return -200e-6;
        if (cycle >= SmallPosStart && cycle < SmallNegStart)      return 5e-6;
        if (cycle >= SmallNegStart && cycle < LastCycle)          return -5e-6;
        return 0.0;
    endfunction

    // SEQUENCE SETTINGS
    // A disturbed cycle gets twice its injection in reverse at IN, from 1 ns
    // after the edge that begins it to 1 ns after the edge that ends it, so
    // the driver output reads the other way at exactly one TCK edge.
    logic [63:0] disturbed;
    logic        expect_pass;
    int          completed;

    task automatic begin_sequence(input string name, input logic [63:0] cycles, input logic pass);
        sequence_number++;
        sequence_name = name;
        disturbed     = cycles;
        expect_pass   = pass;
    endtask

    function automatic logic is_disturbed(input int cycle);
        return cycle >= 0 && cycle < 64 && disturbed[cycle];
    endfunction

    // The count before this edge is two ahead of the cycle that the edge begins
    initial forever begin
        real next;
        @(posedge tck);
        next = 0.0;
        if (trst_n && tmode && is_disturbed(run_edges - 2))
            next = -2.0 * injection(run_edges - 2);
        #DisturbDelay photocurrent = next;
    end

    // SAMPLING EDGES
    // The driver output is read at the edges that end cycles 12, 20, 28 and
    // 36, the same instants at which the sequencer reads the comparator. At
    // the end of a disturbed cycle it must read against the injection, or the
    // disturbance proves nothing.
    real  reading [4];
    logic read_seen [4];

    initial forever begin
        int  step, ending;
        real difference;
        @(posedge tck);
        difference = outp - outn;
        ending     = trst_n && tmode ? run_edges - 3 : -1;
        if (is_disturbed(ending)) begin
            checks++;
            if ((difference > 0.0) != (injection(ending) < 0.0))
                fail($sformatf("driver output %.4f V at the end of disturbed cycle %0d", difference, ending));
        end
        step = -1;
        if (ending >= 0)
            case (ending)
                BigNegStart - 1:   step = 0;
                SmallPosStart - 1: step = 1;
                SmallNegStart - 1: step = 2;
                LastCycle - 1:     step = 3;
                default:           step = -1;
            endcase
        if (step == 0)
            for (int k = 0; k < 4; k++) read_seen[k] = 1'b0;
        if (step >= 0) begin
            reading[step]   = difference;
            read_seen[step] = 1'b1;
        end
    end

    // VERDICT
    // Steps 0 and 2 must read high, 1 and 3 low; a disturbed sampling cycle
    // reverses its step.
    function automatic logic step_disturbed(input int step);
        case (step)
            0:       return disturbed[BigNegStart - 1];
            1:       return disturbed[SmallPosStart - 1];
            2:       return disturbed[SmallNegStart - 1];
            default: return disturbed[LastCycle - 1];
        endcase
    endfunction

    task automatic check_verdict();
        logic verdict;
        logic high;
        verdict = 1'b1;
        for (int step = 0; step < 4; step++) begin
            checks++;
            if (!read_seen[step]) begin
                fail($sformatf("no driver reading at the end of step %0d", step));
                verdict = 1'b0;
                continue;
            end
            high = reading[step] > 0.0;
            if (high != (step % 2 == 0)) verdict = 1'b0;
            if (high != ((step % 2 == 0) ^ step_disturbed(step)))
                fail($sformatf("driver output %.4f V at the end of step %0d", reading[step], step));
        end
        checks++;
        if (tpass !== verdict)
            fail($sformatf("TPASS is %b, the driver readings give %b", tpass, verdict));
    endtask

    // CYCLE CHECK
    // Every output against the table once a cycle, while TCK runs
    initial forever begin
        int         cycle;
        logic [6:0] expected;
        @(posedge tck);
        #CheckDelay;
        cycle    = trst_n && tmode ? run_edges - 3 : -1;
        expected = expected_outputs(cycle, expect_pass);
        checks++;
        if (outputs !== expected)
            for (int k = 6; k >= 0; k--)
                if (outputs[k] !== expected[k])
                    fail($sformatf("cycle %0d: %s is %b, expected %b", cycle, output_name(k), outputs[k],
                                   expected[k]));
        if (cycle == LastCycle) begin
            check_verdict();
            completed++;
        end
    end

    // MISSION MODE AND RESET
    // Between TCK edges, and with TCK idle, every output must be low while
    // TMODE is low or TRST_N is asserted. Only a change into a wrong state
    // counts.
    logic idle_wrong;

    initial forever begin
        #1000;
        if (!tmode || !trst_n) begin
            if (outputs !== 7'b0 && !idle_wrong)
                fail($sformatf("outputs %b with TMODE %b and TRST_N %b", outputs, tmode, trst_n));
            idle_wrong = outputs !== 7'b0;
        end else begin
            idle_wrong = 1'b0;
        end
    end

    // PIN CONTROL
    task automatic to_falling_edge();
        @(posedge tck);
        #HalfPeriod;
    endtask

    // Waits for the falling edge in the middle of a cycle of the reference count
    task automatic to_cycle(input int cycle);
        do to_falling_edge(); while (run_edges - 3 != cycle);
    endtask

    task automatic cycles(input int count);
        repeat (count) to_falling_edge();
    endtask

    task automatic restart_by_tmode(input int low_cycles);
        tmode = 1'b0;
        cycles(low_cycles);
        tmode = 1'b1;
    endtask

    task automatic restart_by_trst(input int low_cycles);
        trst_n = 1'b0;
        cycles(low_cycles);
        trst_n = 1'b1;
    endtask

    localparam logic [63:0] Clean = 64'd0;
    localparam logic [63:0] Early = (64'd1 << (BigNegStart - 2)) | (64'd1 << (SmallPosStart - 2))
                                  | (64'd1 << (SmallNegStart - 2)) | (64'd1 << (LastCycle - 2));

    function automatic logic [63:0] at_cycle(input int cycle);
        return 64'd1 << cycle;
    endfunction

    // A bench that stops short leaves out its closing line
    initial begin
        #Watchdog;
        $display("FAIL at %0.1f ns: the bench did not finish", $realtime / 1000.0);
        $finish;
    end

    // The model starts with the DC loop at its dark operating point, as the
    // transistor deck starts from its own. From C_I discharged the sink sources
    // current into IN, and the -5 uA step reads high until the loop has
    // acquired, which takes milliseconds.
    initial begin
        // POWER-UP AND A CLEAN SEQUENCE
        photocurrent    = 0.0;
        trst_n          = 1'b0;
        tmode           = 1'b0;
        clock_running   = 1'b1;
        failures        = 0;
        checks          = 0;
        completed       = 0;
        sequence_number = 0;
        idle_wrong      = 1'b0;
        begin_sequence("clean after power-up", Clean, 1'b1);
        #TrstRelease trst_n = 1'b1;
        #(TmodeRise - TrstRelease) tmode = 1'b1;
        to_cycle(LastCycle + 3);

        // MISSION MODE, TCK IDLE, THEN RUNNING
        begin_sequence("mission mode", Clean, 1'b1);
        clock_running = 1'b0;
        tmode         = 1'b0;
        #300000;
        clock_running = 1'b1;
        cycles(12);

        // DISTURBED SAMPLING CYCLE, STEP 0
        begin_sequence("step 0 read the other way", at_cycle(BigNegStart - 1), 1'b0);
        tmode = 1'b1;
        to_cycle(LastCycle + 1);

        // TMODE DROPPED AFTER A FAILED READ, THEN RESTARTED
        begin_sequence("step 0 read the other way, TMODE dropped", at_cycle(BigNegStart - 1), 1'b0);
        restart_by_tmode(4);
        to_cycle(BigNegStart + 1);
        begin_sequence("cycles before the sampling cycles disturbed", Early, 1'b1);
        restart_by_tmode(4);
        to_cycle(LastCycle + 1);

        // TRST_N ASSERTED AFTER A FAILED READ, THEN RELEASED
        begin_sequence("step 0 read the other way, TRST_N asserted", at_cycle(BigNegStart - 1), 1'b0);
        restart_by_trst(3);
        to_cycle(BigNegStart + 1);
        begin_sequence("clean after TRST_N", Clean, 1'b1);
        restart_by_trst(3);
        to_cycle(LastCycle + 1);

        // DISTURBED SAMPLING CYCLES, STEPS 1 TO 3
        begin_sequence("step 1 read the other way", at_cycle(SmallPosStart - 1), 1'b0);
        restart_by_tmode(4);
        to_cycle(LastCycle + 1);
        begin_sequence("step 2 read the other way", at_cycle(SmallNegStart - 1), 1'b0);
        restart_by_trst(3);
        to_cycle(LastCycle + 1);
        begin_sequence("step 3 read the other way", at_cycle(LastCycle - 1), 1'b0);
        restart_by_tmode(4);
        to_cycle(LastCycle + 1);

        // CLOSING
        checks++;
        if (sequence_number != Started) fail($sformatf("%0d sequences started", sequence_number));
        checks++;
        if (completed != Completed) fail($sformatf("%0d sequences completed", completed));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("seq_bench complete");
        $finish;
    end

endmodule

// Real-number model of the Carlimo receiver macro, with the sequencer's own RTL.
`timescale 1ps / 100fs

module carlimo (
    input  real  IN,                     // photocurrent into the pin, A
    output real  OUTP,                   // V
    output real  OUTN,
    input  real  IBIAS,                  // reference current into the pin, A
    input  logic TCK,
    input  logic TRST_N,
    input  logic TMODE,
    output logic TPASS,
    output logic TDONE,
    input  real  VDD,
    input  real  VSS
);
    import carlimo_params::*;

    localparam real Step = 5e-12;        // s, every analog state
    localparam real IbiasNominal = 50e-6;
    localparam real SupplyOn = 1.0;      // V

    // STEP AND POWER
    // Every block holds its dark state while the reference current is below
    // half its nominal value or the supply below 1 V, and the driver's outputs
    // then sit at VDD. The figures hold only at 50 uA and 1.71 to 1.89 V.
    logic tick;
    logic powered;

    initial tick = 1'b0;
    always #2.5 tick = ~tick;

    assign powered = IBIAS > 0.5 * IbiasNominal && VDD - VSS > SupplyOn;

    // TEST CONTROLS
    logic hold, inj_en, inj_pos, inj_big, cmp_en, cmp;

    test_sequencer sequencer (
        .clk(TCK), .rst_n(TRST_N), .tmode(TMODE), .cmp(cmp),
        .hold(hold), .inj_en(inj_en), .inj_pos(inj_pos), .inj_big(inj_big),
        .cmp_en(cmp_en), .pass(TPASS), .done(TDONE)
    );

    // INPUT NODE
    real injected, sink, tia_out;

    injector_model #(
        .BIG_POS(InjBigPos), .BIG_NEG(InjBigNeg), .SMALL_POS(InjSmallPos), .SMALL_NEG(InjSmallNeg)
    ) injector (
        .enable(inj_en && powered), .positive(inj_pos), .big(inj_big), .current(injected)
    );

    tia_model #(
        .STEP(Step), .RF(TiaRf), .A0(TiaA0), .TAU(TiaTau), .C_IN(TiaCin), .C_PD(PhotodiodeC),
        .OUT_LOW(TiaOutLow), .OUT_HIGH(TiaOutHigh)
    ) tia (
        .tick(tick), .enable(powered), .current(IN + injected - sink), .out(tia_out)
    );

    // SIGNAL PATH
    // The dummy TIA holds the buffer's other input at the dark level.
    real buffered, stage1, stage2, stage3, stage4, driven;

    gain_stage_model #(.STEP(Step), .GAIN(BufGain), .POLE(BufPole), .SWING(BufSwing)) buffer (
        .tick(tick), .enable(powered), .in(-tia_out), .out(buffered)
    );

    gain_stage_model #(.STEP(Step), .GAIN(Lim1Gain), .POLE(Lim1Pole), .SWING(Lim1Swing)) limiter1 (
        .tick(tick), .enable(powered), .in(buffered), .out(stage1)
    );

    gain_stage_model #(.STEP(Step), .GAIN(Lim2Gain), .POLE(Lim2Pole), .SWING(Lim2Swing)) limiter2 (
        .tick(tick), .enable(powered), .in(stage1), .out(stage2)
    );

    gain_stage_model #(.STEP(Step), .GAIN(Lim3Gain), .POLE(Lim3Pole), .SWING(Lim3Swing)) limiter3 (
        .tick(tick), .enable(powered), .in(stage2), .out(stage3)
    );

    gain_stage_model #(.STEP(Step), .GAIN(Lim4Gain), .POLE(Lim4Pole), .SWING(Lim4Swing)) limiter4 (
        .tick(tick), .enable(powered), .in(stage3), .out(stage4)
    );

    gain_stage_model #(.STEP(Step), .GAIN(DrvGain), .POLE(DrvPole), .SWING(DrvSwing)) driver (
        .tick(tick), .enable(powered), .in(stage4), .out(driven)
    );

    assign OUTP = VDD - (powered ? OutDrop - 0.5 * driven : 0.0);
    assign OUTN = VDD - (powered ? OutDrop + 0.5 * driven : 0.0);

    // DC CANCELLATION
    dcloop_model #(
        .STEP(Step), .FILTER(DclFilter), .GM(DclGm), .I_MAX(DclImax), .OFFSET(DclOffset),
        .C_I(DclCi), .CTL_DARK(DclCtlDark), .VDD(DclVdd),
        .BOOST_FILTER(BoostFilter), .BOOST_UP(BoostUp), .BOOST_DOWN(BoostDown),
        .THRESHOLD_UP(BoostThresholdUp), .THRESHOLD_DOWN(BoostThresholdDown),
        .ARM_UP(BoostArmUp), .ARM_DOWN(BoostArmDown),
        .PULL(BoostPull), .PULL_TIME(BoostPullTime)
    ) dc_loop (
        .tick(tick), .enable(powered), .hold(hold), .sense(stage4), .sink(sink)
    );

    // COMPARATOR
    comparator_model #(.OFFSET(CmpOffset)) comparator (
        .enable(cmp_en && powered), .inp(OUTP), .inn(OUTN), .out(cmp)
    );

endmodule

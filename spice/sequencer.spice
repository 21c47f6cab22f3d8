.subckt sequencer tck trst_n tmode cmp hold inj_en inj_pos inj_big cmp_en tpass tdone vdd vss

* INPUT BUFFERS
xin_tck    tck    vss vss vdd vdd tck_in    sky130_fd_sc_hd__buf_2
xin_trst_n trst_n vss vss vdd vdd trst_n_in sky130_fd_sc_hd__buf_2
xin_tmode  tmode  vss vss vdd vdd tmode_in  sky130_fd_sc_hd__buf_2
xin_cmp    cmp    vss vss vdd vdd cmp_in    sky130_fd_sc_hd__buf_2
cw_tck    tck_in    vss 45f  $ 19 flip-flop clock pins of 1.8 fF and wire
cw_trst_n trst_n_in vss 18f  $ 4 reset pins of 3.6 fF and wire
cw_tmode  tmode_in  vss 16f  $ synchroniser and 7 gates of 1.5 fF and wire
cw_cmp    cmp_in    vss 8f   $ 3 verdict gates and wire

* LOGIC
* A single threshold at vdd/2 keeps the logic inputs from ever reading x,
* because Icarus takes 0-x-1 on the clock as two rising edges.
abridge_in [%vd(tck_in vss) %vd(trst_n_in vss) %vd(tmode_in vss) %vd(cmp_in vss)]
+ [d_tck d_trst_n d_tmode d_cmp] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [d_tck d_trst_n d_tmode d_cmp]
+ [d_hold d_inj_en d_inj_pos d_inj_big d_cmp_en d_tpass d_tdone] sequencer_logic
* ngspice lowercases this string and expands no $ROOT in it. The sign-off
* tool replaces a $ROOT path here with a link in its run folder, so a plain
* ngspice run needs the path edited.
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer.vvp"]
+ delay=0.4n  $ clock to output of a dfrtp and one gate

abridge_out [d_hold d_inj_en d_inj_pos d_inj_big d_cmp_en d_tpass d_tdone]
+ [%vd(hold_out vss) %vd(inj_en_out vss) %vd(inj_pos_out vss) %vd(inj_big_out vss)
+  %vd(cmp_en_out vss) %vd(tpass_out vss) %vd(tdone_out vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.15n t_fall=0.15n  $ edge of an and2_1 into a buffer

* OUTPUT BUFFERS
xout_hold    hold_out    vss vss vdd vdd hold    sky130_fd_sc_hd__buf_2
xout_inj_en  inj_en_out  vss vss vdd vdd inj_en  sky130_fd_sc_hd__buf_2
xout_inj_pos inj_pos_out vss vss vdd vdd inj_pos sky130_fd_sc_hd__buf_2
xout_inj_big inj_big_out vss vss vdd vdd inj_big sky130_fd_sc_hd__buf_2
xout_cmp_en  cmp_en_out  vss vss vdd vdd cmp_en  sky130_fd_sc_hd__buf_2
xout_tpass   tpass_out   vss vss vdd vdd tpass   sky130_fd_sc_hd__buf_2
xout_tdone   tdone_out   vss vss vdd vdd tdone   sky130_fd_sc_hd__buf_2
.ends

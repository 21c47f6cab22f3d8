* Carlimo receiver macro. The leaf cells, the limiter among them, come from the
* xschem netlists and the sequencer from its d_cosim wrapper.
* carlimo_core is the analog receiver with the test controls as pins. Its FB and
* SINK pins are the TIA feedback end and the DC-loop sink; the macro ties both to
* IN, and the loop-gain benches open them.
.include spice/sequencer.spice

.subckt carlimo_core IN FB SINK OUTP OUTN IBIAS HOLD INJ_EN INJ_POS INJ_BIG CMP_EN CMP VDD VSS
xbias IBIAS VDD vbn vbp VDD VSS bias

* SIGNAL PATH
* The TIA pair holds the main and the dummy TIA and the dummy's 0.5 pF, so
* that the dummy input sees what IN sees from the photodiode.
xtia IN FB tia_out dummy_in dummy_out vbp VDD VSS tia_pair
xs2d dummy_out tia_out s2d_p s2d_n VDD VSS s2d
* Each limiter cell's feedback ends are tied to its own outputs here, so the
* loop-gain bench can open them.
xlim s2d_p s2d_n lim_p lim_n lim1_p lim1_n lim2_p lim2_n lim3_p lim3_n
+ lim1_p lim1_n lim2_p lim2_n lim3_p lim3_n lim_p lim_n vbn VDD VSS limiter
xdrv lim_p lim_n OUTP OUTN vbn VDD VSS cml_driver

* DC CANCELLATION
xdc lim_p lim_n SINK dummy_in HOLD vbn vbp VDD VSS dcloop

* TEST
xinj IN INJ_EN INJ_POS INJ_BIG vbn vbp VDD VSS test_inj
xinjr dummy_in VSS VSS VSS vbn vbp VDD VSS test_inj
xcmp OUTP OUTN CMP CMP_EN vbn VDD VSS test_cmp

* WIRE LOADS
* Routes between the blocks, which are not drawn yet
cwin IN VSS 30f
cwdin dummy_in VSS 30f
cw1 tia_out VSS 10f
cw2 dummy_out VSS 10f
cw3 s2d_p VSS 10f
cw4 s2d_n VSS 10f
cw5 lim_p VSS 10f
cw6 lim_n VSS 10f
cw7 vbn VSS 10f
cw8 vbp VSS 10f
cw9 HOLD VSS 10f
cw10 INJ_EN VSS 10f
cw11 INJ_POS VSS 10f
cw12 INJ_BIG VSS 10f
cw13 CMP VSS 10f
cw14 CMP_EN VSS 10f
.ends

.subckt carlimo IN OUTP OUTN IBIAS TCK TRST_N TMODE TPASS TDONE VDD VSS
xcore IN IN IN OUTP OUTN IBIAS hold inj_en inj_pos inj_big cmp_en cmp VDD VSS carlimo_core
xseq TCK TRST_N TMODE cmp hold inj_en inj_pos inj_big cmp_en TPASS TDONE VDD VSS sequencer
.ends

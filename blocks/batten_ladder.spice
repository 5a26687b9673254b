.subckt batten_ladder iin iout iref clk rst_n recal restore sample code0 code1 code2 code3 code4 code5 done
+ cal_limit restore_ready vdd vss

* BLOCKS
* The order of the filter decks, so that a mismatch seed draws the same chip here.
xdac iref dac0 dac1 dac2 dac3 dac4 dac5 idac vdd vss bias_dac
xtree idac fast start_b nbias ncasc icasc pcasc pstart rbias sbias vdd vss mirror_tree
xreplica rbias sbias ncasc reset reset_b step step_b node dummy vdd vss replica
xlatch node dummy strobe decision decision_b vdd vss strongarm
xcore iin iout nbias ncasc icasc pcasc pstart start_b vdd vss ladder_core
* The restoration comes after the core, so the blocks above keep their mismatch draws.
xrestore iin nbias ncasc pcasc restore_mode restore_sample restore_start restore_boost vdd vss dc_restore

* CALIBRATION LOGIC
* The bridges and the d_cosim instance are referred to ground, so vss must be the bench's node 0.
* cal_sar.vvp is looked up in the folder where ngspice runs.
abridge_in [clk rst_n recal decision sample] [logic_clk logic_rst_n logic_recal logic_decision logic_sample]
+ logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [logic_clk logic_rst_n logic_recal logic_decision logic_sample]
+ [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_done logic_limit
+ logic_hold logic_step logic_strobe logic_fast logic_start logic_restore] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["cal_sar.vvp"] delay=200p  ; clock to output of the flops
abridge_out [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_done logic_limit
+ logic_hold logic_step logic_strobe logic_fast logic_start logic_restore]
+ [cell_code5 cell_code4 cell_code3 cell_code2 cell_code1 cell_code0 cell_done cell_limit
+ cell_hold cell_step cell_strobe cell_fast cell_start cell_restore] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* CODE TO DAC
xdrive0 dac0 cell_code0 vdd vss sg13g2_buf_1
xdrive1 dac1 cell_code1 vdd vss sg13g2_buf_1
xdrive2 dac2 cell_code2 vdd vss sg13g2_buf_1
xdrive3 dac3 cell_code3 vdd vss sg13g2_buf_1
xdrive4 dac4 cell_code4 vdd vss sg13g2_buf_1
xdrive5 dac5 cell_code5 vdd vss sg13g2_buf_1

* REPLICA AND LATCH CONTROLS
xreset reset cell_hold vdd vss sg13g2_buf_1
xreset_b reset_b cell_hold vdd vss sg13g2_inv_1
xstep step cell_step vdd vss sg13g2_buf_1
xstep_b step_b cell_step vdd vss sg13g2_inv_1
xstrobe strobe cell_strobe vdd vss sg13g2_buf_1
xfast fast cell_fast vdd vss sg13g2_buf_1

* CORE PRE-BIAS
xstart_b start_b cell_start vdd vss sg13g2_inv_1

* RESTORATION CONTROLS
* With restore low the block is cut from iin and never samples or pre-biases. The loop runs
* boosted until done.
xrestore_mode restore_mode restore vdd vss sg13g2_buf_1
xrestore_sample restore_sample cell_restore restore vdd vss sg13g2_and2_1
xrestore_start restore_start cell_start restore vdd vss sg13g2_and2_1
xdone_b done_b cell_done vdd vss sg13g2_inv_1
xrestore_boost restore_boost done_b restore vdd vss sg13g2_and2_1

* OUTPUT PINS
xpin0 code0 cell_code0 vdd vss sg13g2_buf_1
xpin1 code1 cell_code1 vdd vss sg13g2_buf_1
xpin2 code2 cell_code2 vdd vss sg13g2_buf_1
xpin3 code3 cell_code3 vdd vss sg13g2_buf_1
xpin4 code4 cell_code4 vdd vss sg13g2_buf_1
xpin5 code5 cell_code5 vdd vss sg13g2_buf_1
xpin_done done cell_done vdd vss sg13g2_buf_1
xpin_limit cal_limit cell_limit vdd vss sg13g2_buf_1
xpin_ready restore_ready cell_restore vdd vss sg13g2_inv_1

.ends batten_ladder

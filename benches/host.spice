* fraying-map testbench host: the sequencer under d_cosim, the kit cells between it and the core,
* the clock buffer and the ibias mirror

.subckt host avdd dvdd avss vbench clk_in en rst_n clk ibias pd hold hold_b seed dec_a dec_b valid b1 b0

* CLOCK
* the bench clock reaches the core and the sequencer through kit buffers, so both see real edges
xclk1 clk_mid clk_in dvdd avss sg13g2_buf_2
xclk2 clk clk_mid dvdd avss sg13g2_buf_4

* SEQUENCER
adin [clk rst_n en dec_a_buf dec_b_buf] [clk_d rst_n_d en_d dec_a_d dec_b_d] to_logic
aseq [clk_d rst_n_d en_d dec_a_d dec_b_d] [pd_d hold_d hold_b_d seed_d valid_d b1_d b0_d] sequencer
adout [pd_d hold_d hold_b_d seed_d valid_d b1_d b0_d] [pd_seq hold_seq hold_b_seq seed_seq valid b1 b0] to_dvdd
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* sequencer outputs reach the core through kit buffers on dvdd
xbpd pd pd_seq dvdd avss sg13g2_buf_1
xbho hold hold_seq dvdd avss sg13g2_buf_1
xbhb hold_b hold_b_seq dvdd avss sg13g2_buf_1
xbsd seed seed_seq dvdd avss sg13g2_buf_1

* decisions load the core like the sequencer's input buffers would
xbda dec_a_buf dec_a dvdd avss sg13g2_buf_1
xbdb dec_b_buf dec_b dvdd avss sg13g2_buf_1

* IBIAS
xibias avdd vbench ibias ibias_source

.ends host

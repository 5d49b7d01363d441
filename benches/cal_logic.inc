.subckt dialtune_cal_logic clk rst_n decision code4 code3 code2 code1 code0 done sample vlog vss

* INPUT LOADS
xcclk clk vss cap_cmim w=1.5u l=1.5u
xcrst rst_n vss cap_cmim w=1.5u l=1.5u
xcdec decision vss cap_cmim w=1.5u l=1.5u

* INPUT BRIDGES
ain [%vd(decision vss) %vd(rst_n vss) %vd(clk vss)] [decision_d rst_d clk_d] cal_in
.model cal_in adc_bridge in_low={vlog/2} in_high={vlog/2} rise_delay=20p fall_delay=20p

* REGISTERS
* signoff replaces $ROOT with the project root, and make logic builds the file. The delay stands for the clock-to-output time of the flops.
acal [decision_d rst_d clk_d] [sample_d done_d code4_d code3_d code2_d code1_d code0_d] cal_rtl
.model cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dialtune_cal.vvp"] delay=100p

* OUTPUT BRIDGES
aout [code4_d code3_d code2_d code1_d code0_d done_d sample_d] [code4_n code3_n code2_n code1_n code0_n done_n sample_n] cal_out
.model cal_out dac_bridge out_low=0 out_high={vlog} out_undef={vlog/2} input_load=2f t_rise=30p t_fall=30p

* OUTPUT BUFFERS
xb4 code4_n code4 vlog vss dialtune_cal_buffer
xb3 code3_n code3 vlog vss dialtune_cal_buffer
xb2 code2_n code2 vlog vss dialtune_cal_buffer
xb1 code1_n code1 vlog vss dialtune_cal_buffer
xb0 code0_n code0 vlog vss dialtune_cal_buffer
xbd done_n done vlog vss dialtune_cal_buffer
xbs sample_n sample vlog vss dialtune_cal_buffer
.ends dialtune_cal_logic

* OUTPUT BUFFER
* Every output leaves through two small sg13_lv inverters on vlog, so the next stage sees a transistor driver at the
* supply level. The output stage gives about 30 ps edges (20 to 80%) into 5 fF.
.subckt dialtune_cal_buffer in out vlog vss
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp1 mid in vlog vlog sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp2 out mid vlog vlog sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends dialtune_cal_buffer

.include ../ip/voudac_analog.spice

* CLOCK
* 64 MHz, rising 10 ps after every multiple of 15.625 ns. The clock reaches only the sequencer,
* so it is an event source: an analog clock put two breakpoints into every period and doubled the
* run time, and the sequencer's outputs then followed the solver's steps by up to 90 ps.
Vclk_rate clk_rate 0 1
aclk clk_rate clk_d clock
.model clock d_osc cntl_array=[0 2] freq_array=[64e6 64e6] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p

* LOGIC BRIDGES
* Equal thresholds, so that no input passes through an unknown state on its edge.
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p

* ONE CONVERTER
* Each deck feeds the supplies and the sources vin_src, rst_src, en_src and start_src, and
* joins the digital ports to the sequencer.
.subckt converter vdda vddd vin_src rst_src en_src start_src rst_n_d comp_d en_d start_d samp_d
+ ref_d cal_p_d xfer_d cal_n_d up_d dn_d clkc_d data7_d data6_d data5_d data4_d data3_d data2_d
+ data1_d data0_d valid_d

Rvin vin_src vin 5k
Vvcm vcm_src 0 0.85
Rvcm vcm_src vcm 10k
Biref iref 0 I = 0.64u*tanh(max(v(iref),0)/0.1)
Riref iref 0 100Meg
Ciref iref 0 0.5p

Rrst rst_src rst_n 100
Crst rst_n 0 2f
Ren en_src en 100
Cen en 0 2f
Rstart start_src start 100
Cstart start 0 2f
acomp [rst_n comp en start] [rst_n_d comp_d en_d start_d] logic_in

adrive [samp_d ref_d cal_p_d xfer_d cal_n_d up_d dn_d clkc_d] [samp_o ref_o cal_p_o xfer_o cal_n_o up_o
+ dn_o clkc_o] logic_out
Rsamp samp_o samp 100
Rref ref_o ref 100
Rcal_p cal_p_o cal_p 100
Rxfer xfer_o xfer 100
Rcal_n cal_n_o cal_n 100
Rup up_o up 100
Rdn dn_o dn 100
Rclkc clkc_o clkc 100

xana vdda vddd 0 iref vin vcm samp ref cal_p xfer cal_n up dn clkc comp en voudac_analog

* comp is loaded like one flip-flop input
Ccomp comp 0 2f

* OBSERVATION COPIES
aobserve [data0_d data1_d data2_d data3_d data4_d data5_d data6_d data7_d valid_d]
+ [data0 data1 data2 data3 data4 data5 data6 data7 valid] logic_out
Cdata0 data0 0 1f
Cdata1 data1 0 1f
Cdata2 data2 0 1f
Cdata3 data3 0 1f
Cdata4 data4 0 1f
Cdata5 data5 0 1f
Cdata6 data6 0 1f
Cdata7 data7 0 1f
Cvalid valid 0 1f
.ends converter

Voudac whole converter: one conversion of VIN = vin
.include converter.spice

.param vin=0.852

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* STIMULUS
* RST_N rises between clock edges, so the power-on cycle 0 starts at 515.625 ns and the
* conversion's valid is high from 15.52 us to 16.77 us.
Vrst rst_src 0 pwl(0 0 505n 0 505.2n {vddd})
* en and start held high: power-on calibration, then conversions at 80 kS/s
Ven en_src 0 {vddd}
Vstart start_src 0 {vddd}
Vvin vin_src 0 {vin}

xconv vdda vddd vin_src rst_src en_src start_src rst_n_d comp_d en_d start_d samp_d ref_d cal_p_d
+ xfer_d cal_n_d up_d dn_d clkc_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ valid_d converter

aseq [clk_d rst_n_d comp_d en_d start_d] [samp_d ref_d cal_p_d xfer_d cal_n_d up_d dn_d clkc_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/voudac_seq.vvp"]

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17

.control
set num_threads=1
save v(xconv.xana.cap) v(xconv.vcm) v(xconv.clkc) v(xconv.comp) v(xconv.valid) v(xconv.data0)
+ v(xconv.data1) v(xconv.data2) v(xconv.data3) v(xconv.data4) v(xconv.data5) v(xconv.data6)
+ v(xconv.data7)
tran 1n 16.9u
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(xconv.xana.cap) v(xconv.vcm) v(xconv.clkc) v(xconv.comp) v(xconv.valid)
+ v(xconv.data0) v(xconv.data1) v(xconv.data2) v(xconv.data3) v(xconv.data4) v(xconv.data5)
+ v(xconv.data6) v(xconv.data7)
.endc
.end

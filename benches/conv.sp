Voudac whole converter: power-on calibration and three conversions
.include converter.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* STIMULUS
* RST_N rises between clock edges, so the power-on cycle 0 starts at t0 = 515.625 ns. The
* conversions end 16.25 us, 28.75 us and 41.25 us after t0, and VIN moves in each cycle 9.
Vrst rst_src 0 pwl(0 0 505n 0 505.2n {vddd})
* en and start held high: power-on calibration, then conversions at 80 kS/s
Ven en_src 0 {vddd}
Vstart start_src 0 {vddd}
Vvin vin_src 0 pwl(0 0.745 16.1u 0.745 16.11u 0.852 28.6u 0.852 28.61u 0.955)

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
+ v(xconv.data7) v(vdda) v(vddd) i(vdda) i(vddd) v(xconv.samp) v(xconv.ref) v(xconv.cal_p)
+ v(xconv.xfer) v(xconv.cal_n) v(xconv.up) v(xconv.dn)
tran 1n 41.9u

* POWER OVER THE LAST TWO CONVERSIONS
* Half a clock early, so that the window holds exactly one of every edge.
let p_analog = -v(vdda)*i(vdda)
let p_digital = -v(vddd)*i(vddd)
meas tran p_analog_avg avg p_analog from=16.7578u to=41.7578u
meas tran p_digital_avg avg p_digital from=16.7578u to=41.7578u
let power_uw = p_analog_avg*1e6
let power_dig_uw = p_digital_avg*1e6
print power_uw power_dig_uw

set wr_singlescale
set wr_vecnames
wrdata conv.dat v(xconv.xana.cap) v(xconv.vcm) v(xconv.clkc) v(xconv.comp) v(xconv.valid)
+ v(xconv.data0) v(xconv.data1) v(xconv.data2) v(xconv.data3) v(xconv.data4) v(xconv.data5)
+ v(xconv.data6) v(xconv.data7)
* the controls at the analog block, for the datasheet's timing diagram
wrdata timing.dat v(xconv.samp) v(xconv.ref) v(xconv.cal_p) v(xconv.xfer) v(xconv.cal_n) v(xconv.up)
+ v(xconv.dn)
.endc
.end

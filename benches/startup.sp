Voudac start-up: one case of memory gates, supply ramp and reset, then the first valid conversion
.include converter.spice

* gate_p and gate_n are the memory gates' start, ramp = 1 raises the supplies from zero over
* 1 us, and reset_again = 1 pulls RST_N low inside the power-on CAL_N. wake = 1 holds en low
* from the start until t_en, with start low but for a one-clock request at t_req.
.param gate_p=0 gate_n=0 ramp=0 reset_again=0 wake=0
.param t_en=2.005u t_req=2.305u
* the run stops just after valid rises for the first time
.param tstop=21.5u

* SUPPLIES
* P's hold capacitor is tied to VDDA, so in a ramp from zero P's gate follows VDDA whatever
* it started at.
Vdda vdda 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
Vddd vddd 0 pwl(0 {vddd*(1-ramp)} 1u {vddd})

* STIMULUS
* RST_N rises at 1.505 us, so the power-on cycle 0 starts at 1.515625 us and its long CAL_N runs
* from 2.77 us to 5.23 us. With reset_again, RST_N is low from 5.005 us to 5.105 us, the second
* power-on cycle 0 starts at 5.109375 us and valid first rises at 20.11 us, where it rises at
* 16.52 us without.
Vrst rst_src 0 pwl(0 0 1.505u 0 1.5052u {vddd} 5.005u {vddd} 5.0052u {vddd*(1-reset_again)}
+ 5.105u {vddd*(1-reset_again)} 5.1052u {vddd})
* 60 mV under VCM, so that the first pulses are up 64, dn 32 and up 16 at every corner: each
* direction then has a long pulse after the first decision
Vvin vin_src 0 0.79
* en and start held high, following VDDD as it rises. In a wake, the power-on calibration starts at
* 2.046875 us, the request on the edge at 2.3125 us is served after it, and valid rises at 17.05 us.
Ven en_src 0 pwl(0 {vddd*(1-ramp)*(1-wake)} 1u {vddd*(1-wake)} {t_en} {vddd*(1-wake)} {t_en+0.2n} {vddd})
Vstart start_src 0 pwl(0 {vddd*(1-ramp)*(1-wake)} 1u {vddd*(1-wake)} {t_req} {vddd*(1-wake)}
+ {t_req+0.2n} {vddd} {t_req+15n} {vddd} {t_req+15.2n} {vddd*(1-wake)})

xconv vdda vddd vin_src rst_src en_src start_src rst_n_d comp_d en_d start_d samp_d ref_d cal_p_d
+ xfer_d cal_n_d up_d dn_d clkc_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ valid_d converter

aseq [clk_d rst_n_d comp_d en_d start_d] [samp_d ref_d cal_p_d xfer_d cal_n_d up_d dn_d clkc_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/voudac_seq.vvp"]

.ic v(xconv.xana.xcore.xp.mg)={gate_p} v(xconv.xana.xcore.xn.mg)={gate_n}

.csparam tstop={tstop}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17

.control
save v(xconv.xana.cap) v(xconv.vcm) v(xconv.clkc) v(xconv.comp) v(xconv.valid) v(xconv.data0)
+ v(xconv.data1) v(xconv.data2) v(xconv.data3) v(xconv.data4) v(xconv.data5) v(xconv.data6)
+ v(xconv.data7) v(xconv.xana.xcore.xp.mg) v(xconv.xana.xcore.xn.mg) v(xconv.en) v(xconv.start)
+ v(vdda) i(vdda) v(vddd) i(vddd)
tran 1n $&tstop
meas tran gate_p_start find v(xconv.xana.xcore.xp.mg) at=1.5u
meas tran gate_n_start find v(xconv.xana.xcore.xn.mg) at=1.5u

set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xconv.xana.cap) v(xconv.vcm) v(xconv.clkc) v(xconv.comp) v(xconv.valid)
+ v(xconv.data0) v(xconv.data1) v(xconv.data2) v(xconv.data3) v(xconv.data4) v(xconv.data5)
+ v(xconv.data6) v(xconv.data7)
wrdata wake.dat v(xconv.en) v(xconv.start) v(xconv.valid) v(vdda) i(vdda) v(vddd) i(vddd)
.endc
.end

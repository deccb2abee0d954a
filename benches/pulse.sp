P and N pulses of 64, 16, 4 and 1 clocks onto CAP after one calibration, whole analog block with its drivers

.include $ROOT/ip/voudac_analog.spice

.param tclk=15.625n
.param tedge=200p
.param dly_samp=0 dly_ref=0 dly_cal_p=0 dly_xfer=0 dly_cal_n=0 dly_up=0 dly_dn=0
* power-on calibration from clock 0, then one conversion from c1 whose cycles 2 to 9 give P and
* N pulses in turn, so CAP stays within 0.85 to 0.93 V as in conversions
.param t0=20n
.param c1={t0+240*tclk}
.param tend={c1+(9*80+72)*tclk}

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* BENCH INTERFACE
Biref iref 0 I = 0.64u*tanh(max(v(iref),0)/0.1)
Riref iref 0 100Meg
Ciref iref 0 0.5p
Vvin vin_src 0 0.85
Rvin vin_src vin 5k
Vvcm vcm_src 0 0.85
Rvcm vcm_src vcm 10k

* LOGIC-LEVEL CONTROLS
* power-on as after RST_N; cycle 0 of the conversion as in every conversion; P pulses in
* cycles 2, 4, 6, 8 and N pulses in cycles 3, 5, 7, 9 from clock 2; clkc on clocks 72 to 79 of
* cycles 1 to 9, so each step holds what a decision leaves on CAP
Vsamp samp_l 0 pwl(0 0
+ {t0+dly_samp} 0 {t0+dly_samp+tedge} {vddd} {t0+238*tclk+dly_samp} {vddd} {t0+238*tclk+dly_samp+tedge} 0
+ {c1+dly_samp} 0 {c1+dly_samp+tedge} {vddd} {c1+78*tclk+dly_samp} {vddd} {c1+78*tclk+dly_samp+tedge} 0)
Vref ref_l 0 pwl(0 0
+ {t0+1*tclk+dly_ref} 0 {t0+1*tclk+dly_ref+tedge} {vddd} {t0+78*tclk+dly_ref} {vddd} {t0+78*tclk+dly_ref+tedge} 0
+ {c1+1*tclk+dly_ref} 0 {c1+1*tclk+dly_ref+tedge} {vddd} {c1+38*tclk+dly_ref} {vddd} {c1+38*tclk+dly_ref+tedge} 0)
Vcalp cal_p_l 0 pwl(0 0
+ {t0+2*tclk+dly_cal_p} 0 {t0+2*tclk+dly_cal_p+tedge} {vddd} {t0+77*tclk+dly_cal_p} {vddd} {t0+77*tclk+dly_cal_p+tedge} 0
+ {c1+2*tclk+dly_cal_p} 0 {c1+2*tclk+dly_cal_p+tedge} {vddd} {c1+37*tclk+dly_cal_p} {vddd} {c1+37*tclk+dly_cal_p+tedge} 0)
Vxfer xfer_l 0 pwl(0 0
+ {t0+79*tclk+dly_xfer} 0 {t0+79*tclk+dly_xfer+tedge} {vddd} {t0+239*tclk+dly_xfer} {vddd} {t0+239*tclk+dly_xfer+tedge} 0
+ {c1+39*tclk+dly_xfer} 0 {c1+39*tclk+dly_xfer+tedge} {vddd} {c1+77*tclk+dly_xfer} {vddd} {c1+77*tclk+dly_xfer+tedge} 0)
Vcaln cal_n_l 0 pwl(0 0
+ {t0+80*tclk+dly_cal_n} 0 {t0+80*tclk+dly_cal_n+tedge} {vddd} {t0+238*tclk+dly_cal_n} {vddd} {t0+238*tclk+dly_cal_n+tedge} 0
+ {c1+40*tclk+dly_cal_n} 0 {c1+40*tclk+dly_cal_n+tedge} {vddd} {c1+76*tclk+dly_cal_n} {vddd} {c1+76*tclk+dly_cal_n+tedge} 0)
Vup up_l 0 pwl(0 0
+ {c1+162*tclk+dly_up} 0 {c1+162*tclk+dly_up+tedge} {vddd} {c1+226*tclk+dly_up} {vddd} {c1+226*tclk+dly_up+tedge} 0
+ {c1+322*tclk+dly_up} 0 {c1+322*tclk+dly_up+tedge} {vddd} {c1+338*tclk+dly_up} {vddd} {c1+338*tclk+dly_up+tedge} 0
+ {c1+482*tclk+dly_up} 0 {c1+482*tclk+dly_up+tedge} {vddd} {c1+486*tclk+dly_up} {vddd} {c1+486*tclk+dly_up+tedge} 0
+ {c1+642*tclk+dly_up} 0 {c1+642*tclk+dly_up+tedge} {vddd} {c1+643*tclk+dly_up} {vddd} {c1+643*tclk+dly_up+tedge} 0)
Vdn dn_l 0 pwl(0 0
+ {c1+242*tclk+dly_dn} 0 {c1+242*tclk+dly_dn+tedge} {vddd} {c1+306*tclk+dly_dn} {vddd} {c1+306*tclk+dly_dn+tedge} 0
+ {c1+402*tclk+dly_dn} 0 {c1+402*tclk+dly_dn+tedge} {vddd} {c1+418*tclk+dly_dn} {vddd} {c1+418*tclk+dly_dn+tedge} 0
+ {c1+562*tclk+dly_dn} 0 {c1+562*tclk+dly_dn+tedge} {vddd} {c1+566*tclk+dly_dn} {vddd} {c1+566*tclk+dly_dn+tedge} 0
+ {c1+722*tclk+dly_dn} 0 {c1+722*tclk+dly_dn+tedge} {vddd} {c1+723*tclk+dly_dn} {vddd} {c1+723*tclk+dly_dn+tedge} 0)
Vclkc clkc_l 0 pwl(0 0
+ {c1+152*tclk} 0 {c1+152*tclk+tedge} {vddd} {c1+160*tclk} {vddd} {c1+160*tclk+tedge} 0
+ {c1+232*tclk} 0 {c1+232*tclk+tedge} {vddd} {c1+240*tclk} {vddd} {c1+240*tclk+tedge} 0
+ {c1+312*tclk} 0 {c1+312*tclk+tedge} {vddd} {c1+320*tclk} {vddd} {c1+320*tclk+tedge} 0
+ {c1+392*tclk} 0 {c1+392*tclk+tedge} {vddd} {c1+400*tclk} {vddd} {c1+400*tclk+tedge} 0
+ {c1+472*tclk} 0 {c1+472*tclk+tedge} {vddd} {c1+480*tclk} {vddd} {c1+480*tclk+tedge} 0
+ {c1+552*tclk} 0 {c1+552*tclk+tedge} {vddd} {c1+560*tclk} {vddd} {c1+560*tclk+tedge} 0
+ {c1+632*tclk} 0 {c1+632*tclk+tedge} {vddd} {c1+640*tclk} {vddd} {c1+640*tclk+tedge} 0
+ {c1+712*tclk} 0 {c1+712*tclk+tedge} {vddd} {c1+720*tclk} {vddd} {c1+720*tclk+tedge} 0
+ {c1+792*tclk} 0 {c1+792*tclk+tedge} {vddd} {c1+800*tclk} {vddd} {c1+800*tclk+tedge} 0)
Rsamp samp_l samp 100
Rref ref_l ref 100
Rcalp cal_p_l cal_p 100
Rxfer xfer_l xfer 100
Rcaln cal_n_l cal_n 100
Rup up_l up 100
Rdn dn_l dn 100
Rclkc clkc_l clkc 100
Ren vddd en 100

* ANALOG BLOCK
Xana vdda vddd 0 iref vin vcm samp ref cal_p xfer cal_n up dn clkc comp en voudac_analog

.csparam tclk={tclk} c1={c1} tend={tend}
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 method=gear maxord=2 gmin=1e-15
.control
set num_threads=1
save v(xana.cap)
tran 50p $&tend 0 4n

* V(CAP) at clock 70 of cycles 1 to 9, and at clock 10 of cycle 1
foreach cyc 1 2 3 4 5 6 7 8 9
  let tm = c1 + ($cyc*80 + 70)*tclk
  meas tran v{$cyc} find v(xana.cap) at=$&tm
end
let tm = c1 + 90*tclk
meas tran va find v(xana.cap) at=$&tm
if v1 < 0.84 or v1 > 0.86
  echo "error: CAP did not sample the input"
  quit 1
end

* step of each pulse, signed, and the hold droop before the first decision
let dvp64 = v2 - v1
let dvn64 = v3 - v2
let dvp16 = v4 - v3
let dvn16 = v5 - v4
let dvp4 = v6 - v5
let dvn4 = v7 - v6
let dvp1 = v8 - v7
let dvn1 = v9 - v8
let droop_mv_us = (v1 - va)*1e3/(60*tclk*1e6)
print dvp64 dvp16 dvp4 dvp1
print dvn64 dvn16 dvn4 dvn1
echo "droop_mv_us = $&droop_mv_us"
.endc
.end

P and N pulses of 1 to 64 clocks onto CAP, whole analog block with its drivers

.include $ROOT/ip/voudac_analog.spice

.param tclk=15.625n
.param tedge=200p
.param dly_samp=0 dly_ref=0 dly_cal_p=0 dly_xfer=0 dly_cal_n=0 dly_up=0 dly_dn=0
* power-on calibration from clock 0, conversion 1 (P pulses) from c1, conversion 2 (N pulses) from c2
.param t0=20n
.param c1={t0+240*tclk}
.param c2={c1+800*tclk}
.param tend={c2+(8*80+72)*tclk}
.param vin1=0.77 vin2=0.93

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* BENCH INTERFACE
Biref iref 0 I = 0.64u*tanh(max(v(iref),0)/0.1)
Riref iref 0 100Meg
Ciref iref 0 0.5p
Vvin vin_src 0 pwl(0 {vin1} {c1+(9*80+10)*tclk} {vin1} {c1+(9*80+10)*tclk+10n} {vin2})
Rvin vin_src vin 5k
Vvcm vcm_src 0 0.85
Rvcm vcm_src vcm 10k

* LOGIC-LEVEL CONTROLS
* power-on: samp 0-238, ref 1-78, cal_p 2-77, xfer 79-239, cal_n 80-238; cycle 0: samp 0-78,
* ref 1-38, cal_p 2-37, xfer 39-77, cal_n 40-76; pulses from clock 2 of cycles 2 to 8
Vsamp samp_l 0 pwl(0 0 {t0+dly_samp} 0 {t0+dly_samp+tedge} {vddd}
+ {t0+238*tclk+dly_samp} {vddd} {t0+238*tclk+dly_samp+tedge} 0
+ {c1+dly_samp} 0 {c1+dly_samp+tedge} {vddd} {c1+78*tclk+dly_samp} {vddd} {c1+78*tclk+dly_samp+tedge} 0
+ {c2+dly_samp} 0 {c2+dly_samp+tedge} {vddd} {c2+78*tclk+dly_samp} {vddd} {c2+78*tclk+dly_samp+tedge} 0)
Vref ref_l 0 pwl(0 0 {t0+1*tclk+dly_ref} 0 {t0+1*tclk+dly_ref+tedge} {vddd}
+ {t0+78*tclk+dly_ref} {vddd} {t0+78*tclk+dly_ref+tedge} 0
+ {c1+1*tclk+dly_ref} 0 {c1+1*tclk+dly_ref+tedge} {vddd} {c1+38*tclk+dly_ref} {vddd} {c1+38*tclk+dly_ref+tedge} 0
+ {c2+1*tclk+dly_ref} 0 {c2+1*tclk+dly_ref+tedge} {vddd} {c2+38*tclk+dly_ref} {vddd} {c2+38*tclk+dly_ref+tedge} 0)
Vcalp cal_p_l 0 pwl(0 0 {t0+2*tclk+dly_cal_p} 0 {t0+2*tclk+dly_cal_p+tedge} {vddd}
+ {t0+77*tclk+dly_cal_p} {vddd} {t0+77*tclk+dly_cal_p+tedge} 0
+ {c1+2*tclk+dly_cal_p} 0 {c1+2*tclk+dly_cal_p+tedge} {vddd} {c1+37*tclk+dly_cal_p} {vddd} {c1+37*tclk+dly_cal_p+tedge} 0
+ {c2+2*tclk+dly_cal_p} 0 {c2+2*tclk+dly_cal_p+tedge} {vddd} {c2+37*tclk+dly_cal_p} {vddd} {c2+37*tclk+dly_cal_p+tedge} 0)
Vxfer xfer_l 0 pwl(0 0 {t0+79*tclk+dly_xfer} 0 {t0+79*tclk+dly_xfer+tedge} {vddd}
+ {t0+239*tclk+dly_xfer} {vddd} {t0+239*tclk+dly_xfer+tedge} 0
+ {c1+39*tclk+dly_xfer} 0 {c1+39*tclk+dly_xfer+tedge} {vddd} {c1+77*tclk+dly_xfer} {vddd} {c1+77*tclk+dly_xfer+tedge} 0
+ {c2+39*tclk+dly_xfer} 0 {c2+39*tclk+dly_xfer+tedge} {vddd} {c2+77*tclk+dly_xfer} {vddd} {c2+77*tclk+dly_xfer+tedge} 0)
Vcaln cal_n_l 0 pwl(0 0 {t0+80*tclk+dly_cal_n} 0 {t0+80*tclk+dly_cal_n+tedge} {vddd}
+ {t0+238*tclk+dly_cal_n} {vddd} {t0+238*tclk+dly_cal_n+tedge} 0
+ {c1+40*tclk+dly_cal_n} 0 {c1+40*tclk+dly_cal_n+tedge} {vddd} {c1+76*tclk+dly_cal_n} {vddd} {c1+76*tclk+dly_cal_n+tedge} 0
+ {c2+40*tclk+dly_cal_n} 0 {c2+40*tclk+dly_cal_n+tedge} {vddd} {c2+76*tclk+dly_cal_n} {vddd} {c2+76*tclk+dly_cal_n+tedge} 0)
Vup up_l 0 pwl(0 0
+ {c1+162*tclk+dly_up} 0 {c1+162*tclk+dly_up+tedge} {vddd} {c1+163*tclk+dly_up} {vddd} {c1+163*tclk+dly_up+tedge} 0
+ {c1+242*tclk+dly_up} 0 {c1+242*tclk+dly_up+tedge} {vddd} {c1+244*tclk+dly_up} {vddd} {c1+244*tclk+dly_up+tedge} 0
+ {c1+322*tclk+dly_up} 0 {c1+322*tclk+dly_up+tedge} {vddd} {c1+326*tclk+dly_up} {vddd} {c1+326*tclk+dly_up+tedge} 0
+ {c1+402*tclk+dly_up} 0 {c1+402*tclk+dly_up+tedge} {vddd} {c1+410*tclk+dly_up} {vddd} {c1+410*tclk+dly_up+tedge} 0
+ {c1+482*tclk+dly_up} 0 {c1+482*tclk+dly_up+tedge} {vddd} {c1+498*tclk+dly_up} {vddd} {c1+498*tclk+dly_up+tedge} 0
+ {c1+562*tclk+dly_up} 0 {c1+562*tclk+dly_up+tedge} {vddd} {c1+594*tclk+dly_up} {vddd} {c1+594*tclk+dly_up+tedge} 0
+ {c1+642*tclk+dly_up} 0 {c1+642*tclk+dly_up+tedge} {vddd} {c1+706*tclk+dly_up} {vddd} {c1+706*tclk+dly_up+tedge} 0)
Vdn dn_l 0 pwl(0 0
+ {c2+162*tclk+dly_dn} 0 {c2+162*tclk+dly_dn+tedge} {vddd} {c2+163*tclk+dly_dn} {vddd} {c2+163*tclk+dly_dn+tedge} 0
+ {c2+242*tclk+dly_dn} 0 {c2+242*tclk+dly_dn+tedge} {vddd} {c2+244*tclk+dly_dn} {vddd} {c2+244*tclk+dly_dn+tedge} 0
+ {c2+322*tclk+dly_dn} 0 {c2+322*tclk+dly_dn+tedge} {vddd} {c2+326*tclk+dly_dn} {vddd} {c2+326*tclk+dly_dn+tedge} 0
+ {c2+402*tclk+dly_dn} 0 {c2+402*tclk+dly_dn+tedge} {vddd} {c2+410*tclk+dly_dn} {vddd} {c2+410*tclk+dly_dn+tedge} 0
+ {c2+482*tclk+dly_dn} 0 {c2+482*tclk+dly_dn+tedge} {vddd} {c2+498*tclk+dly_dn} {vddd} {c2+498*tclk+dly_dn+tedge} 0
+ {c2+562*tclk+dly_dn} 0 {c2+562*tclk+dly_dn+tedge} {vddd} {c2+594*tclk+dly_dn} {vddd} {c2+594*tclk+dly_dn+tedge} 0
+ {c2+642*tclk+dly_dn} 0 {c2+642*tclk+dly_dn+tedge} {vddd} {c2+706*tclk+dly_dn} {vddd} {c2+706*tclk+dly_dn+tedge} 0)
* comparator clock as in a conversion: clocks 72 to 79 of cycles 1 to 8, so each step holds
* what a decision leaves on CAP
Vclkc clkc_l 0 pwl(0 0
+ {c1+152*tclk} 0 {c1+152*tclk+tedge} {vddd} {c1+160*tclk} {vddd} {c1+160*tclk+tedge} 0
+ {c1+232*tclk} 0 {c1+232*tclk+tedge} {vddd} {c1+240*tclk} {vddd} {c1+240*tclk+tedge} 0
+ {c1+312*tclk} 0 {c1+312*tclk+tedge} {vddd} {c1+320*tclk} {vddd} {c1+320*tclk+tedge} 0
+ {c1+392*tclk} 0 {c1+392*tclk+tedge} {vddd} {c1+400*tclk} {vddd} {c1+400*tclk+tedge} 0
+ {c1+472*tclk} 0 {c1+472*tclk+tedge} {vddd} {c1+480*tclk} {vddd} {c1+480*tclk+tedge} 0
+ {c1+552*tclk} 0 {c1+552*tclk+tedge} {vddd} {c1+560*tclk} {vddd} {c1+560*tclk+tedge} 0
+ {c1+632*tclk} 0 {c1+632*tclk+tedge} {vddd} {c1+640*tclk} {vddd} {c1+640*tclk+tedge} 0
+ {c1+712*tclk} 0 {c1+712*tclk+tedge} {vddd} {c1+720*tclk} {vddd} {c1+720*tclk+tedge} 0
+ {c2+152*tclk} 0 {c2+152*tclk+tedge} {vddd} {c2+160*tclk} {vddd} {c2+160*tclk+tedge} 0
+ {c2+232*tclk} 0 {c2+232*tclk+tedge} {vddd} {c2+240*tclk} {vddd} {c2+240*tclk+tedge} 0
+ {c2+312*tclk} 0 {c2+312*tclk+tedge} {vddd} {c2+320*tclk} {vddd} {c2+320*tclk+tedge} 0
+ {c2+392*tclk} 0 {c2+392*tclk+tedge} {vddd} {c2+400*tclk} {vddd} {c2+400*tclk+tedge} 0
+ {c2+472*tclk} 0 {c2+472*tclk+tedge} {vddd} {c2+480*tclk} {vddd} {c2+480*tclk+tedge} 0
+ {c2+552*tclk} 0 {c2+552*tclk+tedge} {vddd} {c2+560*tclk} {vddd} {c2+560*tclk+tedge} 0
+ {c2+632*tclk} 0 {c2+632*tclk+tedge} {vddd} {c2+640*tclk} {vddd} {c2+640*tclk+tedge} 0
+ {c2+712*tclk} 0 {c2+712*tclk+tedge} {vddd} {c2+720*tclk} {vddd} {c2+720*tclk+tedge} 0)
Rsamp samp_l samp 100
Rref ref_l ref 100
Rcalp cal_p_l cal_p 100
Rxfer xfer_l xfer 100
Rcaln cal_n_l cal_n 100
Rup up_l up 100
Rdn dn_l dn 100
Rclkc clkc_l clkc 100

* ANALOG BLOCK
Xana vdda vddd 0 iref vin vcm samp ref cal_p xfer cal_n up dn clkc comp voudac_analog

* The memory gates start where the operating point leaves them. No .ic reaches them: the drawn
* core is flat, and sign-off renames only the nets of a drawn cell placed in the deck itself.

.csparam tclk={tclk} c1={c1} c2={c2} tend={tend}
* The default gmin of 1 pS across every junction would droop a held gate by more than the
* junction leakage of the models does, so it is taken down to 1 fS.
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17 method=gear maxord=2 gmin=1e-15
.control
set num_threads=1
save v(xana.cap) v(vin)
tran 50p $&tend 0 1n

* V(CAP) at clock 70 of cycles 1 to 8 of each conversion
let cp = c1
let cn = c2
foreach side p n
  foreach cyc 1 2 3 4 5 6 7 8
    let tm = c{$side} + ($cyc*80 + 70)*tclk
    meas tran v{$side}{$cyc} find v(xana.cap) at=$&tm
  end
end
if vp1 < 0.7 or vp1 > 0.84 or vn1 < 0.86 or vn1 > 1.0
  echo "error: CAP did not sample the input"
  quit 1
end

* step of each pulse, signed
let dvp1 = vp2 - vp1
let dvp2 = vp3 - vp2
let dvp4 = vp4 - vp3
let dvp8 = vp5 - vp4
let dvp16 = vp6 - vp5
let dvp32 = vp7 - vp6
let dvp64 = vp8 - vp7
let dvn1 = vn2 - vn1
let dvn2 = vn3 - vn2
let dvn4 = vn4 - vn3
let dvn8 = vn5 - vn4
let dvn16 = vn6 - vn5
let dvn32 = vn7 - vn6
let dvn64 = vn8 - vn7
print dvp1 dvp2 dvp4 dvp8 dvp16 dvp32 dvp64
print dvn1 dvn2 dvn4 dvn8 dvn16 dvn32 dvn64
echo "vcap_p_start = $&vp1"
echo "vcap_n_start = $&vn1"
.endc
.end

Power-down: one calibration, then en falls with every control at its reset state; VDDA and VDDD current after it

.include $ROOT/ip/voudac_analog.spice

.param tclk=15.625n
.param tedge=200p
* power-on calibration from clock 0, then cycle 0 of a conversion; en falls in its CAL_P, where
* the IREF pin and both mirrors carry current
.param t0=20n
.param c1={t0+240*tclk}
.param tpd={c1+20*tclk}
.param tsettle=1.5u
.param tend={tpd+tsettle+1u}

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
* power-on as after RST_N, then samp, ref and cal_p of cycle 0 until en falls; up, dn and clkc
* stay low, as in cycle 0
Vsamp samp_l 0 pwl(0 0
+ {t0} 0 {t0+tedge} {vddd} {t0+238*tclk} {vddd} {t0+238*tclk+tedge} 0
+ {c1} 0 {c1+tedge} {vddd} {tpd} {vddd} {tpd+tedge} 0)
Vref ref_l 0 pwl(0 0
+ {t0+1*tclk} 0 {t0+1*tclk+tedge} {vddd} {t0+78*tclk} {vddd} {t0+78*tclk+tedge} 0
+ {c1+1*tclk} 0 {c1+1*tclk+tedge} {vddd} {tpd} {vddd} {tpd+tedge} 0)
Vcalp cal_p_l 0 pwl(0 0
+ {t0+2*tclk} 0 {t0+2*tclk+tedge} {vddd} {t0+77*tclk} {vddd} {t0+77*tclk+tedge} 0
+ {c1+2*tclk} 0 {c1+2*tclk+tedge} {vddd} {tpd} {vddd} {tpd+tedge} 0)
Vxfer xfer_l 0 pwl(0 0
+ {t0+79*tclk} 0 {t0+79*tclk+tedge} {vddd} {t0+239*tclk} {vddd} {t0+239*tclk+tedge} 0)
Vcaln cal_n_l 0 pwl(0 0
+ {t0+80*tclk} 0 {t0+80*tclk+tedge} {vddd} {t0+238*tclk} {vddd} {t0+238*tclk+tedge} 0)
Ven en_l 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
Vlow low_l 0 0
Rsamp samp_l samp 100
Rref ref_l ref 100
Rcalp cal_p_l cal_p 100
Rxfer xfer_l xfer 100
Rcaln cal_n_l cal_n 100
Rup low_l up 100
Rdn low_l dn 100
Rclkc low_l clkc 100
Ren en_l en 100

* ANALOG BLOCK
Xana vdda vddd 0 iref vin vcm samp ref cal_p xfer cal_n up dn clkc comp en voudac_analog

.csparam tpd={tpd} tsettle={tsettle} tend={tend} vddd_half={vddd/2}
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17 method=gear maxord=2 gmin=1e-15
.control
set num_threads=1
save i(vdda) i(vddd) v(iref) v(en) v(xana.en_s) v(xana.en_sb)
tran 50p $&tend 0 1n

let idda = -i(vdda)
let iddd = -i(vddd)

* SUPPLY CURRENTS IN POWER-DOWN
* mean over the last microsecond; the IREF pin must be released by then
let t1 = tpd + tsettle
let idda_mean = -1
let iddd_mean = -1
let iref_v = -1
meas tran idda_mean avg idda from=$&t1 to=$&tend
meas tran iddd_mean avg iddd from=$&t1 to=$&tend
meas tran iref_v avg v(iref) from=$&t1 to=$&tend
if idda_mean < -0.5 or iddd_mean < -0.5 or iref_v < -0.5
  echo "error: a power-down measure failed"
  quit 1
end
let idda_na = idda_mean*1e9
let iddd_na = iddd_mean*1e9
echo "idda_na = $&idda_na"
echo "iddd_na = $&iddd_na"

* EN AT THE MIRRORS
* from en falling at the pin to en_s and en_sb at the core, each at half of VDDD
let t_en_s = -1
let t_en_sb = -1
meas tran t_en_s trig v(en) val=$&vddd_half fall=1 targ v(xana.en_s) val=$&vddd_half fall=1
meas tran t_en_sb trig v(en) val=$&vddd_half fall=1 targ v(xana.en_sb) val=$&vddd_half rise=1
if t_en_s < 0 or t_en_sb < 0
  echo "error: en did not reach the core"
  quit 1
end
let t_en_ns = max(t_en_s, t_en_sb)*1e9
echo "t_en_ns = $&t_en_ns"

* TIME TO POWER-DOWN
* from en falling until the VDDA current stays below 100 nA, only where it does by the window
let idda_max = -1
meas tran idda_max max idda from=$&t1 to=$&tend
if idda_max < -0.5
  echo "error: a power-down measure failed"
  quit 1
end
if idda_max < 100n
  let t_low = -1
  meas tran t_low when idda=100n fall=last from=$&tpd to=$&tend
  if t_low < tpd
    echo "error: the VDDA current never crossed 100 nA after en fell"
    quit 1
  end
  let t_off_ns = (t_low - tpd)*1e9
  echo "t_off_ns = $&t_off_ns"
else
  echo "VDDA current still above 100 nA at the end of the run"
end
.endc
.end

Mirror output current against the OUT voltage, after a power-on and a normal calibration

.include $ROOT/ip/voudac_core.spice
.include $ROOT/ip/voudac_drivers.spice

.param tclk=15.625n
.param tedge=200p
* power-on calibration, a normal cycle 0, then P and N each steered to OUT
.param tpon=50n
.param tcyc={tpon+1200n+2500n+2*tclk}
.param tmp={tcyc+80*tclk}
.param tplat=250n
.param tmn={tmp+7*tplat+50n}
.param tend={tmn+7*tplat+50n}

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* BENCH INTERFACE
Biref iref 0 I = 0.64u*tanh(max(v(iref),0)/0.1)
Riref iref 0 100Meg
Ciref iref 0 0.5p
Vvin vin_src 0 0.85
Rvin vin_src vin 5k

* LOGIC-LEVEL CONTROLS
Vref ref_l 0 pwl(0 0 {tpon} 0 {tpon+tedge} {vddd} {tpon+1200n} {vddd} {tpon+1200n+tedge} 0
+ {tcyc+1*tclk} 0 {tcyc+1*tclk+tedge} {vddd} {tcyc+38*tclk} {vddd} {tcyc+38*tclk+tedge} 0)
Vcalp cal_p_l 0 pwl(0 0 {tpon+tclk} 0 {tpon+tclk+tedge} {vddd} {tpon+1200n-tclk} {vddd} {tpon+1200n-tclk+tedge} 0
+ {tcyc+2*tclk} 0 {tcyc+2*tclk+tedge} {vddd} {tcyc+37*tclk} {vddd} {tcyc+37*tclk+tedge} 0)
Vxfer xfer_l 0 pwl(0 0 {tpon+1200n+tclk} 0 {tpon+1200n+tclk+tedge} {vddd} {tcyc-tclk} {vddd} {tcyc-tclk+tedge} 0
+ {tcyc+39*tclk} 0 {tcyc+39*tclk+tedge} {vddd} {tcyc+77*tclk} {vddd} {tcyc+77*tclk+tedge} 0)
Vcaln cal_n_l 0 pwl(0 0 {tpon+1200n+2*tclk} 0 {tpon+1200n+2*tclk+tedge} {vddd} {tcyc-2*tclk} {vddd} {tcyc-2*tclk+tedge} 0
+ {tcyc+40*tclk} 0 {tcyc+40*tclk+tedge} {vddd} {tcyc+76*tclk} {vddd} {tcyc+76*tclk+tedge} 0)
Vup up_l 0 pwl(0 0 {tmp} 0 {tmp+tedge} {vddd} {tmp+7*tplat} {vddd} {tmp+7*tplat+tedge} 0)
Vdn dn_l 0 pwl(0 0 {tmn} 0 {tmn+tedge} {vddd} {tmn+7*tplat} {vddd} {tmn+7*tplat+tedge} 0)
Vlow low 0 0
Rref ref_l ref 100
Rcalp cal_p_l cal_p 100
Rxfer xfer_l xfer 100
Rcaln cal_n_l cal_n 100
Rup up_l up 100
Rdn dn_l dn 100
Ren vddd en 100

* DRIVERS AND CORE
Xdrv vddd 0 low ref cal_p xfer cal_n up dn low low samp_s samp_sb ref_s ref_sb
+ cal_p_s cal_p_sb xfer_s xfer_sb cal_n_s cal_n_sb up_s up_sb dn_s dn_sb clkc_s comp en en_s en_sb voudac_drivers
Xc vdda 0 iref vin cap samp_s samp_sb ref_s ref_sb cal_p_s cal_p_sb xfer_s xfer_sb
+ cal_n_s cal_n_sb up_s up_sb dn_s dn_sb en_s en_sb voudac_core

* OUT LEVELS
* plateaus: 0.85, 0.69, 0.77, 0.93, 1.01, V(XNODE) as held in CAL_N, 0.85
.param tr=20n
Vlvl lvl 0 pwl(0 0.85
+ {tmp+1*tplat} 0.85 {tmp+1*tplat+tr} 0.69 {tmp+2*tplat} 0.69 {tmp+2*tplat+tr} 0.77
+ {tmp+3*tplat} 0.77 {tmp+3*tplat+tr} 0.93 {tmp+4*tplat} 0.93 {tmp+4*tplat+tr} 1.01
+ {tmp+5*tplat} 1.01 {tmp+5*tplat+tr} 0.85 {tmp+6*tplat} 0.85 {tmp+6*tplat+tr} 0.85
+ {tmn+1*tplat} 0.85 {tmn+1*tplat+tr} 0.69 {tmn+2*tplat} 0.69 {tmn+2*tplat+tr} 0.77
+ {tmn+3*tplat} 0.77 {tmn+3*tplat+tr} 0.93 {tmn+4*tplat} 0.93 {tmn+4*tplat+tr} 1.01
+ {tmn+5*tplat} 1.01 {tmn+5*tplat+tr} 0.85 {tmn+6*tplat} 0.85 {tmn+6*tplat+tr} 0.85)
Vselx selx 0 pwl(0 0 {tmp+5*tplat} 0 {tmp+5*tplat+tr} 1 {tmp+6*tplat} 1 {tmp+6*tplat+tr} 0
+ {tmn+5*tplat} 0 {tmn+5*tplat+tr} 1 {tmn+6*tplat} 1 {tmn+6*tplat+tr} 0)
* bench sample and hold of V(XNODE) during the normal CAL_N
Exs xs 0 xc.xnode 0 1
Vhold hctl 0 pwl(0 0 {tcyc+60*tclk} 0 {tcyc+60*tclk+1n} 1 {tcyc+75*tclk} 1 {tcyc+75*tclk+1n} 0)
Shold xs xh hctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15
Cxh xh 0 1p
Bset vset 0 V = v(lvl)*(1-v(selx)) + v(xh)*v(selx)
Vout vset cap 0

.ic v(xc.xp.mg)={vdd} v(xc.xn.mg)=0

.csparam tclk={tclk} tcyc={tcyc} tmp={tmp} tmn={tmn} tplat={tplat} tend={tend}
* The default gmin of 1 pS across every junction would droop a held gate by more than the
* junction leakage of the models does, so it is taken down to 1 fS.
.option reltol=1e-5 abstol=1e-14 method=gear gmin=1e-15

.control
set num_threads=1
save v(iref) v(cap) v(xc.xnode) v(xh) i(vout)
tran 0.2n $&tend 0 2n

* plateau averages over the last 150 ns of each, P then N
let curp = -i(vout)
let curn = i(vout)
let tbp = tmp
let tbn = tmn
foreach side p n
  let tbase = tb{$side}
  let k = 1
  foreach lvl 085a 069 077 093 101 vx 085b
    let t2 = tbase + k*tplat
    let t1 = t2 - 150n
    meas tran {$side}{$lvl} avg cur{$side} from=$&t1 to=$&t2
    let k = k + 1
  end
end

* XNODE in CAL_N, IREF over the normal cycle 0 and the parking around it
meas tran vxnode find v(xh) at=$&tmp
let t1 = tcyc - 20*tclk
meas tran viref_min min v(iref) from=$&t1 to=$&tmn

let fail = 0
if p085a < 0.3u or n085a < 0.3u
  echo "error: a mirror gives no current"
  let fail = 1
end
if vxnode < 0.2 or viref_min < 0.1
  echo "error: XNODE or IREF measure out of range"
  let fail = 1
end
if fail > 0
  quit 1
end

let pref = (p085a + p085b)/2
let nref = (n085a + n085b)/2
compose plev values $&p069 $&p077 $&p093 $&p101
compose nlev values $&n069 $&n077 $&n093 $&n101
let pdev = vecmax(abs(plev - pref))/pref*100
let ndev = vecmax(abs(nlev - nref))/nref*100
let pxdev = abs(pvx/pref - 1)*100
let nxdev = abs(nvx/nref - 1)*100
print pref nref
echo "p_dev_pct = $&pdev"
echo "n_dev_pct = $&ndev"
echo "p_xfer_dev_pct = $&pxdev"
echo "n_xfer_dev_pct = $&nxdev"
echo "viref_min = $&viref_min"
echo "vxnode_cal = $&vxnode"
.endc
.end

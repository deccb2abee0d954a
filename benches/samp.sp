Sampling gate: on-resistance over the input range, and the settling error it leaves at the end of sampling

.include $ROOT/ip/voudac_core.spice
.include $ROOT/ip/voudac_drivers.spice

.param tclk=15.625n
.param tedge=200p
.param vlow=0.69 vhigh=1.01

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* SAMPLING
* Two cycles 0 (clocks 1 to 79 and 161 to 239), the first from CAP at 1.01 V down to 0.69 V,
* the second back up. Each source's dc value serves the on-resistance sweep, its pwl the transient.
Vin vin_src 0 dc 0.85 pwl(0 {vlow} {120*tclk} {vlow} {120*tclk+1n} {vhigh})
Rvin vin_src vin 5k
Vsamp samp_l 0 dc {vddd} pwl(0 0 {tclk} 0 {tclk+tedge} {vddd} {79*tclk} {vddd} {79*tclk+tedge} 0
+ {161*tclk} 0 {161*tclk+tedge} {vddd} {239*tclk} {vddd} {239*tclk+tedge} 0)
Rsamp samp_l samp 100
Itest 0 cap dc 1u pwl(0 0)
Vlow low 0 0
Ren vddd en 100

* every mirror steered to its dump, the IREF pin parked
Biref iref 0 I = 0.64u*tanh(max(v(iref),0)/0.1)
Riref iref 0 100Meg
Ciref iref 0 0.5p
Xdrv vddd 0 samp low low low low low low low low samp_s samp_sb ref_s ref_sb
+ cal_p_s cal_p_sb xfer_s xfer_sb cal_n_s cal_n_sb up_s up_sb dn_s dn_sb clkc_s comp en en_s en_sb voudac_drivers
Xc vdda 0 iref vin cap samp_s samp_sb ref_s ref_sb cal_p_s cal_p_sb xfer_s xfer_sb
+ cal_n_s cal_n_sb up_s up_sb dn_s dn_sb en_s en_sb voudac_core

.ic v(cap)={vhigh}
.csparam tclk={tclk} vlow={vlow} vhigh={vhigh}
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear

.control
set num_threads=1
save v(cap) v(vin)

* SETTLING ERROR
* read at clock 78.8, just before the gate opens, against the source
tran 0.1n 4u 0 1n
let tdown = 78.8*tclk
let tup = 238.8*tclk
meas tran cap_down find v(cap) at=$&tdown
meas tran cap_up find v(cap) at=$&tup
let down_err = (cap_down - vlow)*1000
let up_err = (cap_up - vhigh)*1000
echo "settle_down_mv = $&down_err"
echo "settle_up_mv = $&up_err"

* STEP AS THE GATE OPENS
* CAP two clocks after samp falls, against its value just before
let tdh = 81*tclk
let tuh = 241*tclk
meas tran held_down find v(cap) at=$&tdh
meas tran held_up find v(cap) at=$&tuh
let down_step = (held_down - cap_down)*1000
let up_step = (held_up - cap_up)*1000
echo "open_step_low_mv = $&down_step"
echo "open_step_high_mv = $&up_step"

* ON-RESISTANCE
* 1 uA into CAP with the gate held on; the source resistor's drop is left out
dc vin 0.69 1.01 0.005
let ron = (v(cap) - v(vin))/1u
meas dc ron_max max ron
meas dc ron_min min ron
let kohm = ron_max/1000
echo "ron_max_kohm = $&kohm"
.endc
.end

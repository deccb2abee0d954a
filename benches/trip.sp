Voudac comparator: trip point and noise estimate for the model fit

* The comparator as in comp.sp, with a first decision at 0.2 us in place of 1 us: the operating
* point already settles every node, so the shorter runs cut the search to a third.
.include $ROOT/ip/dac_cap.spice

* INP less VCM is vtest plus the step of each decision
.param vtest=0 step0=0 step1=0 step2=0 step3=0

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* INP ON THE DAC CAPACITOR
* each level is held from 150 ns after one clkc rise to 150 ns after the next
Vinp src 0 dc {0.85+vtest} pwl(0 {0.85+vtest+step0}
+ 350n {0.85+vtest+step0} 350.2n {0.85+vtest+step1}
+ 1600n {0.85+vtest+step1} 1600.2n {0.85+vtest+step2}
+ 2850n {0.85+vtest+step2} 2850.2n {0.85+vtest+step3})
Rinp src cap 2k
Xcdac cap 0 dac_cap
Cw_cap cap 0 10f ; estimated wire load
Vsense cap inp dc 0 ac 1

* VCM
Vvcm vref 0 0.85
Rvcm vref vcm 10k
Xcvcm vcm 0 vcm_cap
Cw_vcm vcm 0 8f ; estimated wire load

* COMPARATOR CLOCK
* every 1.25 us from 0.2 us, 125 ns high; high at DC for the .noise operating point only
Vclk clkl 0 dc {vddd} pwl(0 0
+ 200n 0 200.2n {vddd} 325n {vddd} 325.2n 0
+ 1450n 0 1450.2n {vddd} 1575n {vddd} 1575.2n 0
+ 2700n 0 2700.2n {vddd} 2825n {vddd} 2825.2n 0
+ 3950n 0 3950.2n {vddd} 4075n {vddd} 4075.2n 0)
Rclk clkl clkc 500
Xclkc clkc 0 0 vddd vddd clkc_s sky130_fd_sc_hd__buf_2
Cw_clkc clkc_s 0 4f ; estimated wire load

* COMPARATOR AND LATCH
Xcmp vdda 0 inp vcm clkc_s outp outn strongarm
Xlat vdda 0 outp outn q qb srlatch
Xcomp q 0 0 vddd vddd comp sky130_fd_sc_hd__buf_1
Cw_comp comp 0 4f ; estimated wire load

* NOISE FIXTURE
Rhold_p outp vdda 1e15 noisy=0
Rhold_n outn vdda 1e15 noisy=0

.control
set num_threads=1

* TRIP POINT
* Nine halvings of -20 to +20 mV after a +160 mV and after a -160 mV decision; the trip point
* is the middle of the two, within 40 uV. A search that ends at an edge of the interval has
* not bracketed the trip point.
set histories = ( 160m -160m )
set trips = ( )
foreach history $histories
  alterparam step0 = $history
  set lo = -20m
  set hi = 20m
  repeat 9
    let middle = (($lo) + ($hi))/2
    set middle = $&middle
    alterparam vtest = $middle
    reset
    tran 50p 1550n
    let decision = v(outn) - v(outp)
    meas tran probe find decision at=1544n
    if probe gt 0
      set hi = $middle
    else
      set lo = $middle
    end
    destroy
  end
  if ($lo le -19.9m) or ($hi ge 19.9m)
    echo "error: the trip point lies outside -20 to +20 mV"
    quit 1
  end
  let trip = (($lo) + ($hi))/2
  set trips = ( $trips $&trip )
end
let trip = (($trips[1]) + ($trips[2]))/2
let hysteresis_mv = (($trips[2]) - ($trips[1]))*1e3
let offset_mv = trip*1e3
set trip = $&trip
set offset_mv = $&offset_mv
set hysteresis_mv = $&hysteresis_mv

* INTEGRATION WINDOW
* +0.6 mV after -160 mV and -0.6 mV after +160 mV, the two small decisions that toggle Q
alterparam vtest = $trip
alterparam step0 = -160m
alterparam step1 = 0.6m
alterparam step2 = 160m
alterparam step3 = -0.6m
reset
tran 50p 4100n
let half_clock = v(vddd)[0]/2
let high_side = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
meas tran clk1 when v(clkc_s)=$&half_clock rise=1 from=1440n to=1460n
meas tran clk3 when v(clkc_s)=$&half_clock rise=1 from=3940n to=3960n
meas tran dip1 min_at high_side from=1450n to=1540n
meas tran dip3 min_at high_side from=3950n to=4040n
let windows = vector(2)
let windows[0] = dip1 - clk1
let windows[1] = dip3 - clk3
let t_int_ns = vecmin(windows)*1e9
let bandwidth = 0.5/vecmin(windows)
set t_int_ns = $&t_int_ns
set bandwidth = $&bandwidth

* NOISE ESTIMATE
* input-referred .noise with the tail on and the outputs held near VDDA, up to 1/(2 t_int)
alterparam vtest = $trip
reset
alter Rhold_p = 5k
alter Rhold_n = 5k
noise v(outp,outn) vsense dec 100 1k $bandwidth
let noise_uv = inoise_total*1e6
set noise_uv = $&noise_uv

echo "offset_mv = $offset_mv"
echo "hysteresis_mv = $hysteresis_mv"
echo "t_int_ns = $t_int_ns"
echo "Note: noise_uv is an estimate from .noise, not a transient figure."
echo "noise_uv = $noise_uv"
.endc

.end

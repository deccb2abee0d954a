Voudac comparator: decision time against input

* The comparator as in trip.sp. Every run makes a history decision at 0.2 us and the test
* decision at 1.45 us.
.include $ROOT/ip/dac_cap.spice

* INP less VCM is vtest plus step0 in the history decision and vtest plus step1 in the test
.param vtest=0 step0=0 step1=0

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* INP ON THE DAC CAPACITOR
Vinp src 0 pwl(0 {0.85+vtest+step0} 350n {0.85+vtest+step0} 350.2n {0.85+vtest+step1})
Rinp src inp 2k
Xcdac inp 0 dac_cap
Cw_cap inp 0 10f ; estimated wire load

* VCM
Vvcm vref 0 0.85
Rvcm vref vcm 10k
Xcvcm vcm 0 vcm_cap
Cw_vcm vcm 0 8f ; estimated wire load

* COMPARATOR CLOCK
Vclk clkl 0 pwl(0 0
+ 200n 0 200.2n {vddd} 325n {vddd} 325.2n 0
+ 1450n 0 1450.2n {vddd} 1575n {vddd} 1575.2n 0)
Rclk clkl clkc 500
Xclkc clkc 0 0 vddd vddd clkc_s sky130_fd_sc_hd__buf_2
Cw_clkc clkc_s 0 4f ; estimated wire load

* COMPARATOR AND LATCH
Xcmp vdda 0 inp vcm clkc_s outp outn strongarm
Xlat vdda 0 outp outn q qb srlatch
Xcomp q 0 0 vddd vddd comp sky130_fd_sc_hd__buf_1
Cw_comp comp 0 4f ; estimated wire load

.control
set num_threads=1

* TRIP POINTS
* The nine halvings of trip.sp and seven more, after a +160 mV and after a -160 mV decision,
* so each trip point is known within 0.3 uV, well inside the smallest test input. Each sign
* of the test is taken about the trip point of its own history.
set histories = ( 160m -160m )
set trips = ( )
foreach history $histories
  alterparam step0 = $history
  alterparam step1 = 0
  set lo = -20m
  set hi = 20m
  repeat 16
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
let trip_after_pos_mv = ($trips[1])*1e3
let trip_after_neg_mv = ($trips[2])*1e3
set trip_after_pos_mv = $&trip_after_pos_mv
set trip_after_neg_mv = $&trip_after_neg_mv
echo "trip_after_pos_mv = $trip_after_pos_mv"
echo "trip_after_neg_mv = $trip_after_neg_mv"

* DECISION TIMES
* Magnitudes 10u 30u 100u 300u 1m 3m 10m 30m 100m V about the trip point. A positive test
* follows a -160 mV history and a negative one a +160 mV history, so Q toggles in every test.
* Time runs from clkc rise to Q crossing VDDA/2, in ns. Q must hold the history's state at
* the test's clkc and the test's by the end of clkc high, else the deck fails.
echo "Note: dv_N is |INP - trip point| in V, t_pos_N and t_neg_N are the times in ns."
set magnitudes = ( 10u 30u 100u 300u 1m 3m 10m 30m 100m )
foreach index 1 2 3 4 5 6 7 8 9
  set magnitude = $magnitudes[$index]
  echo "dv_$index = $magnitude"

  alterparam vtest = $trips[2]
  alterparam step0 = -160m
  alterparam step1 = $magnitude
  reset
  tran 50p 1600n
  let half = v(vdda)[0]/2
  let half_clock = v(vddd)[0]/2
  meas tran clk when v(clkc_s)=$&half_clock rise=1 from=1440n to=1460n
  meas tran q_before find v(q) at=1445n
  meas tran q_after find v(q) at=1574n
  if (q_before gt half) or (q_after lt half)
    echo "error: Q did not rise in the positive test of $magnitude V"
    quit 1
  end
  meas tran toggle when v(q)=$&half rise=1 from=1445n to=1574n
  let time_ns = (toggle - clk)*1e9
  set time_ns = $&time_ns
  echo "t_pos_$index = $time_ns"
  destroy

  alterparam vtest = $trips[1]
  alterparam step0 = 160m
  alterparam step1 = -$magnitude
  reset
  tran 50p 1600n
  let half = v(vdda)[0]/2
  let half_clock = v(vddd)[0]/2
  meas tran clk when v(clkc_s)=$&half_clock rise=1 from=1440n to=1460n
  meas tran q_before find v(q) at=1445n
  meas tran q_after find v(q) at=1574n
  if (q_before lt half) or (q_after gt half)
    echo "error: Q did not fall in the negative test of $magnitude V"
    quit 1
  end
  meas tran toggle when v(q)=$&half fall=1 from=1445n to=1574n
  let time_ns = (toggle - clk)*1e9
  set time_ns = $&time_ns
  echo "t_neg_$index = $time_ns"
  destroy
end
.endc

.end

Voudac comparator: decision time, trip point and noise estimate

* The DAC capacitor as its schematic, the load the comparator sees in the drawn core
.include $ROOT/ip/dac_cap.spice

* INP less VCM is vtest plus the step of each decision (step0 to step7, zero in the searches)
.param vtest=0 step0=0 step1=0 step2=0 step3=0 step4=0 step5=0 step6=0 step7=0

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* INP ON THE DAC CAPACITOR
* Each level is held from 150 ns after one clkc rise to 150 ns after the next, so INP settles
* for 1.1 us (70 time constants of 2 kOhm and 8 pF) before every decision. The operating point
* settles the first level, so the first decision comes at 0.2 us.
Vinp src 0 dc {0.85+vtest} pwl(0 {0.85+vtest+step0}
+ 350n {0.85+vtest+step0} 350.2n {0.85+vtest+step1}
+ 1600n {0.85+vtest+step1} 1600.2n {0.85+vtest+step2}
+ 2850n {0.85+vtest+step2} 2850.2n {0.85+vtest+step3}
+ 4100n {0.85+vtest+step3} 4100.2n {0.85+vtest+step4}
+ 5350n {0.85+vtest+step4} 5350.2n {0.85+vtest+step5}
+ 6600n {0.85+vtest+step5} 6600.2n {0.85+vtest+step6}
+ 7850n {0.85+vtest+step6} 7850.2n {0.85+vtest+step7})
Rinp src cap 2k
Xcdac cap 0 dac_cap
Cw_cap cap 0 10f ; estimated wire load
* zero-volt probe at the comparator input, so .noise refers to INP itself and not to the RC source
Vsense cap inp dc 0 ac 1

* VCM
Vvcm vref 0 0.85
Rvcm vref vcm 10k
Xcvcm vcm 0 vcm_cap
Cw_vcm vcm 0 8f ; estimated wire load

* COMPARATOR CLOCK
* clkc rises every 1.25 us from 0.2 us and stays high for 125 ns. The DC value holds it high
* for the .noise operating point only; every transient starts from the PWL value, low.
Vclk clkl 0 dc {vddd} pwl(0 0
+ 200n 0 200.2n {vddd} 325n {vddd} 325.2n 0
+ 1450n 0 1450.2n {vddd} 1575n {vddd} 1575.2n 0
+ 2700n 0 2700.2n {vddd} 2825n {vddd} 2825.2n 0
+ 3950n 0 3950.2n {vddd} 4075n {vddd} 4075.2n 0
+ 5200n 0 5200.2n {vddd} 5325n {vddd} 5325.2n 0
+ 6450n 0 6450.2n {vddd} 6575n {vddd} 6575.2n 0
+ 7700n 0 7700.2n {vddd} 7825n {vddd} 7825.2n 0
+ 8950n 0 8950.2n {vddd} 9075n {vddd} 9075.2n 0)
Rclk clkl clkc 500
Xclkc clkc 0 0 vddd vddd clkc_s sky130_fd_sc_hd__buf_2
Cw_clkc clkc_s 0 4f ; estimated wire load

* COMPARATOR AND LATCH
Xcmp vdda 0 inp vcm clkc_s outp outn strongarm
Xlat vdda 0 outp outn q qb srlatch
Xcomp q 0 0 vddd vddd comp sky130_fd_sc_hd__buf_1
Cw_comp comp 0 4f ; estimated wire load

* NOISE FIXTURE
* Noiseless, and open (1 POhm) in every transient. For .noise they are set to 5 kOhm and hold
* OUTP and OUTN near VDDA with the tail on, as at the start of the integration.
Rhold_p outp vdda 1e15 noisy=0
Rhold_n outn vdda 1e15 noisy=0

.control
set num_threads=1

* TRIP POINT
* The trip point moves with the decision before it, so it is found twice, 1.25 us after a
* +160 mV and after a -160 mV decision, and taken as the middle of the two. Each is a bisection
* of 11 runs of two decisions between -20 and +20 mV, down to 20 uV, after a check of the
* bracket. Values that outlive a run are kept as shell variables, since each run opens a new plot.
set histories = ( 160m -160m )
set trips = ( )
foreach history $histories
  alterparam step0 = $history
  set lo = -20m
  set hi = 20m
  alterparam vtest = $lo
  reset
  tran 50p 1550n
  let decision = v(outn) - v(outp)
  meas tran bracket_lo find decision at=1544n
  set bracket_lo = $&bracket_lo
  destroy
  alterparam vtest = $hi
  reset
  tran 50p 1550n
  let decision = v(outn) - v(outp)
  meas tran bracket_hi find decision at=1544n
  set bracket_hi = $&bracket_hi
  destroy
  if ($bracket_lo gt 0) or ($bracket_hi lt 0)
    echo Error: the trip point lies outside -20 to +20 mV
    quit 1
  end
  repeat 11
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
  let trip = (($lo) + ($hi))/2
  set trips = ( $trips $&trip )
end
let trip = (($trips[1]) + ($trips[2]))/2
let hysteresis = ($trips[2]) - ($trips[1])
set trip = $&trip
let hysteresis_mv = hysteresis*1e3
set hysteresis_mv = $&hysteresis_mv

* FOUR CASES
* Decisions 0 to 7 at 0.20, 1.45, ... 8.95 us: +160, +0.6, -160, +0.6, +160, -0.6, -160, -0.6 mV
* about the trip point. The small ones are 1, 3, 5 and 7, and Q toggles only in 3 and 5.
alterparam vtest = $trip
alterparam step0 = 160m
alterparam step1 = 0.6m
alterparam step2 = -160m
alterparam step3 = 0.6m
alterparam step4 = 160m
alterparam step5 = -0.6m
alterparam step6 = -160m
alterparam step7 = -0.6m
reset
tran 50p 12600n
let half = v(vdda)[0]/2
let half_clock = v(vddd)[0]/2
let low_side = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2
let high_side = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
let decision = v(outn) - v(outp)

meas tran clk1 when v(clkc_s)=$&half_clock rise=1 from=1440n to=1460n
meas tran clk3 when v(clkc_s)=$&half_clock rise=1 from=3940n to=3960n
meas tran clk5 when v(clkc_s)=$&half_clock rise=1 from=6440n to=6460n
meas tran clk7 when v(clkc_s)=$&half_clock rise=1 from=8940n to=8960n
meas tran out1 when low_side=$&half fall=1 from=1450n to=1544n
meas tran out3 when low_side=$&half fall=1 from=3950n to=4044n
meas tran out5 when low_side=$&half fall=1 from=6450n to=6544n
meas tran out7 when low_side=$&half fall=1 from=8950n to=9044n
meas tran q3 when v(q)=$&half rise=1 from=3950n to=4044n
meas tran q5 when v(q)=$&half fall=1 from=6450n to=6544n
meas tran dip1 min_at high_side from=1450n to=1540n
meas tran dip3 min_at high_side from=3950n to=4040n
meas tran dip5 min_at high_side from=6450n to=6540n
meas tran dip7 min_at high_side from=8950n to=9040n

* Where Q keeps its state, its time is that of the StrongARM output plus the latch delay seen
* when the same small decision toggles Q.
let cases = vector(4)
let cases[0] = out1 - clk1 + q3 - out3
let cases[1] = q3 - clk3
let cases[2] = q5 - clk5
let cases[3] = out7 - clk7 + q5 - out5
let t_dec_ns = vecmax(cases)*1e9

* Q, comp and the StrongARM outputs must agree with the sign at the read, 94 ns after clkc, and
* Q must still hold it 10 ns before the next clkc
meas tran read_q1 find v(q) at=1544n
meas tran read_q3 find v(q) at=4044n
meas tran read_q5 find v(q) at=6544n
meas tran read_q7 find v(q) at=9044n
meas tran read_comp1 find v(comp) at=1544n
meas tran read_comp3 find v(comp) at=4044n
meas tran read_comp5 find v(comp) at=6544n
meas tran read_comp7 find v(comp) at=9044n
meas tran read_d1 find decision at=1544n
meas tran read_d3 find decision at=4044n
meas tran read_d5 find decision at=6544n
meas tran read_d7 find decision at=9044n
meas tran hold_q1 find v(q) at=2690n
meas tran hold_q3 find v(q) at=5190n
meas tran hold_q5 find v(q) at=7690n
meas tran hold_q7 find v(q) at=10190n
let wrong = vector(4)
let wrong[0] = (read_q1 lt half) or (read_comp1 lt half_clock) or (read_d1 lt half) or (hold_q1 lt half)
let wrong[1] = (read_q3 lt half) or (read_comp3 lt half_clock) or (read_d3 lt half) or (hold_q3 lt half)
let wrong[2] = (read_q5 gt half) or (read_comp5 gt half_clock) or (read_d5 gt -half) or (hold_q5 gt half)
let wrong[3] = (read_q7 gt half) or (read_comp7 gt half_clock) or (read_d7 gt -half) or (hold_q7 gt half)
let errors = wrong[0] + wrong[1] + wrong[2] + wrong[3]

* the 160 mV decisions put INP near the ends of its range, 0.69 and 1.01 V
meas tran read_q0 find v(q) at=294n
meas tran read_q2 find v(q) at=2794n
meas tran read_q4 find v(q) at=5294n
meas tran read_q6 find v(q) at=7794n
let wrong_range = vector(4)
let wrong_range[0] = read_q0 lt half
let wrong_range[1] = read_q2 gt half
let wrong_range[2] = read_q4 lt half
let wrong_range[3] = read_q6 gt half
let range_errors = wrong_range[0] + wrong_range[1] + wrong_range[2] + wrong_range[3]

* VDDA CURRENT
* one conversion, 12.5 us with eight decisions, and idle from 2.5 us after the last one
meas tran i_conversion avg i(vdda) from=100n to=12600n
meas tran i_idle avg i(vdda) from=12100n to=12600n
let i_vdda_ua = -i_conversion*1e6
let i_idle_na = -i_idle*1e9

* NOISE ESTIMATE
* A clocked comparator has no .noise of its own, so this is an estimate in two parts: the
* input-referred density at INP with the tail on and the outputs held near VDDA (the start of
* the integration), integrated from 1 kHz up to the noise bandwidth 1/(2 t_int) of an
* integration window t_int. t_int runs from clkc to the lowest point of the output that
* recovers, taken at its shortest over the four small decisions. The VCM source, its 10 kOhm,
* the VCM capacitor and the 2 kOhm into the DAC capacitor all stay in the circuit.
let windows = vector(4)
let windows[0] = dip1 - clk1
let windows[1] = dip3 - clk3
let windows[2] = dip5 - clk5
let windows[3] = dip7 - clk7
let t_int_ns = vecmin(windows)*1e9
let bandwidth = 0.5/vecmin(windows)
let offset_mv = ($trip)*1e3
set t_dec_ns = $&t_dec_ns
set errors = $&errors
set range_errors = $&range_errors
set offset_mv = $&offset_mv
set t_int_ns = $&t_int_ns
set i_vdda_ua = $&i_vdda_ua
set i_idle_na = $&i_idle_na
set bandwidth = $&bandwidth

alterparam vtest = $trip
reset
alter Rhold_p = 5k
alter Rhold_n = 5k
noise v(outp,outn) vsense dec 100 1k $bandwidth
let noise_uv = inoise_total*1e6
set noise_uv = $&noise_uv

* FIGURES
echo "t_dec_ns = $t_dec_ns"
echo "errors = $errors"
echo "range_errors = $range_errors"
echo "offset_mv = $offset_mv"
echo "Note: noise_uv is an estimate from .noise, not a transient figure. It is referred to INP with the VCM source, 10 kOhm and capacitor in place, from 1 kHz to $bandwidth Hz."
echo "noise_uv = $noise_uv"
echo "hysteresis_mv = $hysteresis_mv"
echo "t_int_ns = $t_int_ns"
echo "i_vdda_ua = $i_vdda_ua"
echo "i_idle_na = $i_idle_na"
.endc

.end

# Design notes

Each note is a failure met while building the converter, with its cause and the fix. Figures
are from the schematic unless a note says otherwise.

## Pulses short under mismatch

The first mirrors met the intercept row without mismatch (0.028 mV at tt), but in the
20-sample mismatch run at tt two samples missed it, the worst at 0.163 mV. Both mirrors'
pulses came out short by up to 1.2 ns. When an up or dn edge hands vg to the OUT cascode,
that gate arrives from its off rail and kicks vg by +70 mV in P and -82 mV in N. md follows
through the cascode, and the memory transistor, with only about 100 mV of saturation margin,
loses current until the loop recovers 10 to 30 ns later. Mismatch set how far each sample
went into triode: N's minimum-size amplifier had an offset of about 52 mV sigma on md, and in
P the threshold step between the dump and OUT cascodes added to the kick.

- A compensation device on vg in each mirror, driven by the pulse control, returns about the
  charge that the OUT cascode gate brings (XKO).
- N's amplifier devices are four times the minimum area, which halves the offset spread.
- The steering cascodes of both mirrors are four times the minimum area at the same W/L.

The worst intercept of the 20 samples is now 0.016 mV, and the worst slope mismatch 0.13 %.
P's pulse-length error still reaches -0.26 ns in one sample, against a 0.2 ns target, because
P's own amplifier offset leaves that sample's memory transistor 61 mV of margin.

## Two sequencers in one Icarus image

The first whole-converter run warned that `d_cosim` saw 11 inputs and 85 outputs where the
deck gave 3 and 17. Icarus had elaborated both wrappers in `rtl/voudac_cosim.sv` as top
modules (the single one for the converter benches and the five-copy one for the start-up
bench), and `d_cosim` joins the ports of every root. Each bench now gets its own image,
built with `iverilog -s`, so `build/rtl/voudac_seq.vvp` holds one sequencer and
`build/rtl/voudac_seq5.vvp` five.

## Latch hysteresis from a NAND latch

The first SR latch was a NAND pair driven straight from the StrongARM outputs. Its state
loaded one output more than the other, and the comparator showed 0.46 mV of hysteresis at
ss_cold. An inverter now buffers each StrongARM output, so both see the same load whatever
the latch holds. Hysteresis is now 0.012 mV at tt and 0.021 mV at ss_cold.

## A node named like a control

The node between the mirrors was first named XFER, like the control that steers current into
it. SPICE names are not case-sensitive, so the two nets would be one. The node is XNODE.

## Start-up bench run time

The first start-up bench simulated its five cases side by side in one deck, because Icarus
runs only once in an ngspice process. At tt it took 27 minutes, close to the 30-minute limit
of a sign-off run. The cases are now five ngspice runs started side by side by
`python/voudac/startup_bench.py`, one sequencer each, and take under 4 minutes at tt.

## Start-up figure swayed by the first kickback

The first start-up measurement took each step from one decision to the next. The cases
whose P gate started at VSS gave 0.52 % at ff_hot against 0.18 % for those that started at
VDDA, while both mirrors had calibrated alike. The difference lay in the first decision
after the power-on cycle: its kickback left CAP 0.98 mV low in one case and 0.67 mV in the
other, on the 64-clock step that carried N's slope. The StrongARM's tail floats through the
long idle before it, so its charge at that decision depends on how the run started. Every
later decision kicks CAP down by about 0.21 mV, and CAP recovers before the next one, so a
whole cycle carries less than 0.07 mV of it. Reading the slope inside each pulse instead
mixed that recovery into both directions with opposite effect (0.55 % at tt). The bench now
converts 0.79 V, so that the first pulses are up 64, dn 32 and up 16 at every corner, and the
measurement leaves the first step out. At 0.80 V the higher gain at ff_hot turned the third
pulse down, and left P with no long pulse to measure.

## The run script took an ngspice warning for an error

`make pulse` stopped on "Warning: Dynamic gmin stepping failed", which ngspice prints before
it falls back to true gmin stepping and succeeds. The runner then voided a run on error
lines only. The make targets now run through `signoff sim`, and the start-up bench, which
still starts its own ngspice runs, keeps that rule, with both kinds of line in
tests/test_startup.py.

## Final residues of an exact search

At ff_hot, the first function figure counted one error although every decision of the three
conversions agreed with one comparator trip point (between -4.49 and -3.40 mV). After the
last 1-clock pulse the residue of an exact search can lie anywhere within one step of the
trip point, so three residues can span two steps, while that figure allowed 1.25 LSB from
their middle. A behavioural check failed 16 % of offset and gain combinations. The figure
was redefined (R11): output bits against the latched decisions, plus the fewest decisions
that lie more than 0.6 mV on the wrong side of one common threshold, plus final residues more
than 1.25 LSB outside the trip interval. tests/test_conv.py runs it on a behavioural
converter: an offset of up to 10 mV with a gain of 0.85 to 1.15 scores 0, and a dead mirror,
a stuck or swapped comparator and reversed output bits each score at least 1. With the
present circuit `conv` gives 0 at tt, ss_cold and ff_hot.

## First step of a conversion

Whole-converter runs at tt measured the first 64-clock N step at 80.98 mV against 80.60 mV
for P, while shorter steps matched within 0.02 mV. The pulse bench, with the comparator
clock held low, could not see it. A deck of the comparator alone on the DAC capacitor, with
the sampling gate and no pulses, showed the cause: CAP moved by -237 uV between the first two
decisions and by nothing between later ones. The StrongARM tail floats while clkc is low and
climbs through the input pair, to 0.87 V after the long idle before the first decision and
only to 0.60 V in the 72 clocks between later ones. The input devices' gate charge follows the
tail, so the first decision took 1.9 fC more from CAP than any later one.

- A pfet (Xrt) now pulls the tail to VDDA while clkc is low, as the reset pfets already did
  for the other internal nodes, so every decision starts from one state. The same deck then
  gives 0.1 uV for the first step.
- The pulse bench clocks the comparator as a conversion does, so S and B hold what each
  decision leaves on CAP.
- The start-up note below explains why its measurement leaves out the first step; with the
  reset that step no longer differs, but it is still left out.

The decision time at ss_cold went from 12.0 to 12.5 ns, as the tail now discharges from VDDA.

## First conversion after power-on

With the tail reset in, `conv` at tt (schematic) still found every step of its first
conversion 0.12 to 0.18 % larger than the pulse bench's, while the two later conversions
matched within 0.02 mV. The first conversion follows the power-on cycle, whose CAL_P starts
with the memory gate at a rail; the pulse bench and every later conversion follow a normal
cycle 0, whose CAL_P starts from the parked IREF pin. The diode loop settles with a time
constant of about 150 ns (0.8 pF over gm of the memory transistor), and neither start has
settled fully at the end of CAL_P: a saved waveform gave the memory gate 1.112601 V after the
power-on and 1.112483 V after a normal cycle 0, a difference worth about 0.15 % of current.

- The power-on cycle 0 keeps its long CAL_P and CAL_N and now ends with the pattern of a
  normal cycle 0 (clocks 240 to 319), so the last copy before the first conversion starts
  from the same state as every later one. Its length stays 320 clocks.
- `conv` at tt then gave every step within 0.023 mV of its pulse-bench value, on the
  schematic. The extracted core is slower to settle; see the notes below.

## Pulses short on the extracted core

The first extraction of the drawn core gave an intercept mismatch of 0.24 mV at tt and
0.30 mV at ss_cold, against 0.001 mV on the schematic: P's pulses came out 2.2 ns short and
N's 0.95 ns. Adding the extracted wiring of single nodes to the schematic found the cause.
The OUT cascode gates (go) carry 5.5 fF (P) and 3.9 fF of wiring, about as much again as the
cascode gate itself, so the kick at each pulse edge nearly doubled, while the compensation
devices XKO had been sized on the schematic. The wiring of md and vg moved nothing.

- P's XKO went from 1.1/0.6 to 1.1/3.5 and N's from 1.5/0.3 to 1.5/0.75, each sized by
  editing the device in the extracted netlist and rerunning `pulse` (tt, then ss_cold and
  ff_hot). P's XKO no longer fits in the switch row and sits below it, beside XCO; moving it
  also shortened go to 4.8 fF.
- At 1.1/3.5 the first crossings run missed row 3 at sf, 1.71 V, -40 C (0.108 mV): P's
  pulses came out 1.65 ns long there and 0.31 ns short at fs, 1.71 V, -40 C, a spread of
  2 ns that a fixed XKO cannot follow. P's XKO is now 1.1/3.15, which centres P's error
  between the two: the intercept mismatch is 0.008, 0.011, 0.018, 0.060 and 0.066 mV at tt,
  ss_cold, ff_hot, sf_cold and fs_cold (`signoff sim conditions/voudac.toml pulse`,
  extracted core). The spread comes from the kick itself, so less wiring on go, not a
  better XKO, is what would widen this margin.
- Short pulses are no longer linear in length: the 1-clock step lies up to about 0.1 mV
  off the fitted line, and the fit's residual is 0.04 to 0.05 mV rms. This biases the fitted
  slopes, so the slope mismatch reads 0.10 to 0.22 % where the slopes of the 32- and 64-clock
  pulses agree within 0.01 % at tt.

## Gain of the extracted core

The extracted core gives S = 1.186 mV a clock at tt against 1.261 on the schematic. Extraction
adds 387 fF from CAP to VSS, mostly at the edges of the MIM units and where the met4 top plate
joins them, so the capacitor is 4.8 % larger; the remaining 1.2 % was not traced. Gain is
untrimmed and bound by no row; the pulse fit and `conv` both see it.

## Probes into a flat core

`.ic v(xana.xcore.xp.mg)` in the pulse bench became an ngspice syntax error on the extracted
core. Sign-off renames the nets of a drawn cell placed in the deck itself (xc.xp.mg becomes
xc.xp_mg in `iout`), but not through a schematic level above it. The pulse bench no longer
sets the memory gates (the power-on calibration brings them from wherever the operating point
leaves them, and `startup` covers the rails), and the start-up bench, which writes its own
decks, renames the probes itself when the netlist holds the core flat.

## N's copy at ss_cold

On the extracted core at ss_cold the 32- and 64-clock pulses of P are 0.29 % stronger than
N's, against 0.007 % at tt. A saved run showed the cause. When ref ends, P's current is
missing for about 1.5 clocks while its steering kicks vg, and N's cascode, switched on by
xfer, pulls XNODE from 0.71 V to 0.32 V. cal_n then joins the memory gate to that node, and
N's copy recovers with a time constant of about 114 ns, so at the end of CAL_N its gate is
still rising by 60 uV a clock, about 0.45 mV short of where it would settle.

- A later cal_n (2, 4 and 6 clocks into xfer) left the mismatch at 0.25 to 0.30 %.
- Moving 12 clocks from CAL_P to CAL_N turned it into -0.69 % at ss_cold and tt, so another
  error, hidden by the short copy, is as large. Both changes were taken out again.
- The present timing meets row 2 at every corner (0.10 to 0.19 % from the fit) and the
  start-up row. The first step of a conversion at ss_cold (64 clocks, N) is 0.12 mV larger
  than the pulse bench's own 64-clock N step. What keeps P's current from reaching XNODE at
  once, and the error that the longer copy shows, are still open.

## Short pulses off the fitted line

The steps of the pulse bench lie off S*T + B by up to 0.085 mV (P, 1 clock) and 0.060 mV (N,
1 clock) at tt on the extracted core; 4 to 16 clocks lie 0.02 to 0.04 mV below the line. So
no step of `conv` can lie within 0.05 mV of the fitted line, whatever the in-situ error. We
scaled each mirror's kick compensation (XKO) in a copy of the extracted netlist at tt:

| XKO width | worst P residual | worst N residual | B_P | B_N |
|---|---|---|---|---|
| as drawn (P 1.1 um, N 1.5 um) | 0.085 mV | 0.060 mV | +0.008 mV | +0.016 mV |
| 0.7 times | 0.004 mV | 0.085 mV | -0.048 mV | +0.048 mV |
| 1.3 times | 0.165 mV | 0.035 mV | +0.082 mV | -0.013 mV |

XKO sets both the intercept and the shape of a short pulse, because the regulation loop's
response to the kick is not over within one clock. P's steps are linear with 0.7 times its
XKO and N's nearly so with 1.3 times, which would leave the intercept mismatch at 0.035 mV
but the common intercept at -0.030 mV (against +0.012 mV), so the model's DNL would lose
about 0.1 LSB at tt. It would not mend ss_cold, where N's first 64-clock step is 0.12 mV
larger than in the pulse bench (N's copy at ss_cold). The sizes stay as drawn, centred for
row 3 between sf and fs at 1.71 V, -40 C. This is the third recorded attempt on the step
comparison, after the later cal_n and the longer CAL_N, and it stays pending.

## Makefile on a fresh clone

`make layout` redirected Magic's log into build/ before any target had made the folder, so it
failed on a fresh clone (found by planting the layout fault in a copy). The target now makes
build/ first. A reading of the change before landing found two more slips. `make skew` and
`make pulse` passed no `--samples 0`, so each would have run the 20 mismatch samples too; the
make targets now leave them out. The loop bench still carried P's vg wiring from the first
extraction (16.8 fF against 19.6 fF after XKO moved); with the new values the least phase
margin went from 66.6 to 68.2 deg.

## Core area

The first assembly of the core took 6,649 um2 against a 6,500 um2 target: 128 um across
(the DAC array with a hold-capacitor strip on each side) by 52 um, of which 6 um was the
strip below the array for the supply rails and the two met3 joins of xfer and xfer_b. The
rails are now 1 um wide and the joins run under them, so the strip is 4 um and the core
6,393 um2. The mirrors fill about half the height under the array, so the width, set by the
hold capacitors beside it, is where more area would come from.

## Operating points by transient fallback

Sign-off notes that the operating points of `iout` and `pulse` converged only through
ngspice's transient fallback, so a floating node may start anywhere. Both benches run a
power-on calibration in the transient before they measure, and take no figure from the
operating point.

## Model fit and its block runs

The model bench runs three decks side by side at each corner: `benches/fit.sp` (one
calibration, then P and N pulses of 64, 16, 4 and 1 clocks in turn, the comparator clocked in
every cycle), `benches/trip.sp` (the comparator's trip point and `.noise` estimate) and the
sampling bench. At tt the fit deck's slopes agree with the pulse bench's within 0.02 %
(1.18527 and 1.18680 against 1.18518 and 1.18707 mV a clock) in 67 s instead of 115 s; its
intercepts are 0.008 mV higher, because four lengths weigh the 1-clock step more.

- The droop term reads 0 at tt and ss_cold, where CAP moves less than the solver's voltage
  tolerance (0.1 uV) in the 60 clocks before the first decision, and -0.21 mV/ms at ff_hot,
  3 uV over a conversion. The sampling bench's settling error is below its resolution.
- The first run of the model bench failed after its decks: sign-off leaves SIGNOFF_SEED empty
  at nominal, and the model's noise seed was read from it as a number. The seed is now 1
  unless sign-off sets one.
- The comparator's trip search first waited 1 us before its first decision, although the
  operating point already settles every node. `trip.sp` and `comp.sp` now decide first at
  0.2 us, and `comp.sp` bisects 11 times instead of 15 (20 uV): `comp` at tt took 2 min 28 s
  instead of 4 min 41 s and printed 9.785 ns, -4.971 mV and 101.6 uV against 9.79 ns,
  -4.975 mV and 101.6 uV.

## Planted fault that moves the DNL

The dummy beside N's hold switch, driven from cal_n instead of cal_n_b, adds its charge to
the switch's at hold instead of taking it back. Run by hand at tt (model bench on the patched
copy, layout rebuilt), S_N fell to 1.16445 mV a clock against S_P 1.18528 (1.8 %), and the
model gave 1.30 LSB of DNL and 1.28 LSB of INL, against 0.17 and 0.14 LSB without the slip
(that hand run had the first ramp of about 59 hits a code).

## Ramp hits and make ramp on a fresh clone

The first ramp spread 64 points a step over a span 8 % wider than full scale, so an inner code
got about 59 hits. The ramp now takes 68 points a mean step, and `voudac.ramp` fails when the
inner codes average fewer than 64 (they average about 67). `make fit CORNER=tt && make ramp` on
a fresh clone then failed at the ramp: `--out build/ramp/tt` is relative, and Icarus ran inside
that folder with the model's image named by the same relative path. The command benches hid it,
because sign-off hands them an absolute folder. Both paths are now made absolute, and
tests/test_model.py runs the model from relative folders.

## Clock period of the model harness

The model's harness first had a timescale of 1 ns/1 ps, so its half period of 7.8125 ns was
rounded and the clock ran at 15.626 ns (found while the logic bench was written, at 1 ns/1 fs).
A period error moves the model only through its droop term, since it counts pulses in clocks, but the harness now
uses 1 ns/1 fs like the logic bench, so both run at 64 MHz exactly.

## Start read as a level

Read as a level at the end of each cycle 0, start could not keep the latency. A request at
clock 81 fell in cycle 1 of a running conversion, its own cycle 0 began at clock 800 and valid
rose at clock 1,520, and a one-clock request between two reads was lost. The sequencer now latches start at
every rising edge, and the latch clears as cycle 1 begins. A request read on that same edge is
kept for the next conversion, so no request is lost. Requests read in one cycle 0 share its
conversion. The logic bench sends one-clock requests at every clock of an idle cycle 0 and of a
conversion, and checks that each is served once and in time: 641 to 720 clocks from idle, at
most 1,440 from a conversion.

A cycle 0 without a request repeats with the normal 80-clock pattern. The power-on flag is
therefore cleared at the end of the power-on cycle 0, not when cycle 1 begins, otherwise an
idle converter would rerun the 320-clock pattern.

## en released between clock edges

en is a mode pin that a user toggles with the clock running, and its rise can land anywhere in
a clock period. Fed straight into the asynchronous clears, a rise close to a clock edge could
let the tick counter leave reset on one edge and the cycle counter on the next, which gives a
spurious cycle 9 and a valid with data 0. en therefore clears a two-flip-flop retimer at once,
and the retimer's output joins rst_n at the clears. Power-down still takes hold with no clock,
and the power-on cycle 0 starts at the third rising edge after en rises. rst_n keeps its direct
path, so the locked benches, which release it between clock edges, see the timing of before.

## Sequencer pin beside the edge strap

With en, start and their logic the sequencer grew from 261 to 291 cells, and the detailed
router of `make flow` stalled on three met3 spacing violations at xfer's pin on the right edge.
The last met4 power strap runs along that edge (x from 82.0 to 83.6 um), and its via pads on
the met3 layer lie at every rail, where the pin had landed. The flow now places no pin on the
right edge (`PLACE_PINS_ARGS` in `flow/config.mk`). The route then ends with no violation,
and the worst slack is 0.27 ns at the slow corner and 0.17 ns at the fast one, both the removal
check of the retimed en at the clears.

## Power-down leakage through the released IREF pin

With en low the IREF pin is released, and the bench's sink pulls it to VSS. The first
power-down drew 394 nA from VDDA at ff_hot (schematic), although vg sat at VDDA and every
cascode was off. P's memory gate floats in power-down and drifts low, so XMM conducts, and
XCI (lvt, 4/0.35) leaked 0.22 uA from md into IREF with V_SG = 0 and 1.9 V across it. The
other three cascodes added about 2 nA each.

- A switch in XMM's source (XPM) cuts every cascode's leakage at once. It carries the same
  current in every phase, so its drop only moves mg. XBM shares it (see the next notes).
- The switch that releases IREF (XPR) sits in XRI's source and is drawn as XPM, so XRI stays
  a copy of XMM.

## P's second stage leaks with its gates off

The same run showed 57 nA through XA5 (lvt pfet, 1.26/0.5) at ff_hot with the tail off. XA7
took it and XA8 mirrored 80 nA into vg against the pull-up. A pull-up on a1 changed nothing,
because XA5 leaks at V_SG = 0. A switch in the sources of XA7 and XA8 (XPS) opens the second
stage. N's second stage is nfet-driven and leaks about 7 nA at ff_hot, so it keeps no switch.

## Floating bias gates in power-down

Without pull-downs on the bias gates (nb in P, pb in N), those nodes decayed through their
diodes for microseconds. The tail leaked meanwhile, so the power-down current was still 6 nA
at tt 1.5 us after en fell, and it took 170 to 230 ns to fall below 100 nA. XPN and XPU now
take them to their rails. On the extracted core the power-down current is now 4.0 nA at tt,
2.8 nA at ss_cold and 16 nA at ff_hot (bench `pd`).

## N's bias switch at ss_cold

N's bias switch (XPB) was first a standard pfet. Its source is pb, a diode drop below VDDA,
and its gate is en_b at VSS. At ss_cold that left it barely on, XBF lost its drain voltage,
and N's current moved by 5.3 % over the OUT range (row 1, extracted core). The pulse bench
missed rows 2 and 3 there (5.1 % and 1.45 mV). An lvt pfet turns fully on, and at L = 1 um
it leaks little enough at ff_hot.

## Active power with the source switch

With XPM in XMM's source alone, the whole converter drew 5.552 uW of analog power at tt
(`conv`, extracted core, 5.52 uW before). XPM drops about 3 mV, so mg settles 3 mV lower in
CAL_P, and XBM, whose source stayed on VDDA, saw that much more V_SG than XMM. The bias branch,
the tail and the second stage all rose by a few percent, and XMM lost 3 mV of margin. XBM's
source now sits on XPM with XMM's, so the bias copies XMM as before. In power-down XPM then cuts
the bias branch too, and P needs no switch of its own there.


## Mismatch spread of rows 2 and 3

CI's 20 samples (seed 0) met rows 2 and 3, but 30 samples at tt with seed 1 on the extracted
core (`signoff sim conditions/voudac.toml pulse --corner tt --samples 30 --seed 1`, commit
978c2ca) gave |mean| + 3 sigma of 0.745 % for the slope mismatch and 0.117 mV for the
intercept mismatch, both signed P less N. The worst samples were 0.80 % (10014) and -0.086 mV
(10008). S_N spread twice as much as S_P (0.39 % against 0.15 % of S). We copied each sample's
deck, kept its mismatch draw, saved md, sf, vg, mg, go, gd and gx of both mirrors and XNODE,
and measured them at fixed clocks of the conversion.

**Slope.** At the end of ref and again at the start of xfer, a cascode gate that rested at
VDDA joins P's vg, so vg is kicked up by about 0.2 V and md rises to within 20 to 80 mV of
VDDA. XMM leaves saturation and P's current is missing until the amplifier has pulled vg back.
Meanwhile N's XNODE cascode pulls XNODE down (to 0.33 V in sample 10014), and cal_n joins
N's hold node to it.
N's copy then has the rest of CAL_N to recover.

- The slope mismatch follows how far XNODE still moves in the last 10 clocks of CAL_N
  (correlation 0.97) and P's amplifier offset, read as md less sf (0.80, sigma 26 mV).
- Sample 10014 (offset +45 mV) took about 15 clocks to bring md back, its N hold node fell by
  50 mV, XNODE still rose by 4 mV in those last 10 clocks, and its slope mismatch was +0.80 %.
  Sample 10017 (offset -67 mV) recovered in about 5 clocks and gave -0.25 %.
- N's hold step (sigma 0.11 mV) and droop hardly correlate with the slope (0.10 and 0.0), so
  N's own copy is not the cause.

**Intercept.** B_P follows the step that vg takes between P's dump and OUT cascodes, their
threshold difference (sigma 17.6 mV, correlation 0.91, 1.25 uV of B_P a mV), and B_N follows
N's step (sigma 9.0 mV, 0.85, 1.74 uV a mV). B_P also follows P's 1-clock step (0.93), which
spreads from 1.18 to 1.37 mV. We read this as the loop not having taken the step when a
1-clock pulse ends: 1.25 uV of B_P a mV is what about 25 fF on md would leave in that pulse,
through the fit's weight on it.

We tried each change first by editing the device sizes in every sample's extracted netlist, so
each sample kept its draw (same seeds, tt):

| attempt | samples | slope bound | intercept bound | notes |
|---|---|---|---|---|
| as drawn at 978c2ca | 30 | 0.745 % | 0.117 mV | |
| as drawn, first 20 of those | 20 | 0.813 % | 0.126 mV | reference for the rows below |
| 1: P's amplifier at four times the area (W and L doubled) | 30 | 0.536 % | 0.152 mV | slower loop: B_P mean +0.041, sigma 0.037 mV |
| 2: as 1, with P's tail current doubled | 20 | 0.400 % | 0.126 mV | slope sigma 0.076 %, mean -0.171 % |
| 2a: P's tail current doubled alone | 20 | 0.451 % | 0.138 mV | B_P mean -0.018 mV |
| 3: as 2, with N's tail current doubled | 20 | 0.377 % | 0.098 mV | B_N sigma 0.020 to 0.016 mV |
| 4: P's amplifier twice as wide, both tails doubled, cascodes of both mirrors at four times the area, XKO as before | 20 | 0.403 % | 0.177 mV | B_P sigma 0.010 mV, but B_P mean -0.044 and B_N mean +0.067 mV |

The tail current is what lets P bring md back before N's copy settles, and the smaller offset
narrows what is left. Larger cascodes halve B_P's spread, but their gates kick vg harder, so
XKO had to grow with them. N's larger cascodes did not narrow B_N and were left out.

The fix, drawn in both mirrors:

- P's amplifier devices XA1 to XA8 twice as wide at the same length (offset down by about
  1.4 times; the core's area did not change).
- XBN in P and XBP in N at 0.5/2 instead of 1/2, so each XAT carries four times its bias
  branch (about 0.28 uA instead of 0.14 uA). That adds about 0.28 uA, 0.5 uW, to the analog
  supply at tt, by the tail ratios; `conv` has not measured it yet.
- P's cascodes XCD, XCX and XCO at 1.68/1.4 instead of 0.84/0.7.
- P's XKO at 1.45/3.15 instead of 1.1/3.15, swept on the extracted netlist at tt (1.3, 1.45,
  1.6, 1.8 um gave B_P of -0.024, +0.006, +0.038 and +0.082 mV against B_N of +0.003 mV).
  At 1.45 um the intercept mismatch is 0.002, 0.010 and 0.016 mV at tt, ss_cold and ff_hot.

P's loop in the up phase is faster and has less phase margin: 49.0, 54.0 and 48.3 deg at tt,
ss_cold and ff_hot against 68.3 deg or more before (`loop`, with the extracted wiring of md
and vg of the new drawing).

`make mc JOBS=4` on the drawn fix (commit 8599f5c, `doc/mismatch.md`) gives |mean| + 3 sigma of
0.353, 0.350 and 0.313 % for the slope and 0.077, 0.063 and 0.078 mV for the intercept at tt
(100 samples), ss_cold and ff_hot (30 each). Both rows are met at every corner, but the
intercept misses the 0.055 mV target everywhere and the slope the 0.35 % target at tt by
0.003 %.

- Centring B_P with XKO brought back part of its spread: with XKO as before, B_P's sigma was
  0.010 mV (attempt 4) and P's fit residual 0.003 mV rms at tt, against 0.020 mV and 0.049 mV
  rms at 1.45 um, where B_P is centred. The kick compensation's own transient is the next
  thing to look at for the intercept.
- The slope's mean (P less N, -0.15 % at tt) is the circuit's own P/N error, 0.154 % without
  mismatch; its spread is now 0.07 %.

## Power-down switch of P's second stage after the wider amplifier

After the power-down switches and the wider amplifier were merged, LVS of the core failed.
The net `as` (the sources of XA7 and XA8, switched by XPS) leaves the shared source strip on
met2 and came back down to met1 through a via at a fixed y = 14.0 um, placed above the a5 gate
bar of the 0.84 um devices. With XA7 and XA8 at 1.68 um their top gate contacts and the a5 bar
moved up to y = 13.94 um, so the via landed on the bar and shorted `as` to `a5`. XA7 then had
drain, gate and source on one net, and netgen also listed N's a1 as unmatched, because a1 has
the same terminals as P's a5.

The via now sits 0.6 um above XA7's top gate contact, clear of the bar at any width. The
rest of the power-down wiring and N's pb and pbs wiring were right as drawn, and the core
matches with no other change.

## Run time of the pulse and converter benches

CI had to fit 90 CPU-minutes on our machine, and the last run took 174. Three things were
measured at tt before any was taken in.

- The pulse bench now runs P and N pulses of 64, 16, 4 and 1 clocks in turn after one
  calibration, the deck that already fed the model's fit, instead of seven lengths of each
  mirror in two conversions. At reltol 1e-4 with a 4 ns step ceiling (it was 1e-5 with 1 ns)
  a run takes a third of the time. Against the old tolerances on the same deck the slope
  mismatch moved by 0.0006, 0.0005 and 0.0007 % and the intercept mismatch by 0.0005, 0.0005
  and 0.0003 mV at tt, ss_cold and ff_hot, under a tenth of either row's margin. reltol 1e-3
  moved ss_cold's slope by 0.0125 % and was not taken.
- The converter benches fed the sequencer a 64 MHz clock through an analog source, a resistor
  and a bridge, which set two breakpoints a period. The sequencer is the only load of that
  clock, so it is now an event source (`d_osc`). `conv` at tt then took 0.53 times as long for
  the same codes, function figure and power, and the pulse widths at the analog block came out
  exact, where the bridged clock let them scatter by up to 0.006 clocks (90 ps) as d_cosim's
  edges followed the solver's steps.
- Looser tolerances in the converter benches (reltol 1e-3, abstol 1e-12) made Icarus report
  time reversals, so those decks keep theirs.

## A request between two clock edges

The first wake run never converted. The event clock rose first at half a period, 7.8 ns, so
its rising edges fell at odd multiples of 7.8 ns. The bench's one-clock request, written
against edges at multiples of 15.625 ns, then lay between two rising edges and was never read.
The clock now starts high (init_phase 180), so it rises at every multiple of 15.625 ns as the
analog clock did, and the request on the edge at 2.3125 us is served after the power-on
calibration.

## Mismatch spread after the power-down switches

`make mc` on the merged core, with the power-down switches beside the fix above (commit
79b82ab), missed |mean| + 3 sigma at two corners: at ss_cold 0.845 % of slope and 0.092 mV of
intercept, at ff_hot 0.101 mV of intercept, while tt gave 0.363 % and 0.074 mV. One ss_cold
sample (20024) alone had 1.14 % of slope, with S_N 1.1 % low at every pulse length.

We saved both mirrors' nodes in that sample and in a typical one (20001). P's amplifier offset
put md 24 mV above sf in 20024 against 27 mV below in 20001, so XMM had less margin when the
dump and XNODE cascode gates joined vg at clocks 38 and 39. md then stayed near VDDA longer
(1.57 V at clock 45 against 1.45 V), P's current was short for longer, and N's memory gate,
which cal_n joins to XNODE at clock 40, dipped to 0.710 V against 0.733 V. N's bias loop
brings it back slowly, and at the end of CAL_N XNODE was still rising by about 0.1 mV a clock,
which at N's gm is about 1 % of its current.

Each attempt edited the extracted netlists of the same 30 samples at each corner (the first 30
of tt), so every sample kept its draw:

| attempt | tt slope / intercept | ss_cold | ff_hot |
|---|---|---|---|
| as merged | 0.349 % / 0.061 mV | 0.845 % / 0.092 mV | 0.323 % / 0.101 mV |
| 5: XKX on xfer_b, 1.45/3.15 (as XKO) | 0.347 % / 0.086 mV | 0.334 % / 0.085 mV | 0.418 % / 0.098 mV |
| 6: XKX on xfer_b, 0.7/3.15 | 0.322 % / 0.079 mV | 0.343 % / 0.079 mV | 0.368 % / 0.092 mV |

A channel on vg driven by xfer_b (XKX), released as xfer rises, takes back part of the XNODE
cascode's kick, and the ss_cold outlier goes (1.14 % to 0.25 %). Its channel also sits on vg
through every up pulse, which moved P's intercept by about -0.02 mV at full size, so it was
halved. XKX at 0.7/3.15 is drawn. It also raised the least phase margin to 58.5 deg, since it
adds to vg's capacitance. The intercept mismatch at ff_hot still has a mean of -0.031 mV and a
standard deviation of 0.020 mV, which leaves |mean| + 3 sigma above 0.08 mV. Centring it with
XKO would push ss_cold over instead, because the two corners' means lie 0.025 mV apart.

## XKX under the xfer_b bus

P's XKX (xfer_b kick compensation) was first drawn with its top gate contact on the xfer_b bus
at 3.1 um. The bus also passes over XKX's left strip, whose met1 then ended 0.125 um below it,
and both DRC decks flagged met1 spacing. XKX now sits 0.275 um lower, beside XKO, and a met1
plate joins its top gate contact to the bus end. Its strips are joined on met1 across the
channel and reach XKO's drain on met2, which adds 1.4 fF to vg in the extracted core (0.7 fF of
it to xfer_b), because a via1 on the left strip would lie too close to XXN1's gate stub.

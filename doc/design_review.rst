Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case and changed
the plan. A second reading of the plan against the specification added R10, the first
transistor runs R11 and R12, a reading of the work orders R13 to R15 and the two
fresh-machine findings F1 and F2. A review of the modes beyond the specification (power-down,
conversion on demand) added R18 to R20 and R23 to R25; R16, R17, R21 and R22 belong to the
offset calibration, gain trim and drawn macro, which are not built yet. The last column says which test or run covers each
finding, and whether it has run. Figures of R1 to R9 are from the transistor-level
schematic, before the core was drawn; the README's results table gives the present figures
and the run that made each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Dumps at the rails. The node between a cascode and its steering switches (3 to 5 fF)
       swings between a rail and V(CAP) at each pulse edge, so every pulse carries 3 to
       4.5 fC against its own direction. A behavioural model gives DNL of 1.5 to 2.9 LSB,
       and the charge moves with V(CAP).
     - Blocks rows 3 and 7
     - Steering on the regulated side. Each destination has its own cascode, and the
       gating switches hand the amplifier output to the chosen cascode's gate. No node
       joined to CAP moves at an edge. Common intercept target 0.03 mV.
     - ``pulse`` prints b_p, b_n, bc, dt_p and dt_n from CAP at 0.77 and 0.93 V. Ran at tt,
       ss_cold and ff_hot: bc is -0.0028, -0.0025 and -0.0039 mV. With steering at the cascode
       gates no dump can be tied to a rail (R13), so the circuit fault that must move
       ``model.dnl_lsb`` is N's hold dummy on cal_n, which fails ``spec:dnl`` in every CI run.
   * - R2
     - The plan's DNL formula was wrong, and the same-sign intercept had no budget.
       B_P = B_N = 0.08 mV passes row 3 and still gives DNL 0.45 LSB. Both pulses 0.6 ns
       long give B_P = -B_N.
     - Breaks rows 3 and 7
     - DNL = 63.5 dS/S + 7 Bc/LSB + 2.5 dB/LSB. Row 3 bounds the sum of the two mirrors'
       pulse-length errors, so each is held to 0.2 ns.
     - pytest of the pulse fit (tests/test_pulse.py): known S and signed B in both orders,
       a factor of 2 and a swapped sign, both pulses 0.6 ns long (must exceed 0.08 mV),
       and missing or garbled input. Runs in CI, as does ``model`` (DNL at every corner).
   * - R3
     - Start-up from N's gate at VSS at ss cold needs about 1 us of CAL_N against 0.56 us.
       The IREF pin's 0.5 pF alone needs 0.53 us of CAL_P. A long reset at 85 C droops the
       gates into the same case.
     - Breaks the start-up row
     - A power-on calibration of 4 cycles after every RST_N release, with valid low. IREF
       is parked on a replica of P's diode and XFER on a replica of N's input outside their
       phases. The power-on cycle ends with the pattern of a normal cycle 0 (see R12).
     - ``startup`` from the four rail combinations of the two memory gates, and with RST_N
       pulsed inside CAL_N. Ran at tt, ss_cold and ff_hot: the worst case gives 0.071, 0.148
       and 0.074 %. The logic bench checks the power-on cycle's 320 clocks and valid low
       through it, after RST_N and after en, in every CI run.
   * - R4
     - IREF compliance. At ss cold and 1.71 V the IREF pin sits near 0.83 V, and sizing P
       to lift it starves the diode path at ff hot.
     - Blocks as first written
     - The bench models a cascoded NMOS sink that works from 0.5 V. The diode path must
       stay saturated at ff hot.
     - ``iout`` (extracted core) prints the least V(IREF) over CAL_P and parking, and
       ``loop`` (mirror schematics) the diode path's saturation margin in CAL_P. Ran in CI:
       V(IREF) is at least 0.848 V at ss_cold, and the diode path keeps 68 mV of saturation
       margin at ff_hot. No amplifier holds the pin.
   * - R5
     - One cal_n edge both opened N's hold switch and steered P and N away from XFER.
       150 ps of skew is 0.19 % of slope, and overlap charge adds 0.35 %.
     - Breaks row 2
     - Separate outputs ref, cal_p, xfer and cal_n, each hold switch nested at least one
       clock inside its steering.
     - ``make skew``: the pulse bench with 300 ps added to each control path in turn, run
       outside CI. Ran at tt, 300 ps late and early on each of ref, cal_p, xfer, cal_n,
       up, dn and samp: slope mismatch moved by at most 0.0008 % (xfer early) and the
       intercept by at most 0.00002 mV. The logic bench asserts the nesting in every mode
       (free-running, on request, after en) in every CI run.
   * - R6
     - XFER sits at N's V_GS while pulses run at 0.77 to 0.93 V, so the two mirrors'
       output-resistance errors add. With 250 MOhm that is 0.3 to 0.5 % of slope at ff hot.
     - Breaks row 2 at ff hot
     - I(V(XFER)) within 0.05 % of I(0.85 V) for each mirror.
     - ``iout`` prints I(V(XNODE))/I(0.85 V) for each mirror, and ``pulse`` runs at ff_hot.
       Ran: at most 0.008 % (P) and 0.0011 % (N) over the three corners.
   * - R7
     - Kickback from the StrongARM onto VCM through 10 kOhm shifts the in-situ threshold by
       about 10 mV, and the first function figure failed on offset, which is unbound. That
       figure also passed a dead mirror.
     - Breaks function_tt
     - A MIM capacitor of at least 2 pF on VCM at the comparator. The function figure
       counts output bits against latched decisions, plus conversions whose final residue
       lies more than 1.25 LSB from the middle of the three.
     - ``comp`` with INP on 8 pF and INN through 10 kOhm and the VCM capacitor. Ran: the
       trip point is -3.4, -2.8 and -4.2 mV at tt, ss_cold and ff_hot. ``conv`` counts
       func_errors at every corner, and tests/test_conv.py tests the measurement. A planted
       fault (comparator inputs swapped) must fail function_tt in CI.
   * - R8
     - Quantisation noise plus 0.3 mV rms of comparator noise caps SNDR at 47.6 dB, and
       VCM through 10 kOhm onto 15 fF adds 0.45 mV rms.
     - Degrades the SNDR stretch row
     - Comparator noise target 0.15 mV rms; VCM capacitor of at least 2 pF.
     - ``comp`` prints a .noise estimate, labelled as such. Ran: 103, 77 and 131 uV rms at
       tt, ss_cold and ff_hot. The model draws its comparator noise from that estimate in
       every CI run.
   * - R9
     - The sampling switch was budgeted at mid-supply, but at ss cold its on-resistance
       peaks near 1.0 V.
     - Margin
     - R_TG is checked over the whole 0.69 to 1.01 V.
     - The sampling bench (``samp``, run by ``make crossings`` at ss, 1.71 V, -40 C, on the
       extracted core) sweeps the on-resistance over 0.69 to 1.01 V and reads the settling
       error at the end of sampling from both ends of the range; the README gives both.
       ``make tran CORNER=ss VDD=1.71 TEMP=-40 VIN=0.955`` converts the top input.
   * - R10
     - Rows 1, 2, 3 and 5 bind on the extracted core, but the locked configuration judged
       schematics. 0.2 fF from cal_n onto N's mg, not matched by cal_n_b, moves N's current
       by about 3.4 nA at hold, 0.54 % of slope, and a schematic run still passes.
     - Rows 1, 2, 3, 5 unproven
     - ``voudac_core`` is drawn (layout/) and listed with its ``layout`` key in
       signoff/voudac.toml in place of its four leaves, so ``iout``, ``pulse`` (with its 20
       samples), ``conv`` and ``startup`` simulate the extracted core. signoff/core.toml, of
       kind analog, runs DRC, LVS and extraction with row 1 on the core alone. Each hold line
       and its complement are drawn as a pair at N's and P's memory gate; extraction gives
       37 aF from cal_n and 67 aF from cal_n_b onto N's mg.
     - CI: ``signoff run signoff/core.toml`` (DRC, LVS, PEX, row 1) and the rows of
       signoff/voudac.toml on the extracted core at every corner. A planted layout slip,
       cal_n routed along N's mg without cal_n_b (tests/faults/cal_n_beside_mg.patch), must
       fail ``spec:slope``; it does in CI (3.2 % at tt when planted by hand).
   * - R11
     - The function figure's second term, final residue within 1.25 LSB of the middle of
       the three, fails an exact search: each final residue lies anywhere within one step
       of the trip point. A behavioural check failed 16 % of offset and gain combinations,
       and ff_hot failed it by 0.19 mV with every decision consistent.
     - False failure of ``function``
     - ``func_errors`` counts output bits against the latched decisions, the fewest of the
       24 decisions more than 0.6 mV on the wrong side of one common threshold, and final
       residues more than 1.25 LSB outside the trip interval.
     - tests/test_conv.py on a behavioural converter: an offset-by-gain grid (offset up to
       10 mV, gain 0.85 to 1.15) scores 0, and a dead P or N mirror, a comparator stuck at
       0 or 1, a swapped comparator and reversed output bits each score at least 1, alone
       and with offset and gain. Runs in CI. ``conv`` at tt, ss_cold and ff_hot in CI.
   * - R12
     - The first pulse of a conversion did not match the pulse bench (64-clock N step
       80.98 mV against 80.60 mV for P at tt). Cause: the StrongARM tail floated while clkc
       was low, so the first decision after a long idle took 1.9 fC more from CAP than any
       later one. A second cause appeared once that was mended: the first conversion after
       power-on had 0.15 % more gain, because its mirrors copied from a different start.
     - Margin of rows 2 and 7, model fidelity
     - A pfet pulls the StrongARM tail to VDDA while clkc is low, so every decision starts
       alike. The power-on cycle ends with the pattern of a normal cycle 0. The pulse bench
       clocks the comparator as a conversion does.
     - ``conv`` prints every step of its three conversions; ``python -m voudac.steps``
       compares each with the pulse bench's S*T + B at the same corner (tests/test_steps.py
       tests it). The closing figures are in the README.
   * - R13
     - The planted circuit fault that must move a model figure was a dump tied to a rail,
       which this design cannot make: no node joined to CAP moves at a steering edge.
     - Planted fault not catchable
     - tests/faults/hold_dummy_on_cal_n.patch drives the dummy beside N's hold switch from
       cal_n instead of cal_n_b, in the core's netlist and its layout script alike (build
       ``make layout``). By hand at tt the fit gave S_N 1.8 % below S_P and the model 1.30 LSB
       of DNL (0.17 LSB without the slip).
     - The ``[[fault]]`` fails ``spec:dnl`` in every CI run.
   * - R14
     - CI took 21 minutes on 8 cores, up to 170 CPU-minutes. The extracted core, the model,
       agreement and three more faults would pass a 2-core machine's 120 minutes.
     - Landing at risk
     - Start-up cases stop when valid first rises (16.6 us, or 20.2 us for the reset case,
       where they ran to 21.5 us). ``model`` and ``agree`` fit from one short deck of four
       pulse lengths after one calibration, a trip deck and the sampling bench; ``comp``
       decides first at 0.2 us and bisects 11 times (2.5 instead of 4.7 minutes a corner).
       The mismatch samples still run every pulse length.
     - ``.ci/run`` on a clean clone with the model, agreement, logic, flow and four faults:
       174 CPU-minutes measured around the whole run (29 minutes on 8 cores), so about
       90 minutes of wall time on 2 cores.
   * - R15
     - ``iout`` and ``loop`` read saturation margins through device probes, which the
       extracted netlist renumbers, so every run on the drawn core would be voided.
     - Rows iout_p, iout_n and stability would fail
     - ``iout`` measures currents and node voltages only. ``loop`` includes the mirrors'
       schematics itself, with the extracted wiring capacitance of md, vg, mg, XNODE and
       IREF added, and prints the diode path's saturation margin in CAL_P.
     - ``iout`` on the extracted core and ``loop`` at every corner in CI.
   * - R18
     - An offset conversion in every whole-converter run lengthens each start-up case from
       16.6 to 29.1 us and ``conv`` and ``agree`` by 30 %, which CI cannot afford.
     - Breaks the CI limits
     - Every bench of a locked row runs with en and start high, so no mode adds to them. The
       wake figure comes from one extra run a corner. The mismatch samples of ``pulse`` run
       the four pulse lengths of the fit (64, 16, 4 and 1 clocks).
     - The closing note records the CPU time of each bench of the CI run.
   * - R19
     - A power-down switch on a memory gate has no leakage budget. An off pull-up on P's mg
       holds about 0.5 V of V_SG at ff_hot and leaks about 1 nA, where the hold allows about
       1.6 pA.
     - Threatens row 2
     - No switch touches either mg. Each vg goes to its off rail (XPV), which turns every
       cascode off. Switches open P's common source of XMM and XBM (XPM), XRI's source
       (XPR), P's second stage (XPS) and N's bias branch (XPB), and XPN and XPU take the bias
       gates to their rails. The power-on calibration starts from any gate voltage.
     - Rows 1 to 3 and ``loop`` on the redrawn extracted core at every corner, the 20
       mismatch samples, ``pd`` at every corner and ``wake`` from gates at their off rails,
       in every CI run.
   * - R20
     - Read as a level at the end of cycle 0, a request at clock 81 gets valid only at clock
       1,520, and a one-clock request between two reads is lost.
     - Breaks a goal of the plan
     - start is latched at every rising edge and the latch clears as cycle 1 begins; a
       request on that edge is kept for the next conversion. Cycle 0 repeats without a
       request. Valid follows within 641 to 720 clocks when idle and within 1,440 during a
       conversion.
     - The logic bench: one-clock requests at every clock of an idle cycle 0 and of a
       conversion, and in the power-on cycle, each served exactly once within its latency.
       ``wake`` serves a request made in the power-on cycle on transistors.
   * - R23
     - The first power-down slip (an amplifier switch on the wrong phase) is hidden, because
       every amplifier current copies the bias branch, which power-down opens anyway.
     - Planted fault not catchable
     - tests/faults/iref_release_on_en.patch: the switch in XRI's source that releases IREF
       (XPR) takes its gate from en instead of en_b, in P's netlist and layout alike, so in
       power-down the bench's 0.64 uA sink draws through XRI.
     - The ``[[fault]]`` fails ``spec:pd`` in every CI run. By hand on the patched extracted
       core: 655, 651 and 670 nA at tt, ss_cold and ff_hot.
   * - R24
     - The same CI took 174 CPU-minutes on one machine of this kind and 395 on another, so a
       2-core machine of the slower sort cannot land within 120 minutes.
     - CI cannot land
     - CI is held to 90 CPU-minutes on the project's own machine. The pulse bench runs four
       pulse lengths at reltol 1e-4 with a 4 ns step ceiling; the converter benches are clocked
       by an event source, which halves their run time; new faults aim at short benches.
     - ``.ci/run`` on a clean clone of commit 3829230: 18 min 5 s on 8 cores and 88
       CPU-minutes, with ``pd``, ``wake`` and five faults. The closing note gives each
       bench's share.
   * - R25
     - Entering the start-up case with P at VDDA and N at VSS through en would narrow the
       locked start-up row, which names the first conversion after the supplies rise and RST_N
       is released, each gate at either rail.
     - Narrows a locked row
     - ``startup`` keeps its five cases; ``wake`` is one more run a corner.
     - ``startup`` and ``wake`` at every corner in every CI run.
   * - F1
     - ``make tran CORNER=ss VDD=1.71 TEMP=-40 VIN=0.955`` stopped at once on a fresh
       machine: make exported TEMP, and iverilog took it as its temporary folder. CI
       passed only because .ci/run set TMPDIR.
     - The README command fails
     - The Makefile unexports CORNER, VDD, TEMP and VIN, and .ci/run no longer sets TMPDIR.
     - Every CI run goes through the same Makefile without TMPDIR.
   * - F2
     - The system Python has numpy but not scipy or pytest, so ``make test`` and the post
       scripts of ``make tran`` failed outside .ci/run.
     - The README commands fail
     - Every target that runs Python first makes build/venv from requirements.txt, and
       puts it first on PATH; .ci/run uses the same target.
     - ``make tran`` ran from the Makefile alone here; CI makes the venv the same way.

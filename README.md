# Voudac

Voudac is an 8-bit successive-approximation ADC hard block for SKY130, built around a
single 8 pF MIM capacitor. It converts inputs about VCM = 0.85 V (0.69 to 1.01 V in the
specification; the untrimmed full scale is 0.30 V at typical) at 80 kS/s for about 6.9 uW of
analog power. EN powers it down to a few nanoamperes without a clock, and START asks for one
conversion at a time, so a read at 1 kS/s from power-down averages about 0.11 uW. The datasheet is [doc/datasheet.md](doc/datasheet.md). The capacitor holds the sampled input and is also the DAC: a
P and an N regulated dynamic current mirror charge or discharge it with 0.64 uA through
pulses of 64 down to 1 clock of 64 MHz, about 1.2 mV (1 LSB) per clock.

One reference current calibrates both mirrors. In every sampling cycle P copies IREF, then
N copies P's held current through a private node (XNODE), so the up and down steps match
through N's copy error alone. Each memory transistor conducts all the time, and its current
is steered on the regulated side, through one cascode per destination, so no node that a
switch joins to the capacitor moves at a pulse edge.

```
                 VDDA                                               VDDD
                  |                                                   |
  IREF --->--[ rdcm_p ]--XNODE--[ rdcm_n ]   CLK, RST_N, EN, START -->[ voudac_seq ]--> data[7:0], valid
               |    \ up          dn /  |                             | samp ref cal_p xfer cal_n up dn clkc
               |     +----- CAP ----+   |                             v
  VIN --5k--[ samp_tg ]---- CAP ---[ dac_cap 8 pF ]      EN -->[ kit buffers ] --> every switch, en, en_b
                              |                                       ^
  VCM -10k--+-------------[ strongarm ]--[ srlatch ]------------------+ comp (1: CAP above VCM)
            |
        [ vcm_cap 2.6 pF ]

  voudac_core (drawn) = rdcm_p + rdcm_n + samp_tg + dac_cap
  voudac_analog = voudac_core + strongarm + srlatch + vcm_cap + drivers
```

The core is drawn (`layout/`, Magic Tcl on the kit's device generators) and every bench of
rows 1, 2, 3 and 5, and the whole-converter benches, simulate its extracted netlist. The
mirrors sit under the DAC array, whose VSS bottom plate screens them from CAP; their hold
capacitors lie in strips on either side.

![voudac_core](doc/core_layout.png)
![voudac_core below the DAC array](doc/core_devices.png)

The pictures come from `python3 doc/plots/core_layout.py` after `make layout`; the second
hides met3, the MIM layer and met4.

## Results

Every figure of the table and of the paragraphs up to the model comes from one run of
`.ci/run` on a clean clone of commit 3829230 with an empty HOME
(`signoff run signoff/voudac.toml` and `signoff run signoff/core.toml`), at the three corners
of the specification: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, passives high) and ff_hot
(1.89 V, 85 C, passives low). The view column says what was simulated: *extracted* is the
drawn core's extracted netlist with the comparator, latch, VCM capacitor and kit buffers from
their schematics; *schematic* is the blocks' own netlists; *model* is the real-number model
in Icarus, fitted at the same corner from block runs on the extracted core. The mismatch rows
are the worst of 20 fixed-seed samples at tt. `signoff run` gave SIGNOFF PASS for both
configurations, and each of the five planted faults (swapped comparator inputs, cal_n routed
beside N's hold node, N's hold dummy on cal_n, N's hold released with its steering, the IREF
release switch on en) failed its row. Rows without a number are the project's own, for the
modes beyond the specification.

| row | figure | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|---|
| 1 | P mirror current over OUT 0.69 to 1.01 V | 1.0 % | 0.032 % | 0.035 % | 0.032 % | extracted | `iout` |
| 1 | N mirror current over OUT 0.69 to 1.01 V | 1.0 % | 0.024 % | 0.023 % | 0.032 % | extracted | `iout` |
| 2 | P/N slope mismatch | 0.5 % | 0.158 % | 0.070 % | 0.176 % | extracted | `pulse` |
| 2 | the same, 20 mismatch samples | 0.5 % | 0.241 % | | | extracted | `pulse` |
| 3 | P/N intercept mismatch | 0.08 mV | 0.012 mV | 0.003 mV | 0.026 mV | extracted | `pulse` |
| 3 | the same, 20 mismatch samples | 0.08 mV | 0.050 mV | | | extracted | `pulse` |
| 4 | comparator decision time, +-0.6 mV | 60 ns | 9.8 ns | 12.5 ns | 8.2 ns | schematic | `comp` |
| 4 | comparator wrong decisions | 0 | 0 | 0 | 0 | schematic | `comp` |
| 5 | middle code against the line through the outer two | 1.5 LSB | 0.19 LSB | 0.10 LSB | 0.49 LSB | extracted | `conv` |
| 6 | analog power at 80 kS/s | 12 uW | 6.91 uW | | | extracted | `conv` |
| 7 | DNL of the model | 0.9 LSB | 0.13 LSB | 0.10 LSB | 0.22 LSB | model | `model` |
| 7 | SNDR of the model (stretch) | 48 dB | 49.3 dB | 49.4 dB | 49.2 dB | model | `model` |
| | whole converter, function errors | 0 | 0 | 0 | 0 | extracted | `conv` |
| | least phase margin of every loop | 45 deg | 60.1 deg | 64.0 deg | 59.1 deg | schematic with extracted wiring | `loop` |
| | slope mismatch of the first conversion after start-up | 0.5 % | 0.374 % | 0.346 % | 0.344 % | extracted | `startup` |
| | model against transistors on row 5's inputs | 1 LSB | 0 LSB | 1 LSB | 1 LSB | model and extracted | `agree` |
| | failed checks of the logic bench | 0 | 0 | | | RTL and model | `logic` |
| | unknown output bits after reset | 0 | 0 | | | RTL | `logic` |
| | routing DRC and antenna violations of the sequencer | 0 | 0 | | | routed | `flow` |
| | worst slack, slow corner (ss, -40 C, 1.60 V), 5 % derate | 0 ns | 0.27 ns | | | routed | `flow` |
| | worst slack, fast corner (ff, -40 C, 1.95 V), 5 % derate | 0 ns | 0.17 ns | | | routed | `flow` |
| | VDDA current with en low | 100 nA | 4.2 nA | 3.1 nA | 16.1 nA | extracted | `pd` |
| | en falling at the pin to en at both mirrors | 100 ns | 0.44 ns | 0.65 ns | 0.37 ns | extracted | `pd` |
| | slope mismatch of the first conversion after en rises | 0.5 % | 0.378 % | 0.356 % | 0.344 % | extracted | `wake` |
| | function errors of that conversion | 0 | 0 | 0 | 0 | extracted | `wake` |
| | clocks from en rising to its valid | 2,000 | 963 | 963 | 963 | extracted | `wake` |

The drawn core (`signoff run signoff/core.toml`, SIGNOFF PASS) has no DRC error in KLayout's
or Magic's rules, matches its schematic in LVS (102 devices, 21 ports) and takes 6,393 um2
(128 by 50 um), within the 7,000 um2 allowed with the power-down switches. On the core alone,
row 1 gives at most 0.035 % (P) and 0.032 % (N) over the three corners.

Codes of the three inputs of row 5 (0.745, 0.852 and 0.955 V) are 43, 133 and 220 at tt, 31,
133 and 231 at ss_cold, and 54, 133 and 210 at ff_hot: the gain follows the MIM capacitance
of each corner, and offset and gain are untrimmed. The pulse fit gives S_P = 1.185 and
S_N = 1.187 mV a clock at tt, and common intercepts of -0.003, -0.002 and -0.006 mV. The
digital supply draws 0.20 uW beside the analog power at tt. The comparator's trip point is
-5.0, -4.1 and -6.0 mV, and its noise, from `.noise` and therefore an estimate, 102, 76 and
129 uV rms at its input.

With en low the analog part draws 4.2 nA from VDDA at tt and 16 nA at ff_hot. A wake from
power-down, with a request made in the power-on calibration, reaches valid 963 clocks after
en rises and draws 96.5 pJ from VDDA and 3.6 pJ from VDDD at tt. With en taken low after each
valid, a conversion on demand at 1 kS/s then averages 0.11 uW and at 10 kS/s 1.0 uW at tt
(the datasheet gives each corner).

Rows 2 and 3 under mismatch, over 100 samples at tt and 30 at ss_cold and ff_hot with seeds
other than CI's (`make mc` on the final core, `doc/mismatch.md`), give |mean| + 3 sigma of
0.349, 0.433 and 0.359 % for the slope and 0.069, 0.086 and 0.084 mV for the intercept at tt,
ss_cold and ff_hot. The slope holds at every corner and the intercept at tt only; one tt
sample of the 100 reaches 0.083 mV. This is listed in `signoff/pending`. The mend that brought
the slope there (P's amplifier twice as wide, both amplifier tails at four times their bias
branch, P's cascodes at four times their area, and a kick compensation at the xfer edge)
costs 1.4 uW of analog power, and the start-up slope mismatch rose from 0.30 to 0.37 % at worst
(`doc/design_notes.md`).

The phase margins come from the mirrors' schematics, because the loops are broken at nodes
inside them, with the extracted wiring capacitance of md, vg, mg, XNODE and IREF added to the
bench from the last extraction. The diode path in CAL_P keeps 70 mV of saturation margin at
ff_hot.

Every step of `conv`'s conversions lies within 0.068, 0.068 and 0.059 mV of the pulse
bench's S*T + B at tt, ss_cold and ff_hot, against 0.05 mV asked (pending;
`python -m voudac.steps` on that run's pulse and conv logs), because the 1-clock steps lie off
the fitted line.

The model (`model/voudac_model.sv`) takes each P and N pulse as S*T + B from a fit deck of
four pulse lengths after one calibration, the sampling gate's step from the sampling bench,
and the comparator's trip point and `.noise` estimate (76 to 129 uV rms) from a trip deck. Hold
droop reads 0 in the fit deck at tt and ss_cold and -0.21 mV/ms at ff_hot (3 uV over a
conversion), in the CI run above. On the three inputs of row 5 it gives the transistors'
codes at tt and differs by one code at ss_cold and ff_hot (the agreement row). `make carry`
(outside CI) found the
transitions about the MSB carry on transistors at tt and ss_cold: the model's lie 0.17 to
0.39 LSB lower, and the widths of codes 127 to 129 are 0.99, 1.04 and 1.07 LSB on transistors
against 1.05, 0.98 and 1.01 in the model at tt, and 1.14, 0.84 and 1.10 against 1.27, 0.68 and
1.04 at ss_cold (`doc/carry.md`, run on the tree of commit e36bfb1). The mirrors have changed
since, for the mismatch spread and for power-down, and `make carry` has not been rerun on them.

The sequencer's logic bench checks the nesting of each hold switch, the 320-clock power-on
calibration with valid low, the pulse lengths and directions, data against the decisions, valid
for one cycle, resets in a conversion and in the calibration, and a ramp that reaches every
code. It also takes en low in a conversion, in the calibration and in an idle cycle 0, and sends
one-clock requests at every clock of an idle cycle 0 and of a conversion, each of which must be
served once, within 800 clocks from idle and 1,520 from a conversion. It makes about 5.4 million
checks with 0 failures and no unknown output bit (`make logic`). Through the stock OpenROAD flow
on sky130hd the sequencer takes 291 cells after synthesis (396 instances with taps and repair
buffers) on an 84 um square die, with no routing DRC or antenna violation (`make flow` at
commit fc7256d).

### Crossings

`make crossings` runs `iout`, `pulse`, `comp` and `loop` once at each crossing of process,
supply, temperature and passives, the whole converter at ss, 1.71 V, -40 C with 0.955 V,
`conv` at sf and fs, 1.71 V, -40 C, and `make tran`'s bench at tt with 0.60 and 1.10 V, on
the extracted core. Its generated table is `doc/crossings.md`. It was last run on the layout
before the 4 um supply strip (before commit 072a527) and with the comparator bench's earlier,
longer runs, and has not been rerun since, so it predates the present mirrors (the mismatch
mend, XKX and the power-down switches). In that run every row is met at every
crossing; the closest are the intercept mismatch at fs and sf, 1.71 V, -40 C (0.066 and
0.060 mV against 0.08 mV). Inputs of 0.60 and 1.10 V give codes 0 and 255 with no function
error. At ss, 1.71 V, -40 C the sampling gate's on-resistance peaks at 4.8 kOhm over 0.69 to
1.01 V (`samp`), and the settling error left at the end of sampling is below 0.001 mV from
either end of the range; CAP then steps by -0.09 mV (at 0.69 V) and +0.05 mV (at 1.01 V) as
the gate opens.

## Commands

```
make fit CORNER=tt && make ramp                   # the model fitted from block runs at tt, and its DNL, INL and SNDR
make test                                         # pytest, then signoff run on every configuration
```

Both make their own Python environment (`build/venv`, from `requirements.txt`) and build the
sequencer and the drawn core first. `make fit` runs the model's three block decks on the
extracted core at CORNER (about 3 minutes) and keeps the parameters, each with the run that
made it, in `build/fit/CORNER.params`. `make ramp` runs the real-number model
(`model/voudac_model.sv`) with the sequencer in Icarus on a code-density ramp of 64 hits a
code and a coherent sine, and prints `dnl_lsb`, `inl_lsb` and `sndr_db` (about a minute).
CORNER is tt, ss, ff, sf or fs.

`make tran CORNER=ss VDD=1.71 TEMP=-40 VIN=0.955` converts one input on transistors: the
sequencer runs in Icarus through ngspice's `d_cosim` and drives the analog blocks through
transistor-level sky130_fd_sc_hd buffers (about 2 minutes). VDD and TEMP move the corner's
own supply (logic supply with it) and temperature. EN and START are held high there, as in
every bench of a locked row.

Other targets run one bench at one corner through `signoff sim` on
`conditions/voudac.toml` (`make pulse CORNER=ff`, `make iout`, `make comp`, `make loop`,
`make conv`, `make startup`, `make agree`, `make pd`). `make logic` runs the sequencer's self-checking
bench, `make flow` takes the sequencer through the OpenROAD flow into `build/flow/` (about
3 minutes), `make skew` reruns the pulse bench with each control path 300 ps late, then
300 ps early, in turn, `make layout` writes `build/layout/voudac_core.gds`, `make pex` runs
DRC, LVS and extraction of the core, `make crossings` writes `doc/crossings.md`, `make carry`
writes `doc/carry.md` (code widths about the MSB carry on transistors, about an hour on four
cores), `make mc` writes `doc/mismatch.md` (rows 2 and 3 over 100 mismatch samples at tt and
30 at ss_cold and ff_hot, each corner with its own seed, about 15 minutes on eight cores) and `make plots` redraws the datasheet's plots. Results go to `build/run/`.

`make test` is what CI runs (`.ci/run`, which first installs the tools it can). The run that
gave the figures above took 18 min 5 s and 88 CPU-minutes on 8 cores (user 5,209 s and system 70 s
around `.ci/run`). Both configurations end in SIGNOFF PASS; CI then prints `signoff/pending`.

## Tools

| tool | use |
|---|---|
| ngspice (with XSPICE and `d_cosim`) | every bench |
| Icarus Verilog | the sequencer, inside ngspice; the model and the logic bench |
| OpenROAD-flow-scripts (`$FLOW_HOME`), with OpenROAD and Yosys | the sequencer's flow on sky130hd |
| Magic, Netgen, KLayout | the core's layout, DRC, LVS and extraction (through `signoff`), its picture |
| SKY130 PDK under `$PDK_ROOT` | device models, generators and sky130_fd_sc_hd cells |
| Python 3 with numpy, pytest, matplotlib | fits and measurements in `python/voudac/`, plots |
| `signoff` | the project's sign-off |

`signoff run signoff/voudac.toml` runs every bench at the three corners of the
specification and the mismatch samples, and holds each figure to its row;
`signoff run signoff/core.toml` signs off the drawn core. The last line of each gives the
verdict. Only SIGNOFF PASS is signed off. A failing item listed in `signoff/pending` would
leave `voudac.toml` at SIGNOFF OPEN. The list now holds no row of the specification. It holds
three unmet figures of the project's own, each after its recorded attempts: the comparison of
in-situ steps with the pulse fit, rows 2 and 3 at |mean| + 3 sigma over the long mismatch run,
and the active power, which the mismatch mend raised from 5.5 to 6.9 uW.

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block |
| `layout/` | one Magic Tcl script a drawn block, and `core.tcl`, which places and wires them |
| `rtl/` | the sequencer and its `d_cosim` wrapper |
| `model/` | the real-number model of the analog part and its conversion harness |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `benches/` | ngspice decks, one a bench |
| `python/voudac/` | pulse fit, conversion, step, start-up, crossings, model fit, DNL/INL/SNDR, logic and flow measurements |
| `signoff/` | sign-off configurations, the copy of the locked limits, the pending list |
| `conditions/` | the corners of the make targets and the crossings, outside CI |
| `tests/` | pytest of the measurements and the Makefile, and planted faults in `tests/faults/` |
| `doc/` | datasheet and its generator, design review table, design notes, crossings and carry tables, plots and their scripts |

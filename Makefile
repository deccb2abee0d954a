CORNER ?= tt
VDD ?=
TEMP ?=
VIN ?=
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# make hands command-line variables to every recipe's environment, where TEMP would become
# the temporary folder of iverilog and Python
unexport CORNER VDD TEMP VIN

# Python packages live in build/venv, which every target that runs Python makes first.
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONDITIONS = conditions/voudac.toml
AT = $(if $(VDD),--at vdd=$(VDD) --at vddd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
SIM = signoff sim $(CONDITIONS) --corner $(CORNER) --samples 0 $(AT)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

RTL = rtl/voudac_seq.sv rtl/voudac_cosim.sv
LAYOUT = layout/draw.tcl layout/rdcm_p.tcl layout/rdcm_n.tcl layout/samp_tg.tcl layout/dac_cap.tcl layout/core.tcl

.PHONY: all venv rtl layout pex tran pulse iout pd comp loop startup conv skew crossings fit ramp agree carry mc logic flow tdec plots datasheet test pytest signoff clean

all: rtl layout

# SET-UP
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# LOGIC
rtl: build/rtl/voudac_seq.vvp

build/rtl/voudac_seq.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s voudac_cosim -o $@ $(RTL)

# LAYOUT OF THE CORE
layout: build/layout/voudac_core.gds

build/layout/voudac_core.gds: $(LAYOUT)
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/core.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	test -s $@

pex: layout
	signoff extract signoff/core.toml voudac_core
	signoff run signoff/core.toml --only drc,lvs,pex

# WHOLE CONVERTER
tran: rtl layout venv
	$(if $(VIN),,$(error VIN must be given, for example make tran VIN=0.852))
	$(SIM) tran --at vin=$(VIN) --out build/run/tran-$(CORNER)

conv startup: rtl layout venv
	$(SIM) $@ --out build/run/$@-$(CORNER)

# BLOCK BENCHES
pulse iout pd: layout venv
	$(SIM) $@ --out build/run/$@-$(CORNER)

comp loop tdec: venv
	$(SIM) $@ --out build/run/$@-$(CORNER)

# The pulse bench with each control path 300 ps late, then 300 ps early, in turn.
SKEW_PATHS = ref cal_p xfer cal_n up dn samp
skew: layout venv
	for path in $(SKEW_PATHS); do \
		$(SIM) pulse --at dly_$$path=3e-10,-3e-10 --out build/run/skew-$$path-$(CORNER) || exit 1; \
	done

# Each block bench once at each crossing, the whole converter at the corners of the range,
# and the sampling gate at ss; writes doc/crossings.md. Outside CI.
crossings: rtl layout venv
	PYTHONPATH=python python -m voudac.crossings --jobs $(JOBS)

# MODEL
# make fit runs the fit's block benches at CORNER and keeps the model's parameters, each with
# the run that made it, in build/fit/CORNER.params; make ramp runs the model on them.
fit: layout venv
	$(SIM) fit --out build/fit/$(CORNER)
	cp build/fit/$(CORNER)/spec/fit/*/model.params build/fit/$(CORNER).params

ramp: venv
	PYTHONPATH=python python -m voudac.ramp build/fit/$(CORNER).params --out build/ramp/$(CORNER)

agree: rtl layout venv
	$(SIM) agree --out build/run/agree-$(CORNER)

# Inputs of the code transitions about the MSB carry on transistors at tt and ss_cold, outside CI.
carry: rtl layout venv
	PYTHONPATH=python python -m voudac.carry --jobs $(JOBS)

# Mismatch yield of rows 2 and 3: the pulse bench with 100 samples at tt and 30 at ss_cold and at
# ff_hot, each corner with its own seed (CI's samples use seed 0); writes doc/mismatch.md. Outside CI.
# A sample that misses a row makes signoff sim fail, so its status is left to the table, which
# fails on any sample without its figures.
MC_RUNS = tt:100:1 ss_cold:30:2 ff_hot:30:3
mc: layout venv
	mkdir -p build/run
	for run in $(MC_RUNS); do \
		set -- $$(echo $$run | tr : ' '); \
		signoff sim $(CONDITIONS) pulse --corner $$1 --samples $$2 --seed $$3 -j $(JOBS) \
			--out build/run/mc-$$1 > build/run/mc-$$1.log 2>&1; \
		tail -3 build/run/mc-$$1.log; \
	done
	PYTHONPATH=python python -m voudac.mismatch --command "make mc" \
		$(foreach run,$(MC_RUNS),$(run):build/run/mc-$(firstword $(subst :, ,$(run))))

# LOGIC
logic: venv
	PYTHONPATH=python python -m voudac.logic build/logic

flow: venv
	bash flow/run.sh
	PYTHONPATH=python python -m voudac.flow build/flow

# DATASHEET
# doc/*.png from the sign-off run in build/signoff/voudac and from tdec runs at three corners,
# each tdec run made first where its log is missing; then doc/datasheet.md from the same run
PLOT_CORNERS = tt ss_cold ff_hot
PLOTS = transfer linearity spectrum pulse_fit timing tdec wake

plots: venv
	for corner in $(PLOT_CORNERS); do \
		test -s build/run/tdec-$$corner/spec/tdec/$$corner/run.log || \
			$(MAKE) --no-print-directory tdec CORNER=$$corner || exit 1; \
	done
	status=0; for plot in $(PLOTS); do python doc/plots/$$plot.py || status=1; done; exit $$status

datasheet: venv
	python doc/datasheet.py

# TESTS
pytest: venv
	PYTHONPATH=python python -m pytest -q tests

signoff: rtl layout venv
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test:
	@status=0; $(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# henbit-bias: set-up, build from source, tests and sign-off of the driver slice.
#   make          venv, netlists, layout, then signoff run signoff/driver.toml
#   make test     the same build, signoff run signoff/driver.toml whole with pytest, signoff/pending
SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/driver.toml

.DEFAULT_GOAL := all
# layout, like venv and signoff, is also a folder here: phony, or make would call it up to date.
.PHONY: all venv netlists cells layout gmid test signoff probes study

all: venv netlists layout signoff

# The layout's targets are the layout's owner's. A missing layout/layout.mk stops make with its
# name; only `make venv`, `make gmid`, `make netlists`, `make cells`, `make probes` and `make study`,
# which need no layout, read without it.
ifneq ($(MAKECMDGOALS),)
NEEDS_LAYOUT := $(filter-out venv gmid netlists cells probes study,$(MAKECMDGOALS))
else
NEEDS_LAYOUT := all
endif
ifneq ($(NEEDS_LAYOUT),)
include layout/layout.mk
endif

# The stamp makes the install run once, and again when requirements.txt changes.
venv: venv/.installed
venv/.installed: requirements.txt
	$(PYTHON) -m venv venv
	venv/bin/pip install -r requirements.txt
	touch $@

# The sizing tool's device tables: each device at three lengths and the three corners, with plots,
# and the nmos again at pre_layout 0, as the extraction has it. make gmid JOBS=2 runs two workers.
GMID_DEVICES := sg13_hv_nmos sg13_hv_pmos
JOBS ?= $(shell nproc)
gmid: venv
	@for device in $(GMID_DEVICES); do \
	  bin/henbit gmid $$device -L {0.45 0.6 1.0} -corners {tt ss ff} -jobs $(JOBS) -plot || exit 1; \
	done
	@bin/henbit gmid sg13_hv_nmos -L {0.45 0.6 1.0} -corners {tt ss ff} -pre_layout 0 -jobs $(JOBS) -plot

# The tables that henbit size driver reads: sg13_hv_nmos at M1's and M3's lengths, at both
# pre_layout values. A stamp keeps them until the tool that writes them changes.
HENBIT := bin/henbit $(wildcard lib/henbit/*.tcl)
SIZING_TABLES := build/gmid/sizing.done
$(SIZING_TABLES): bin/henbit lib/henbit/gmid.tcl lib/henbit/kit.tcl lib/henbit/ngspice.tcl
	bin/henbit gmid sg13_hv_nmos -L {0.45 0.6} -corners {tt ss ff} -jobs $(JOBS)
	bin/henbit gmid sg13_hv_nmos -L {0.45 0.6} -corners {tt ss ff} -pre_layout 0 -jobs $(JOBS)
	touch $@

# The schematic netlists, the sizes and the benches' tanks from the sizing tool into build/driver
# and build/bias. The committed copies in cells/ and benches/ must equal them ([[rebuilt]] in the
# sign-off configuration); make cells copies them over after a change of the sizing.
DRIVER := build/driver
BIAS := build/bias
netlists: $(DRIVER)/sizes.tcl $(BIAS)/bias_sizes.tcl
$(DRIVER)/sizes.tcl: spec/driver.tcl $(HENBIT) $(SIZING_TABLES)
	bin/henbit size driver -spec spec/driver.tcl -o $(DRIVER)
$(BIAS)/bias_sizes.tcl: spec/bias.tcl $(HENBIT) $(DRIVER)/sizes.tcl benches/trim.sp \
		cells/driver_slice.spice cells/drv_core.spice cells/drv_io.spice cells/replica.spice
	bin/henbit size bias -spec spec/bias.tcl -o $(BIAS)

cells: netlists
	cp $(addprefix $(DRIVER)/,sizes.tcl drv_core.spice drv_io.spice replica.spice) cells/
	cp $(DRIVER)/tanks.spice benches/tanks.spice
	cp $(addprefix $(BIAS)/,bias_sizes.tcl bias_ref.spice) cells/

# signoff's bench runs get the cores first. With four cores or more, signoff takes all but two and
# pytest runs beside it on those two; with fewer, pytest runs beside it at nice 19. The tests marked
# signoff_run read signoff's run, so they always come last. Either failing fails the target;
# pytest's output follows signoff's, and signoff/pending is printed whenever signoff ran.
PYTEST := venv/bin/python -m pytest -q
# On fewer than four cores pytest runs as two halves of about four one-core minutes each, so that
# both cores take it once signoff is done
TESTS_SECOND := $(addprefix tests/,test_size_driver.py test_size_bias.py test_gmid.py test_probes.py \
	test_study.py test_sizes.py test_pwr_post.py test_trim_command.py)
TESTS_FIRST := $(filter-out $(TESTS_SECOND),$(wildcard tests/test_*.py))
test: venv netlists layout
	@status=0; mkdir -p build; cores=$$(nproc); echo "make test: $$cores cores"; \
	if [ "$$cores" -ge 4 ]; then \
	  $(PYTEST) -m "not signoff_run" tests > build/pytest.log 2>&1 & tests=$$!; \
	  signoff run -j $$((cores - 2)) $(CONFIG) || status=1; \
	  wait $$tests || status=1; \
	else \
	  nice -n 19 $(PYTEST) -m "not signoff_run" $(TESTS_FIRST) > build/pytest_first.log 2>&1 & first=$$!; \
	  nice -n 19 $(PYTEST) -m "not signoff_run" $(TESTS_SECOND) > build/pytest_second.log 2>&1 & second=$$!; \
	  signoff run -j $$cores $(CONFIG) || status=1; \
	  wait $$first || status=1; \
	  wait $$second || status=1; \
	  cat build/pytest_first.log build/pytest_second.log > build/pytest.log; \
	fi; \
	$(PYTEST) -m signoff_run tests > build/pytest_signoff_run.log 2>&1 || status=1; \
	echo "--- pytest"; cat build/pytest.log; \
	echo "--- pytest, the tests that read signoff's run"; cat build/pytest_signoff_run.log; \
	echo "--- signoff/pending"; cat signoff/pending || status=1; \
	exit $$status

signoff:
	signoff run $(CONFIG)

# The sizing's probes (the sizing notes), at one corner: make probes CORNER=ss_hot VS=0.3.
# Each prints 'name = value' and judges nothing. The corner's models, temperature and vdd replace
# the decks' own tt lines in a copy under build/probes/.
PROBES := benches/cgd.sp benches/probe_drain.sp benches/probe_gate.sp benches/probe_swing.sp
CORNER ?= tt
VS ?= 0.2
# The slice the probes read: the schematic, or an extracted netlist such as the one that
# `signoff extract signoff/driver.toml driver_slice` writes to build/extracted/driver_slice.spice.
NETLIST ?= cells/driver_slice.spice
# The tanks they read: a large-signal candidate has its own.
TANKS ?= benches/tanks.spice
corner_tt := mos_tt res_typ cap_typ 27 3.3
corner_ss_hot := mos_ss res_wcs cap_wcs 125 3.135
corner_ff_cold := mos_ff res_bcs cap_bcs -40 3.465
corner = $(word $(1),$(or $(corner_$(CORNER)),$(error CORNER=$(CORNER) is not one of tt ss_hot ff_cold)))
probes:
	@mkdir -p build/probes; for deck in $(PROBES); do \
	  copy=build/probes/$$(basename $$deck); \
	  sed -e 's# cells/driver_slice.spice$$# $(NETLIST)#' -e 's# benches/tanks.spice$$# $(TANKS)#' \
	      -e 's/ mos_tt$$/ $(call corner,1)/; s/ res_typ$$/ $(call corner,2)/; s/ cap_typ$$/ $(call corner,3)/' \
	      -e 's/^\.end$$/.temp $(call corner,4)\n.param vdd=$(call corner,5) vs=$(VS)\n.end/' $$deck > $$copy; \
	  echo "--- $$deck at $(CORNER)"; \
	  SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) \
	    ngspice -b $$copy > $$copy.log 2>&1 || { cat $$copy.log; exit 1; }; \
	  if grep -E '^(Error|ERROR)|rror:' $$copy.log; then exit 1; fi; \
	  grep -E '^[a-z_0-9]+ *= ' $$copy.log; \
	done

# A candidate of the large-signal study through the sp and pwr benches on its schematic:
# make study CANDIDATE=NAME CORNER=ss_hot. An unknown name or corner stops make with one line.
STUDY_CANDIDATES := $(notdir $(patsubst %/,%,$(dir $(wildcard study/large_signal/*/driver_slice.spice))))
ifneq ($(filter study,$(MAKECMDGOALS)),)
ifeq ($(filter $(CANDIDATE),$(STUDY_CANDIDATES)),)
$(error make study: unknown candidate '$(CANDIDATE)'; the candidates are $(STUDY_CANDIDATES))
endif
ifeq ($(filter $(CORNER),tt ss_hot ff_cold),)
$(error make study: unknown corner '$(CORNER)'; the corners are tt ss_hot ff_cold)
endif
# The benches drive the slice's pins as they are now. A candidate with other pins is refused with
# the commit whose benches drove its pins: 81539cc for the first slice's pins, which the study
# record names, and c1b708a, the last before the trim pins, for the ibias port.
pins_of = $(strip $(shell sed -n 's/^\.subckt driver_slice //p' $(1)))
STUDY_PINS := $(call pins_of,study/large_signal/$(CANDIDATE)/driver_slice.spice)
FIRST_PINS := vdd vss inp inn outp outn rfp rfn ibias
IBIAS_PINS := vdd vss rfinp rfinn inp inn inc outp outn rfp rfn ibias
ifneq ($(STUDY_PINS),$(call pins_of,cells/driver_slice.spice))
ifeq ($(STUDY_PINS),$(FIRST_PINS))
$(error make study: candidate '$(CANDIDATE)' has the first slice's pins; its figures came from the benches of commit 81539cc (the large-signal study record, section 3))
else ifeq ($(STUDY_PINS),$(IBIAS_PINS))
$(error make study: candidate '$(CANDIDATE)' has the ibias port of the slice before the trim pins; the benches of commit c1b708a were the last to drive it)
else
$(error make study: candidate '$(CANDIDATE)' has pins that neither the slice nor the benches of any earlier commit drive: $(STUDY_PINS))
endif
endif
endif
study: venv
	@venv/bin/python study/large_signal/run.py $(CANDIDATE) $(CORNER)

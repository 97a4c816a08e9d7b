PYTHON ?= python3
SIZES := cells/primitives.toml
SOURCES := $(wildcard enalp/*.py enalp/*/*.py)
N ?= 300
JOBS ?= $(shell nproc)
MC_RUN := build/signoff/vco.sim.mc/spec/mc
IDEAL_RUN := build/signoff/vco-ideal-ptat.sim.mc/spec/mc
CORNERS := tt ss_cold ff_hot $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/crossings/corners.toml)

.PHONY: all test unit layout signoff sizing-check schematic crossings plain-mirrors oscillator-cells cascode-mirrors buffer study vco-crossings mc optimise mirror-forms jitter-check convergence clean

all: build/primitives.done cells/vco.spice build/vco/vco.gds

build/primitives.done: $(SIZES) $(SOURCES)
	$(PYTHON) -m enalp.primitives.build $(SIZES) build
	touch $@

cells/vco.spice: cells/vco_sizes.toml $(SOURCES)
	$(PYTHON) -m enalp.vco.schematic cells/vco_sizes.toml $@

schematic: cells/vco.spice

build/vco/vco.gds: cells/vco_sizes.toml $(SOURCES)
	$(PYTHON) -m enalp.vco.layout cells/vco_sizes.toml $@

unit: all
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup

layout: all
	$(PYTHON) -m enalp.primitives.layout_check $(SIZES) build/gds
	$(PYTHON) -m enalp.primitives.layout_check --block cells/vco_sizes.toml build/vco/vco.gds

signoff: all
	status=0; signoff run signoff/primitives.toml || status=$$?; \
	signoff run signoff/vco.toml || status=$$?; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'; \
	exit $$status

# one trial of the sizing study at one corner through spicelib, and the chosen point re-simulated at tt
sizing-check: all
	rm -rf build/optimise/check build/resim/check
	$(PYTHON) -m enalp.vco.optimise --trials 1 --corners ss_hot --folder build/optimise/check --record build/optimise/check.txt
	$(PYTHON) -m enalp.vco.resim cells/vco_optimise.txt --corners tt --folder build/resim/check

test: unit layout sizing-check signoff

# outside CI
crossings: all
	signoff run signoff/crossings/primitives.toml --only spec

# the plain rows miss, which ends signoff sim with 1, so the post script on each log decides
plain-mirrors: all
	for corner in $(CORNERS); do \
	  rm -f build/signoff/plain-mirrors.sim.mirror/spec/mirror/$$corner/run.log; \
	  signoff sim signoff/characterisation/plain_mirrors.toml mirror --corner $$corner | grep '^row'; \
	  $(PYTHON) -m enalp.sim.post mirror build/signoff/plain-mirrors.sim.mirror/spec/mirror/$$corner/run.log || exit 1; \
	done

# the oscillator's cells that miss a primitive row, read in the same way
oscillator-cells: all
	for corner in $(CORNERS); do \
	  rm -f build/signoff/oscillator-cells.sim.mirror/spec/mirror/$$corner/run.log; \
	  signoff sim signoff/characterisation/oscillator_cells.toml mirror --corner $$corner | grep '^row'; \
	  $(PYTHON) -m enalp.sim.post mirror build/signoff/oscillator-cells.sim.mirror/spec/mirror/$$corner/run.log || exit 1; \
	done

cascode-mirrors: all
	for corner in $(CORNERS); do \
	  signoff sim signoff/crossings/primitives.toml mirror_cascode --corner $$corner > /dev/null || exit 1; \
	  echo "# $$corner"; $(PYTHON) -m enalp.sim.post cascode build/signoff/primitives-crossings.sim.mirror_cascode/spec/mirror_cascode/$$corner/run.log || exit 1; \
	done

# sixth stage and output inverters alone, driven by the ring node of the tuning point nearest 200 kHz
buffer: all
	for corner in tt ff_hot; do \
	  signoff sim signoff/vco.toml tuning --corner $$corner > /dev/null || exit 1; \
	  echo "# $$corner"; $(PYTHON) -m enalp.vco.buffer build/signoff/vco.sim.tuning/spec/tuning/$${corner}_trim_0 || exit 1; \
	done

# tempco at the three process corners, then the currents behind each code
STUDY := tt:tt:typical:3.3 ss_cold:ss:high:3.0 ff_hot:ff:low:3.6
study: all
	for item in $(STUDY); do \
	  set -- $$(echo $$item | tr : ' '); \
	  signoff sim signoff/vco.toml tempco --corner $$1 > /dev/null || exit 1; \
	  echo "# $$1"; $(PYTHON) -m enalp.vco.study build/signoff/vco.sim.tempco/spec/tempco/$$1/command.log $$2 $$3 $$4 --folder build/study/$$1 || exit 1; \
	done

# the oscillator's tempco and tuning benches at the crossings of signoff/crossings/vco_corners.toml
VCO_CROSSINGS := ss_passives_low:ss:low:3.0 ff_hot_low_vdd:ff:low:3.0 ff_passives_high:ff:high:3.6 ss_cold_high_vdd:ss:high:3.6
vco-crossings: all
	for item in $(VCO_CROSSINGS); do \
	  set -- $$(echo $$item | tr : ' '); \
	  signoff sim signoff/crossings/vco.toml tempco --corner $$1 | grep '^row'; \
	  signoff sim signoff/crossings/vco.toml tuning --corner $$1 | grep '^row'; \
	  echo "# $$1"; $(PYTHON) -m enalp.vco.study build/signoff/vco-crossings.sim.tempco/spec/tempco/$$1/command.log $$2 $$3 $$4 --folder build/study/$$1 || exit 1; \
	done

# N fixed-seed samples at tt, on the schematic and on a copy in build/mcstudy whose PTAT copy is an ideal source;
# signoff runs the samples side by side on every core that it may use, so taskset limits them on a shared machine
mc: all
	rm -rf build/signoff/vco.sim.mc build/signoff/vco-ideal-ptat.sim.mc
	signoff sim signoff/vco.toml mc --corner tt --samples 0 | grep '^mc'
	$(PYTHON) -m enalp.vco.mcstudy ideal $(MC_RUN)/tt build/mcstudy
	signoff sim build/mcstudy/ideal.toml mc --samples $(N) | grep '^row'
	signoff sim signoff/vco.toml mc --samples $(N) | grep '^row'
	$(PYTHON) -m enalp.vco.mcstudy table $(MC_RUN) $(IDEAL_RUN) --samples $(N)

# the sizing study, its re-simulation at every corner, then the chosen point into the sizes table where it beats them
optimise: all
	rm -rf build/optimise/study build/resim/study
	$(PYTHON) -m enalp.vco.optimise --folder build/optimise/study --record cells/vco_optimise.txt
	$(PYTHON) -m enalp.vco.resim cells/vco_optimise.txt --folder build/resim/study --out build/resim/study.json
	$(PYTHON) -m enalp.vco.optimise --record cells/vco_optimise.txt --adopt build/resim/study.json
	$(PYTHON) -m enalp.vco.schematic cells/vco_sizes.toml cells/vco.spice

# plain against cascoded summing copy or ring PMOS; FORMS_TRIM=N runs tuning and power at code N alone.
# a missed row ends signoff sim with 1, so every variant runs and the table reads the logs
FORMS ?= plain cascode_sum cascode_ring
FORMS_CORNERS ?= tt,ss_cold,ff_hot
FORMS_TRIM ?=
FORMS_SIM := signoff sim signoff/characterisation/vco_forms.toml
FORMS_TABLES := signoff/characterisation/vco_cascode_sum.toml signoff/characterisation/vco_cascode_ring.toml
mirror-forms: all
	mkdir -p build/forms
	$(PYTHON) -m enalp.vco.schematic cells/vco_sizes.toml build/forms/plain.spice
	$(PYTHON) -m enalp.vco.schematic signoff/characterisation/vco_cascode_sum.toml build/forms/cascode_sum.spice
	$(PYTHON) -m enalp.vco.schematic signoff/characterisation/vco_cascode_sum_loop.toml build/forms/cascode_sum_loop.spice
	$(PYTHON) -m enalp.vco.schematic signoff/characterisation/vco_cascode_ring.toml build/forms/cascode_ring_leg.spice
	$(PYTHON) -m enalp.vco.forms ring build/forms/cascode_ring_leg.spice build/forms/cascode_ring.spice
	for variant in $(FORMS); do \
	  $(FORMS_SIM) tuning power -D variant=$$variant $(if $(FORMS_TRIM),--at trim=$(FORMS_TRIM)) \
	    --corner $(FORMS_CORNERS) --out build/signoff/vco-forms-$$variant > build/forms/$$variant.log; \
	  $(FORMS_SIM) supply startup -D variant=$$variant \
	    --corner $(FORMS_CORNERS) --out build/signoff/vco-forms-$$variant-design > build/forms/$$variant-design.log; \
	done; \
	$(FORMS_SIM) startup -D variant=cascode_sum_loop \
	  --corner $(FORMS_CORNERS) --out build/signoff/vco-forms-cascode_sum_loop-design > build/forms/cascode_sum_loop-design.log; \
	for variant in plain cascode_ring; do \
	  $(FORMS_SIM) excursion -D variant=$$variant --at trim=0,7 \
	    --corner $(FORMS_CORNERS) --out build/signoff/vco-forms-$$variant-excursion > build/forms/$$variant-excursion.log; \
	done; true
	$(PYTHON) -m enalp.vco.forms table $(FORMS) --corners $(FORMS_CORNERS)
	grep -h "^startup" build/forms/cascode_sum_loop-design.log
	grep -h '^excursion' build/forms/*-excursion.log
	$(PYTHON) -m enalp.vco.forms area $(FORMS_TABLES)

# the jitter bench again with halved amplitudes, white noise alone, no noise, a halved step and reltol 1e-5;
# a run that misses its bound ends signoff sim with 1, so enalp.sim.noise reads every log and decides
JITTER_RUNS := jitter half white white_half quiet fine tight
jitter-check: all
	rm -rf build/signoff/vco-jitter
	signoff sim signoff/characterisation/vco_jitter.toml $(JITTER_RUNS) --corner tt --out build/signoff/vco-jitter | grep '^row'; true
	$(PYTHON) -m enalp.sim.noise build/signoff/vco-jitter/spec

# one point of each bench at the chosen step and count, with the step halved, with the count doubled, and at a 5 ns step and reltol 1e-5
convergence: all
	rm -rf build/signoff/vco-convergence
	signoff sim signoff/characterisation/vco_convergence.toml convergence --corner tt --at trim=0 --out build/signoff/vco-convergence

clean:
	rm -rf build spec

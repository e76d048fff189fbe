# godtsc
PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1

.PHONY: all typical venv period-time fingers trim-step gmid plot layout layout-png extracted lef pytest signoff pending test crossings corner-mismatch corner-mismatch-drawn thd-sweep logic flow ladder datasheet model-parameters model-mismatch model-thd model-spectrum model-trim model-records clean

all: typical

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# whole biquad at tt: selectivity at the default code, then fc, Q and centre gain after trim
typical: venv extracted
	signoff sim signoff/godtsc.toml function --corner tt
	signoff sim signoff/godtsc.toml trim --corner tt

gmid: venv
	$(PYTHON) tools/gmid.py

# doc/response.png from the trim records of the last signoff run
plot: venv
	$(PYTHON) tools/plot_response.py

# drawn blocks: build/gds/CELL.gds from layout/CELL.py, each on the shapes of layout/common.py,
# and the macro placed from their GDS
DRAWN := tsc_int1 tsc_int2 tsc_sum tsc_sh tsc_dac tsc_bias tsc_clk
layout: layout-tsc_biquad

layout-%: venv
	$(PYTHON) layout/$*.py build/gds/$*.gds

layout-tsc_biquad: $(DRAWN:%=layout-%)

# each drawn cell extracted by signoff, with its parallel fingers merged for the whole-biquad benches
extracted: $(DRAWN:%=extracted-%) extracted-tsc_biquad

extracted-%: layout-%
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice build/extracted/$*_merged.spice

extracted-tsc_biquad: layout-tsc_biquad
	signoff extract -D merged= signoff/tsc_biquad.toml tsc_biquad
	$(PYTHON) tools/merge_fingers.py build/extracted/tsc_biquad.spice build/extracted/tsc_biquad_merged.spice

# the macro's abstract, written by Magic from the drawn top
lef: layout-tsc_biquad
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tsc_biquad_lef.tcl > build/lef/magic.log
	test -s build/lef/tsc_biquad.lef

layout-png: layout
	for cell in $(DRAWN) tsc_biquad; do $${PYTHON_EXE:-/opt/eda/bin/python} tools/plot_layout.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# t_p, the processor time of one whole-biquad period at tt, from one 73-period step run
period-time: venv extracted
	$(PYTHON) tools/period_time.py

# one device as separate fingers, one wide instance and the finger-true form, at the end corners and over samples
fingers: venv
	$(PYTHON) tools/fingers.py

# fc of the trim step against its size at ss_cold and the highest code, on transistors (doc/trim_step.md)
trim-step: venv extracted
	$(PYTHON) tools/trim_step.py

# shortest block benches at the crossings of the ranges, outside CI (doc/crossings.md)
crossings: venv
	$(PYTHON) tools/crossings.py -j 2

# trim on ten mismatch samples at ss_cold and ff_hot, outside CI (doc/corner_mismatch.md)
corner-mismatch: venv
	$(PYTHON) tools/corner_mismatch.py --jobs 4

corner-mismatch-drawn: venv extracted
	$(PYTHON) tools/corner_mismatch.py --drawn --jobs 4

# THD from 20 to 90 mV peak at ss_cold and code 31, outside CI (doc/thd_sweep.md)
thd-sweep: venv
	$(PYTHON) tools/thd_sweep.py --jobs 4

# datasheet tables and curves from a whole signoff run of godtsc (SPEC: its spec folder, RUN: its name)
SPEC ?= build/signoff/godtsc/spec
RUN ?= last signoff run
datasheet: venv lef
	$(PYTHON) tools/datasheet.py --spec $(SPEC) --run "$(RUN)"
	$(PYTHON) tools/plot_response.py $(SPEC)/trim
	$(PYTHON) tools/plot_code.py $(SPEC) "$(RUN)"
	$(PYTHON) tools/plot_ladder.py $(SPEC)

# model records outside CI, from the model bench's parameter files (the last signoff run by default)
MODEL_RUNS ?= build/signoff/godtsc/spec/model
MODEL_PARAMETERS = $(MODEL_RUNS)/tt $(MODEL_RUNS)/ss_cold $(MODEL_RUNS)/ff_hot

model-parameters: venv extracted
	signoff sim -j 2 signoff/godtsc.toml model --out build/model_runs

model-mismatch: venv
	signoff sim -j 2 signoff/godtsc.toml model_mismatch --corner tt --samples 30 --out build/model_mismatch

model-thd: venv
	$(PYTHON) tools/model_thd.py $(MODEL_PARAMETERS)

model-spectrum: venv
	$(PYTHON) tools/model_spectrum.py $(MODEL_RUNS)/tt

model-trim: venv model-mismatch
	$(PYTHON) tools/model_trim.py $(MODEL_PARAMETERS)

model-records: model-thd model-spectrum model-trim

# fourth-order ladder at tt with tsc_phase_gen in d_cosim, then doc/ladder_response.png from its fits
ladder: venv extracted
	signoff sim -j 2 signoff/godtsc.toml ladder_cosim ladder_cosim_default --corner tt --out build/ladder_cosim
	$(PYTHON) tools/plot_ladder.py build/ladder_cosim/spec

# phase generator: self-checking bench and reset test, then the stock OpenROAD flow
logic: venv
	signoff sim signoff/godtsc.toml logic --corner tt

flow: venv
	signoff sim signoff/godtsc.toml flow --corner tt

pytest: venv
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the drawn blocks first; a failing one does not stop the others
# They run one after another: beside the whole biquad's run they cost more processor time than
# they save in wall time.
CONFIGS := $(filter-out signoff/godtsc.toml %.limits.toml,$(sort $(wildcard signoff/*.toml))) signoff/godtsc.toml
signoff: venv extracted lef
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: layout pytest signoff pending

clean:
	rm -rf build

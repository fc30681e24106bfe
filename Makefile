# ------------------------------------------------------------------------------
# Makefile   set-up, tests, benches and sweeps of guelder-dq
# ------------------------------------------------------------------------------
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIG  := signoff/dq.toml
CORNER  ?= tt
SEED    ?= lane
RTL     := $(sort $(wildcard rtl/*.sv))
TOP     := dq_byte

# one BLAS thread: the model's matrix products are small
export OPENBLAS_NUM_THREADS := 1

.PHONY: setup test lane slicer mixer dfe zq preamp channel phase-move plots model bathtub model-params signoff clean rtl logic logic_plot mixer-lines flow wire2 wire2-lane crossed spread

# python tools, pinned
$(PY):
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt

setup: $(PY)

test: $(PY)
	$(PY) -m pytest -q tests

# one bench at one corner; SEED names the lane's mismatch and data seeds
lane:
	DQ_SEED=$(SEED) signoff sim $(CONFIG) $@ --corner $(CORNER)

slicer mixer dfe zq preamp:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# lint and synthesis of the byte logic, any warning or error fails; then each
# module's cells after the floorplan against its budget
rtl: $(PY)
	verilator --lint-only -Wall --top-module $(TOP) $(RTL)
	yosys -q -p "read_slang $(RTL) --top $(TOP); synth -top $(TOP)"
	$(PY) benches/rtl_cells.py

# mixer lines of every phase code, from the slice logic in Icarus, into the
# table that the benches drive the mixer pins from
mixer-lines: $(PY)
	$(PY) benches/mixer_lines.py

# reset test and cocotb bench; FRONTEND=module:Class picks another front end
logic: $(PY)
	$(PY) benches/logic_bench.py $(if $(FRONTEND),--frontend $(FRONTEND))

# byte logic through the stock OpenROAD flow, timed at the slow and fast corners
flow: $(PY)
	$(PY) benches/flow_bench.py

# training trace of the last logic bench run
logic_plot: $(PY)
	$(PY) doc/plots/logic_trace.py build/logic/trace_long.json --label "$(LABEL)"

# transistor characterisation at tt, through the model bench, into the logic bench's parameter file
model-params:
	DQ_SEED=$(SEED) DQ_PARAMS_OUT=$(CURDIR)/tests/cases/params_tt.param signoff sim $(CONFIG) model --corner tt

channel: $(PY)
	$(PY) benches/channel_check.py

# receive phase moved by one UI at ss and ff; results in runs/phase_move/
phase-move: $(PY)
	DQ_JOBS=$${DQ_JOBS:-2} $(PY) benches/phase_move.py ss ff

# model bench at wire 1 and 2 at each corner; results in runs/wire2/
wire2: $(PY)
	DQ_JOBS=$${DQ_JOBS:-2} $(PY) benches/wire_loads.py model $(CORNERS)

# transistor lane with doubled wire loads, at the slow corner unless WIRE_CORNER says
wire2-lane: $(PY)
	DQ_JOBS=$${DQ_JOBS:-2} $(PY) benches/wire_loads.py lane $(or $(WIRE_CORNER),ss) 2

# block benches at the crossed corners; results in runs/crossed/
BENCHES ?= slicer zq preamp dfe mixer model
crossed: $(PY)
	DQ_JOBS=$${DQ_JOBS:-3} $(PY) benches/crossed.py $(BENCHES)

# margin spread over board factors on the model; results in runs/spread/
spread: $(PY)
	DQ_JOBS=$${DQ_JOBS:-3} $(PY) benches/spread.py params --missing
	DQ_JOBS=$${DQ_JOBS:-3} $(PY) benches/spread.py run
	DQ_JOBS=$${DQ_JOBS:-3} $(PY) benches/spread.py check
	$(PY) doc/plots/margin_scan.py runs/spread
	$(PY) benches/spread.py table

plots: $(PY)
	$(PY) doc/plots/channel_loss.py

# model figures and bathtubs from one corner's characterisation file
model: $(PY)
	@test -n "$(PARAMS)" || { echo "give PARAMS=file of the corner's characterisation"; exit 1; }
	$(PY) model/report.py $(PARAMS) --corner $(CORNER)

# bathtubs at the trained codes of a model bench run, from its folder's params file
bathtub: $(PY)
	@test -n "$(PARAMS)" || { echo "give PARAMS=params file of a model bench run folder"; exit 1; }
	$(PY) doc/plots/bathtub.py $(PARAMS) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

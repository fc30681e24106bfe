# ------------------------------------------------------------------------------
# Makefile   set-up, tests, benches and sweeps of guelder-dq
# ------------------------------------------------------------------------------
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIG  := signoff/dq.toml
CORNER  ?= tt
SEED    ?= lane

.PHONY: setup test lane slicer mixer dfe zq channel phase-move plots signoff clean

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

slicer mixer dfe zq:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channel: $(PY)
	$(PY) benches/channel_check.py

# receive phase moved by one UI at ss and ff; results in runs/phase_move/
phase-move: $(PY)
	DQ_JOBS=$${DQ_JOBS:-2} $(PY) benches/phase_move.py ss ff

plots: $(PY)
	$(PY) doc/plots/channel_loss.py

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

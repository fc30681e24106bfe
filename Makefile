# ------------------------------------------------------------------------------
# Makefile   set-up, tests, benches and sweeps of guelder-dq
# ------------------------------------------------------------------------------
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIG  := signoff/dq.toml
CORNER  ?= tt

.PHONY: setup test lane slicer mixer dfe zq preamp channel plots signoff clean

# python tools, pinned
$(PY):
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt

setup: $(PY)

test: $(PY)
	$(PY) -m pytest -q tests

# one bench at one corner
lane slicer mixer dfe zq preamp:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channel: $(PY)
	$(PY) benches/channel_check.py

plots: $(PY)
	$(PY) doc/plots/channel_loss.py

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

PYTHON ?= python3

.PHONY: flow

# writes into build/flow; the figures go to stdout
flow:
	$(PYTHON) flow/run.py

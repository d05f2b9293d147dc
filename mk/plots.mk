# the datasheet's curves, from the benches' own output, outside CI
PLOT_VENV := build/plot-venv
PLOT_NOTE = $(shell git rev-parse --short HEAD)

.PHONY: plots

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib

# the first-stage plot reads the runs of make first-stage, which take about two hours on two cores
# signoff sim ends non-zero when a row of one corner (nf_aim_typical) is held at ss_hot, and the values stay, so its
# status only gets a message and benches/plots.py fails on anything missing
plots: all $(PLOT_VENV)/bin/python
	signoff sim signoff/coulna.toml steps --corner tt,ss_hot --out build/plots/steps || echo "signoff sim steps ended non-zero"
	signoff sim signoff/coulna.toml rf --corner tt,ss_hot --out build/plots/rf || echo "signoff sim rf ended non-zero"
	signoff sim signoff/coulna.toml cal --corner tt --samples 0 --out build/plots/cal || echo "signoff sim cal ended non-zero"
	$(PLOT_VENV)/bin/python benches/plots.py --steps build/plots/steps/spec/steps --rf build/plots/rf/spec/rf \
	  --cal build/plots/cal/spec/cal/tt/cal_transient.txt --first-stage $(wildcard build/first_stage/*/spec/values.csv) \
	  --note "make plots on commit $(PLOT_NOTE): signoff sim of the steps, rf and cal benches, and make first-stage" \
	  --out doc

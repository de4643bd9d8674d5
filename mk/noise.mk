noise_sources := model/noise.cpp model/noise.hpp model/loop_linear.cpp model/loop_linear.hpp model/loop_params.cpp \
  model/table.hpp

model: $(BIN)/dpc_noise

$(BIN)/dpc_noise: model/noise_main.cpp $(noise_sources)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ model/noise_main.cpp model/noise.cpp model/loop_linear.cpp model/loop_params.cpp

# output phase noise of the jitter estimate, from a model bench run at the slow corner; matplotlib
# comes from PyPI into a venv of its own, and CI does not run this
PHASE_NOISE ?= build/signoff/datapathclock.sim.model/spec/model/slow/phase_noise.txt
PHASE_NOISE_TITLE ?= model estimate at the slow corner with the drawn PFD, pump, amplifier, bias and filter extracted, channel 30.015625
plot_venv := build/plot-venv

.PHONY: plots

$(plot_venv)/bin/python:
	python3 -m venv $(plot_venv)
	$(plot_venv)/bin/pip install --quiet matplotlib

# tuning curves and lock transient of the datasheet, from the spec folder of a whole sign-off run
PLOT_SPEC ?= build/signoff/datapathclock/spec
PLOT_RUN ?= CI of 23 December, schematic with the drawn PFD, pump, amplifier, bias and filter extracted

plots: $(plot_venv)/bin/python
	$(plot_venv)/bin/python doc/phase_noise.py $(PHASE_NOISE) doc/phase_noise.png --title "$(PHASE_NOISE_TITLE)"
	$(plot_venv)/bin/python doc/datasheet_plots.py $(PLOT_SPEC) doc --label "$(PLOT_RUN)"

.PHONY: test-noise

# a garbled spectrum, an unknown option and a pair stage on a single node must all fail
test-noise: $(BIN)/dpc_noise
	@status=0; $(BIN)/dpc_noise filter tests/cases/noise/garbled_spectrum.dat --params build/noise_garbled.params \
	  > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 1 || { echo "dpc_noise read a garbled spectrum" >&2; exit 1; }
	@status=0; $(BIN)/dpc_noise pump tests/cases/noise/garbled_spectrum.dat --overlap 150 > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 2 || { echo "dpc_noise took an unknown option" >&2; exit 1; }
	@status=0; $(BIN)/dpc_noise edges tests/cases/noise/pair_wave.dat --vdd 1.2 --name pair --hold-ohms 1 --rate 125e6 \
	  --before "v(a)-v(b)" --stage "v(a)-v(b):v(a)-v(b):tests/cases/noise/garbled_spectrum.dat" \
	  --params build/noise_garbled.params > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 1 || { echo "dpc_noise read a garbled pair spectrum" >&2; exit 1; }
	@status=0; $(BIN)/dpc_noise edges tests/cases/noise/pair_wave.dat --vdd 1.2 --name pair --hold-ohms 1 --rate 125e6 \
	  --before "v(a)-v(b)" --stage "v(a)-v(b):v(a):tests/cases/noise/garbled_spectrum.dat" \
	  --params build/noise_garbled.params > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 2 || { echo "dpc_noise took a pair stage on a single node" >&2; exit 1; }

test: test-noise

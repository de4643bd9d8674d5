CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
IVERILOG ?= iverilog
CONFIG   := signoff/datapathclock.toml
BIN      := build/bin
RTL_OUT  := build/rtl

rtl_sources := rtl/dpc_modulator.sv

.PHONY: all setup model rtl lint test typ lock signoff pending clean

all: model rtl bands logic-bench

# distribution packages; ngspice, Icarus Verilog, Verilator, signoff and the kit come with the
# machine image and are checked here
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends g++ make rsync gawk > /dev/null
	@for tool in ngspice iverilog verilator signoff; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "missing kit ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "missing klayout module in $(PYTHON_EXE)" >&2; exit 1; }

# measurement code
model: $(BIN)/dpc_measure $(BIN)/test_measure

$(BIN)/dpc_measure: model/measure_main.cpp model/measure.cpp model/measure.hpp model/table.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ model/measure_main.cpp model/measure.cpp

$(BIN)/test_measure: model/test_measure.cpp model/measure.cpp model/measure.hpp model/table.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ model/test_measure.cpp model/measure.cpp

# logic for d_cosim, default channel; the loop benches rebuild it with the corner's gain
rtl: $(RTL_OUT)/logic_tran.vvp

$(RTL_OUT)/logic_tran.vvp: benches/loop/logic_tran.sv $(rtl_sources)
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -o $@ $^

lint: logic-lint

test: model rtl lint test-bands test-model logic-icarus
	$(BIN)/test_measure tests/cases/measure

# main job: the model's cold start on the default channel at the typical corner
typ: coldstart

# the typical-corner lock on transistors, one bench after the other
lock: all
	signoff sim $(CONFIG) loop_settle --corner typ
	signoff sim $(CONFIG) loop_tran --corner typ

signoff: model rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

-include mk/*.mk

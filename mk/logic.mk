LOGIC_OUT      := build/logic
LOGIC_VERILATED := $(LOGIC_OUT)/verilated
LOGIC_CXXFLAGS := -std=c++17 -O2
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)

logic_rtl     := $(wildcard rtl/*.sv)
logic_tests   := $(wildcard benches/logic/test_*.sv)
logic_model   := model/loop_model.cpp model/loop_params.cpp model/loop_linear.cpp model/loop_logic.cpp
logic_headers := model/loop_model.hpp model/spline.hpp model/loop_params.hpp model/loop_linear.hpp

.PHONY: logic-lint logic-icarus logic-bench

logic-lint:
	verilator --lint-only -Wall --top-module dpc_logic $(logic_rtl)

# one vvp a testbench, the testbench module named after its file
logic-icarus: $(patsubst benches/logic/%.sv,$(LOGIC_OUT)/%.vvp,$(logic_tests))

$(LOGIC_OUT)/%.vvp: benches/logic/%.sv $(logic_rtl)
	@mkdir -p $(LOGIC_OUT)
	$(IVERILOG) -g2012 -Wall -o $@ -s $* $< $(logic_rtl)

# the bench reads sequencer, LMS and modulator state, so the model is built public here
logic-bench: $(BIN)/logic_bench

$(LOGIC_VERILATED)/Vdpc_logic__ALL.a: $(logic_rtl)
	@mkdir -p $(LOGIC_VERILATED)
	verilator --cc -Wno-fatal --public-flat-rw --top-module dpc_logic -Mdir $(LOGIC_VERILATED) $(logic_rtl)
	$(MAKE) -C $(LOGIC_VERILATED) -f Vdpc_logic.mk CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O1 \
	  Vdpc_logic__ALL.a libverilated.a

$(BIN)/logic_bench: model/logic_bench.cpp $(logic_model) $(logic_headers) $(LOGIC_VERILATED)/Vdpc_logic__ALL.a
	@mkdir -p $(BIN)
	$(CXX) $(LOGIC_CXXFLAGS) -I model -I $(LOGIC_VERILATED) -I $(VERILATOR_ROOT)/include \
	  -I $(VERILATOR_ROOT)/include/vltstd -o $@ model/logic_bench.cpp $(logic_model) \
	  $(LOGIC_VERILATED)/Vdpc_logic__ALL.a $(LOGIC_VERILATED)/libverilated.a -pthread

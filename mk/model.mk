MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED := build/verilated
# the kit of Verilator headers is not ours to clean up, so it is included as a system path
VERILATOR_INCLUDES := -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

model_core := model/loop_params.cpp model/loop_linear.cpp model/loop_model.cpp model/loop_spur.cpp model/noise.cpp
model_headers := model/spline.hpp model/loop_params.hpp model/loop_linear.hpp model/loop_model.hpp model/loop_spur.hpp \
  model/noise.hpp model/table.hpp
model_logic_rtl := $(filter-out rtl/dpc_pump_table.sv,$(wildcard rtl/*.sv)) rtl/dpc_pump_table.sv
dpc_logic_lib := $(VERILATED)/dpc_logic/libVdpc_logic.a
modulator_lib := $(VERILATED)/dpc_modulator/libVdpc_modulator.a
pump_table_lib := $(VERILATED)/dpc_pump_table/libVdpc_pump_table.a
logic_params_header := $(VERILATED)/dpc_logic_params/Vdpc_logic_params___024root.h

PUMP_TABLE_PARAMS ?= tests/cases/model/typ.params tests/cases/model/slow.params tests/cases/model/fast.params
PUMP_TABLE_NOTE ?=
COLDSTART_PARAMS ?= tests/cases/model/typ.params

.PHONY: loop-model test-model pump-table coldstart

loop-model: $(BIN)/dpc_model $(BIN)/pump_table_gen

$(dpc_logic_lib): $(model_logic_rtl)
	@mkdir -p $(VERILATED)
	verilator --cc --build -Wno-fatal -Mdir $(VERILATED)/dpc_logic --top-module dpc_logic \
	  -CFLAGS "-std=c++17 -O2" $(model_logic_rtl) > $(VERILATED)/dpc_logic.log
	@test -f $@

# the logic's parameters as constants, read by the model and the pump table. The library above
# keeps them private, because public scopes are erased through whichever Verilator context was
# made last. No parameter lives in the pump table, so the table is left out of the prerequisites.
$(logic_params_header): $(filter-out rtl/dpc_pump_table.sv,$(model_logic_rtl))
	@mkdir -p $(VERILATED)
	verilator --cc -Wno-fatal --public-params --prefix Vdpc_logic_params -Mdir $(VERILATED)/dpc_logic_params \
	  --top-module dpc_logic $(model_logic_rtl) > $(VERILATED)/dpc_logic_params.log
	@test -f $@

$(modulator_lib): rtl/dpc_modulator.sv
	@mkdir -p $(VERILATED)
	verilator --cc --build -Wno-fatal -Mdir $(VERILATED)/dpc_modulator --top-module dpc_modulator \
	  -CFLAGS "-std=c++17 -O2" rtl/dpc_modulator.sv > $(VERILATED)/dpc_modulator.log
	@test -f $@

$(pump_table_lib): rtl/dpc_pump_table.sv
	@mkdir -p $(VERILATED)
	verilator --cc --build -Wno-fatal -Mdir $(VERILATED)/dpc_pump_table --top-module dpc_pump_table \
	  -CFLAGS "-std=c++17 -O2" rtl/dpc_pump_table.sv > $(VERILATED)/dpc_pump_table.log
	@test -f $@

$(BIN)/dpc_model: model/model_main.cpp model/loop_logic.cpp model/loop_table.cpp $(model_core) $(model_headers) $(dpc_logic_lib) \
  $(pump_table_lib) $(logic_params_header)
	@mkdir -p $(BIN)
	$(CXX) $(MODEL_CXXFLAGS) -Imodel -I$(VERILATED)/dpc_logic -I$(VERILATED)/dpc_pump_table -I$(VERILATED)/dpc_logic_params \
	  $(VERILATOR_INCLUDES) -o $@ \
	  model/model_main.cpp model/loop_logic.cpp model/loop_table.cpp $(model_core) $(dpc_logic_lib) $(pump_table_lib) \
	  $(VERILATED)/dpc_logic/libverilated.a -lpthread

$(BIN)/test_model: model/test_model.cpp $(model_core) $(model_headers) $(modulator_lib)
	@mkdir -p $(BIN)
	$(CXX) $(MODEL_CXXFLAGS) -Imodel -I$(VERILATED)/dpc_modulator $(VERILATOR_INCLUDES) -o $@ \
	  model/test_model.cpp $(model_core) $(modulator_lib) $(VERILATED)/dpc_modulator/libverilated.a -lpthread

$(BIN)/pump_table_gen: model/pump_table_gen.cpp model/loop_params.cpp model/loop_linear.cpp model/spline.hpp model/loop_params.hpp model/loop_linear.hpp \
  $(logic_params_header)
	@mkdir -p $(BIN)
	$(CXX) $(MODEL_CXXFLAGS) -I$(VERILATED)/dpc_logic_params $(VERILATOR_INCLUDES) -o $@ \
	  model/pump_table_gen.cpp model/loop_params.cpp model/loop_linear.cpp

test-model: $(BIN)/test_model $(BIN)/dpc_model
	$(BIN)/test_model tests/cases/model
	$(BIN)/dpc_model step --params tests/cases/model/typ.params --step-ps 100 --cycles 2 --ratio 30.125 \
	  --band 25 --vctrl 0.4 | grep -qx "lock_vctrl_v = 0.4"
	code=$$($(BIN)/dpc_model step --params tests/cases/model/typ.params --step-ps 100 --cycles 1 --ratio 30.125 \
	  --band 40 --vctrl 0.6 | sed -n 's/^icp_code = //p'); \
	  grep -Eq "6'd40: icp = 5'd$$code *;" rtl/dpc_pump_table.sv || { echo "dpc_model step left the pump table" >&2; exit 1; }
	$(BIN)/dpc_model lock --params tests/cases/model/typ.params --ratio 30.125 > build/lock_typ.txt
	$(BIN)/dpc_model step --params tests/cases/model/typ.params --step-ps 100 --cycles 1 --ratio 30.125 | head -n 4 \
	  > build/lock_typ_step.txt
	head -n 4 build/lock_typ.txt | diff build/lock_typ_step.txt -
	grep -q '^osc_kvco_hz_per_v = -' build/lock_typ.txt
	@status=0; $(BIN)/dpc_model step --params tests/cases/model/typ.params --step-ps 100 --cycles 2 \
	  --vctrl 0.4 > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 2 || { echo "dpc_model step took --vctrl without --band" >&2; exit 1; }
	$(BIN)/dpc_model coldstart --params tests/cases/model/typ.params --band 25 > build/coldstart_band.txt
	grep -qx "band = 25" build/coldstart_band.txt
	code=$$(sed -n 's/^icp_code = //p' build/coldstart_band.txt); \
	  grep -Eq "6'd25: icp = 5'd$$code *;" rtl/dpc_pump_table.sv || { echo "a forced band left the pump table" >&2; exit 1; }
	@status=0; $(BIN)/dpc_model coldstart --params tests/cases/model/typ.params --band 63 > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 1 || { echo "a band that cannot reach the channel locked" >&2; exit 1; }

pump-table: $(BIN)/pump_table_gen
	$(BIN)/pump_table_gen --note "$(PUMP_TABLE_NOTE)" $(PUMP_TABLE_PARAMS) > rtl/dpc_pump_table.sv.new
	mv rtl/dpc_pump_table.sv.new rtl/dpc_pump_table.sv

# cold start of the default channel at the typical corner
coldstart: $(BIN)/dpc_model
	$(BIN)/dpc_model coldstart --params $(COLDSTART_PARAMS)

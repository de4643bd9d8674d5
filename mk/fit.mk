.PHONY: test-fit

fit_sources := model/fit.cpp model/fit.hpp model/refspur.cpp model/refspur.hpp model/table.hpp model/spline.hpp

model: $(BIN)/dpc_fit

$(BIN)/dpc_fit: model/fit_main.cpp $(fit_sources)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ model/fit_main.cpp model/fit.cpp model/refspur.cpp

$(BIN)/test_fit: model/test_fit.cpp $(fit_sources)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ model/test_fit.cpp model/fit.cpp model/refspur.cpp

test-fit: $(BIN)/dpc_fit $(BIN)/test_fit
	$(BIN)/test_fit tests/cases/fit

test: test-fit

# ripple waveforms of the refspur tests, written by their deck
.PHONY: refspur-cases
refspur-cases:
	@mkdir -p build
	cd tests/cases/fit && ngspice -b refspur_cases.sp > $(CURDIR)/build/refspur_cases.log 2>&1
	! grep -E -i "^error|error:" build/refspur_cases.log

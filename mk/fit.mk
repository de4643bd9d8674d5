.PHONY: test-fit

fit_sources := model/fit.cpp model/fit.hpp model/table.hpp model/spline.hpp

model: $(BIN)/dpc_fit

$(BIN)/dpc_fit: model/fit_main.cpp $(fit_sources)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ model/fit_main.cpp model/fit.cpp

$(BIN)/test_fit: model/test_fit.cpp $(fit_sources)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ model/test_fit.cpp model/fit.cpp

test-fit: $(BIN)/dpc_fit $(BIN)/test_fit
	$(BIN)/test_fit tests/cases/fit

test: test-fit

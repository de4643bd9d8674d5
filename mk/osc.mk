BANDS_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra

.PHONY: bands test-bands

bands: $(BIN)/dpc_bands $(BIN)/test_bands

$(BIN)/dpc_bands: model/bands_main.cpp model/bands.cpp model/bands.hpp
	@mkdir -p $(BIN)
	$(CXX) $(BANDS_CXXFLAGS) -o $@ model/bands_main.cpp model/bands.cpp

$(BIN)/test_bands: model/test_bands.cpp model/bands.cpp model/bands.hpp
	@mkdir -p $(BIN)
	$(CXX) $(BANDS_CXXFLAGS) -o $@ model/test_bands.cpp model/bands.cpp

test-bands: $(BIN)/test_bands
	$(BIN)/test_bands tests/cases/bands

.PHONY: device-area test-area

model: $(BIN)/dpc_device_area

$(BIN)/dpc_device_area: model/device_area.cpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ model/device_area.cpp

# device area of the blocks that are not drawn, with the drawn ones beside them for comparison
device-area: $(BIN)/dpc_device_area
	$(BIN)/dpc_device_area --cell vco --cell coil --cell div2 --cell mmd --cell dtc --cell bbpd --cell gate \
	  --cell refdiv4 --cell pfd --cell cp --cell cp_amp --cell cp_bias --cell filter --cell datapathclock \
	  $(filter-out circuits/behavioural/%,$(wildcard circuits/*.sp))

# a top of 323 um2 over two leaves of 111 um2, and a garbled length, m on a cell of the project and a missing file must fail
test-area: $(BIN)/dpc_device_area
	$(BIN)/dpc_device_area --cell top --cell leaf tests/cases/area/known.sp > build/device_area_known.txt
	printf 'top 323.0\nleaf 111.0\n' | diff - build/device_area_known.txt
	@status=0; $(BIN)/dpc_device_area tests/cases/area/garbled.sp > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 1 || { echo "dpc_device_area read a garbled length" >&2; exit 1; }
	@status=0; $(BIN)/dpc_device_area tests/cases/area/own_m.sp > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 1 || { echo "dpc_device_area took m on a subcircuit of the project" >&2; exit 1; }
	@status=0; $(BIN)/dpc_device_area tests/cases/area/missing.sp > /dev/null 2>&1 || status=$$?; \
	  test $$status -eq 1 || { echo "dpc_device_area read a missing netlist" >&2; exit 1; }

test: test-area

#include "loop_model.hpp"

#include <verilated.h>

#include "Vdpc_pump_table.h"

namespace dpc {

int pump_table_code(int band)
{
    VerilatedContext context;
    Vdpc_pump_table table(&context);
    table.band = band;
    table.eval();
    int code = table.icp;
    table.final();
    return code;
}

}

#include "loop_model.hpp"

#include <verilated.h>

#include "Vdpc_logic.h"

namespace dpc {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vdpc_logic>(context_.get())) {}

    ~VerilatedLogic() override { top_->final(); }

    LogicOutputs evaluate(const LogicInputs& inputs) override
    {
        top_->ref_clk = inputs.ref_clk;
        top_->fb = inputs.fb;
        top_->por = inputs.por;
        top_->enable = inputs.enable;
        top_->standby = inputs.standby;
        top_->chan_int = inputs.chan_int;
        top_->chan_frac = inputs.chan_frac;
        top_->bbpd_q = inputs.bbpd_q;
        top_->tog = inputs.tog;
        top_->eval();

        return read_outputs(*top_);
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdpc_logic> top_;
};

}

std::unique_ptr<Logic> make_dpc_logic()
{
    return std::make_unique<VerilatedLogic>();
}

LoopModel::LoopModel(const std::string& params_path) : LoopModel(load_params(params_path), make_dpc_logic()) {}

}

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

        LogicOutputs outputs;
        outputs.band = top_->band;
        outputs.icp = top_->icp;
        outputs.trim = top_->trim;
        outputs.ratio_sel = top_->ratio_sel;
        outputs.dtc_code = top_->dtc_code;
        outputs.park = top_->park;
        outputs.cp_hiz = top_->cp_hiz;
        outputs.iso = top_->iso;
        outputs.preset = top_->preset;
        outputs.mmd_restart = top_->mmd_restart;
        outputs.refdiv_rst = top_->refdiv_rst;
        outputs.gate_en = top_->gate_en;
        outputs.gate_rst = top_->gate_rst;
        outputs.locked = top_->locked;
        outputs.cal_fail = top_->cal_fail;
        outputs.ref_lost = top_->ref_lost;
        outputs.ready = top_->ready;
        return outputs;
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

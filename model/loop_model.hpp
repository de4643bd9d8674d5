#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "loop_linear.hpp"
#include "loop_params.hpp"

namespace dpc {

struct LogicInputs {
    bool ref_clk = false;
    bool fb = false;
    bool por = true;
    bool enable = false;
    bool standby = false;
    int chan_int = 30;
    int chan_frac = 0;
    bool bbpd_q = false;
    bool tog = false;
};

struct LogicOutputs {
    int band = 0;
    int icp = 0;
    int trim = 0;
    int ratio_sel = 0;
    int dtc_code = 0;
    bool park = true;
    bool cp_hiz = true;
    bool iso = true;
    bool preset = false;
    bool mmd_restart = true;
    bool refdiv_rst = true;
    bool gate_en = false;
    bool gate_rst = false;
    bool locked = false;
    bool cal_fail = false;
    bool ref_lost = false;
    bool ready = false;
};

// outputs of a Verilated dpc_logic, whichever build it comes from
template <class Top>
LogicOutputs read_outputs(const Top& top)
{
    LogicOutputs outputs;
    outputs.band = top.band;
    outputs.icp = top.icp;
    outputs.trim = top.trim;
    outputs.ratio_sel = top.ratio_sel;
    outputs.dtc_code = top.dtc_code;
    outputs.park = top.park;
    outputs.cp_hiz = top.cp_hiz;
    outputs.iso = top.iso;
    outputs.preset = top.preset;
    outputs.mmd_restart = top.mmd_restart;
    outputs.refdiv_rst = top.refdiv_rst;
    outputs.gate_en = top.gate_en;
    outputs.gate_rst = top.gate_rst;
    outputs.locked = top.locked;
    outputs.cal_fail = top.cal_fail;
    outputs.ref_lost = top.ref_lost;
    outputs.ready = top.ready;
    return outputs;
}

// one evaluation of the logic after its inputs changed
class Logic {
public:
    virtual ~Logic() = default;
    virtual LogicOutputs evaluate(const LogicInputs& inputs) = 0;
};

// the Verilated dpc_logic
std::unique_ptr<Logic> make_dpc_logic();

// the pump code that rtl/dpc_pump_table.sv gives the band
int pump_table_code(int band);

struct EdgeRecord {
    double t_ref;
    double error;
    double output_phase;
};

class LoopCore;

class LoopModel {
public:
    explicit LoopModel(const std::string& params_path);
    LoopModel(const LoopParams& params, std::unique_ptr<Logic> logic);
    ~LoopModel();

    // host registers, seen by the logic at its next evaluation
    void set_enable(bool enable);
    void set_standby(bool standby);
    void set_channel(int integer, int fraction);

    // the reference stops low after its current period, and restarts on its old grid
    void stop_reference();
    void start_reference();

    // initial conditions and a reference phase step (positive moves every later ref edge later)
    void force_vctrl(double vctrl);
    void step_reference(double seconds);

    // por is held for the first two reference periods of the first run
    void run(double seconds);
    void run_cycles(long reference_periods);

    double time() const;
    const LogicOutputs& outputs() const;
    double phase_error() const;
    bool phase_error_valid() const;
    double vctrl() const;

    // paired ref and fb_dtc edges from now on, with the output phase at each ref edge
    void record_edges(bool on);
    const std::vector<EdgeRecord>& edges() const;
    void clear_edges();

    const LoopParams& params() const;

private:
    std::unique_ptr<LoopCore> core_;
};

}

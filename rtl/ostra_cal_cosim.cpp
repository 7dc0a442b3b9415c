// Calibration controller for d_cosim

#include <memory>

#include "verilated.h"
#include "Vostra_cal_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned int INPUTS = 19;
constexpr unsigned int OUTPUTS = 7;

// One controller for each d_cosim instance and analysis
// ngspice calls Cosim_setup again at the start of every analysis, and a
// search runs one transient a trial. Each call therefore builds a controller
// with a context of its own that lives as long as its model, and with its
// own record of the outputs, which d_cosim has just set to 0.
struct Controller {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vostra_cal_cosim> model;
  unsigned char outputs[OUTPUTS] = {};
};

Controller *controller_of(co_info *info) {
  return static_cast<Controller *>(info->handle);
}

// Take one input bit, the first node of the list being the vector's MSB
void accept_input(co_info *info, unsigned int index, Digital_t *value) {
  Controller *controller = controller_of(info);
  if (controller == nullptr || index >= INPUTS || value->state == UNKNOWN)
    return;
  const unsigned int mask = 1u << (INPUTS - 1 - index);
  if (value->state == ONE)
    controller->model->inputs |= mask;
  else
    controller->model->inputs &= ~mask;
}

// Evaluate and report the outputs that changed
void step(co_info *info) {
  Controller *controller = controller_of(info);
  if (controller == nullptr)
    return;
  controller->model->eval();
  for (unsigned int index = 0; index < OUTPUTS; ++index) {
    const unsigned char level = (controller->model->outputs >> (OUTPUTS - 1 - index)) & 1u;
    if (level == controller->outputs[index])
      continue;
    controller->outputs[index] = level;
    Digital_t value = {level ? ONE : ZERO, STRONG};
    info->out_fn(info, index, &value);
  }
}

void cleanup(co_info *info) {
  delete controller_of(info);
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  Controller *controller = new Controller;
  controller->context = std::make_unique<VerilatedContext>();
  controller->model = std::make_unique<Vostra_cal_cosim>(controller->context.get());

  info->handle = controller;
  info->in_count = INPUTS;
  info->out_count = OUTPUTS;
  info->inout_count = 0;
  info->in_fn = accept_input;
  info->step = step;
  info->cleanup = cleanup;

  // Verilator evaluates only when it is asked to, so step after each input
  info->method = After_input;
}

extern "C" void Cosim_step(co_info *info) {
  step(info);
}

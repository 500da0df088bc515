// Harness of the C driver against the real-number model, one plan line a case
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "Vmodel_bench.h"
#include "Vmodel_bench__Dpi.h"
#include "oliphase.h"
#include "svdpi.h"
#include "verilated.h"

namespace {

const uint32_t LOCK_CYCLES = 4000;
const uint32_t SHORT_CYCLES = 200;
const unsigned SETTLE_CYCLES = 4;
const unsigned BAD_DIVIDERS[] = {7, 17};
const long TICK_LIMIT = 400000000L;

struct Model {
  VerilatedContext* context;
  Vmodel_bench* bench;
  int case_id;
  long ticks;
  long writes;
  FILE* records;
};

[[noreturn]] void stop(const char* what) {
  std::fprintf(stderr, "driver harness: %s\n", what);
  std::exit(2);
}

void tick(Model& model) {
  if (model.context->gotFinish()) stop("the model finished under the driver");
  if (++model.ticks > TICK_LIMIT) stop("tick limit reached");
  model.bench->tick = !model.bench->tick;
  model.bench->eval();
}

// One reference cycle: up to and through the next rising edge of the reference
void advance(Model& model, uint32_t cycles) {
  for (uint32_t index = 0; index < cycles; index++) {
    int start = driver_cycle();
    while (driver_cycle() == start) tick(model);
    if (driver_case() != model.case_id) stop("the case ended under the driver");
  }
}

// Access layer of the driver over DPI
uint16_t bus_read(void* context, unsigned address) {
  Model& model = *static_cast<Model*>(context);
  driver_request(static_cast<int>(address), 0, 0);
  advance(model, 1);
  return static_cast<uint16_t>(driver_data());
}

void bus_write(void* context, unsigned address, uint16_t value) {
  Model& model = *static_cast<Model*>(context);
  driver_request(static_cast<int>(address), value, 1);
  advance(model, 1);
  driver_request(static_cast<int>(address), value, 0);
  model.writes++;
}

void bus_wait(void* context, uint32_t cycles) { advance(*static_cast<Model*>(context), cycles); }

void bus_reset(void* context, bool asserted) {
  driver_reset(asserted ? 1 : 0);
  (void)context;
}

// Registers that a call must leave alone when it refuses, and the state bits of STATUS
struct Snapshot {
  uint16_t words[OLIPHASE_REGISTERS];
  bool operator==(const Snapshot& other) const {
    return std::memcmp(words, other.words, sizeof words) == 0;
  }
};

Snapshot snapshot(const oliphase_bus& bus) {
  static const unsigned kept[] = {OLIPHASE_CONTROL, OLIPHASE_DIVIDER, OLIPHASE_BAND_SET,
                                  OLIPHASE_CODE_SET, OLIPHASE_GAIN_SET, OLIPHASE_KP_SET,
                                  OLIPHASE_KI_SET};
  Snapshot taken{};
  for (unsigned address : kept) taken.words[address] = bus.read(bus.context, address);
  taken.words[OLIPHASE_STATUS] = bus.read(bus.context, OLIPHASE_STATUS)
      & (OLIPHASE_STATUS_LOCKED_MASK | OLIPHASE_STATUS_CAL_FAIL_MASK | OLIPHASE_STATUS_CAUSE_MASK);
  return taken;
}

struct Call {
  Model& model;
  const oliphase_bus& bus;
  Snapshot before;
  int cycle;
  long writes;

  Call(Model& model, const oliphase_bus& bus)
      : model(model), bus(bus), before(snapshot(bus)), cycle(driver_cycle()),
        writes(model.writes) {}

  void record(const char* operation, unsigned argument, uint32_t bound, const char* result,
              unsigned cause) {
    int cycles = driver_cycle() - cycle;
    long made = model.writes - writes;
    bool unchanged = snapshot(bus) == before;
    unsigned control = bus.read(bus.context, OLIPHASE_CONTROL);
    unsigned divider = bus.read(bus.context, OLIPHASE_DIVIDER);
    unsigned status = bus.read(bus.context, OLIPHASE_STATUS);
    std::fprintf(model.records, "call %s %u %u %s %s %d %ld %d %u %u %u\n", operation, argument,
                 bound, result, oliphase_cause_name(cause), cycles, made, unchanged ? 1 : 0,
                 control, divider, status);
  }
};

void power_up(Model& model, const oliphase_bus& bus, unsigned n, uint32_t bound) {
  Call call(model, bus);
  oliphase_status status{};
  oliphase_error error = oliphase_power_up(&bus, n, bound, &status);
  call.record("power_up", n, bound, oliphase_error_name(error), status.cause);
}

void relock(Model& model, const oliphase_bus& bus, unsigned n, uint32_t bound) {
  Call call(model, bus);
  oliphase_status status{};
  oliphase_error error = oliphase_relock(&bus, n, bound, &status);
  call.record("relock", n, bound, oliphase_error_name(error), status.cause);
}

void reset_values(Model& model, const oliphase_bus& bus) {
  static const uint16_t expected[OLIPHASE_REGISTERS] = {
      OLIPHASE_CONTROL_RESET,   OLIPHASE_DIVIDER_RESET,   OLIPHASE_STATUS_RESET,
      OLIPHASE_BAND_RESET,      OLIPHASE_CODE_RESET,      OLIPHASE_GAIN_RESET,
      OLIPHASE_KP_RESET,        OLIPHASE_KI_RESET,        OLIPHASE_BAND_SET_RESET,
      OLIPHASE_CODE_SET_RESET,  OLIPHASE_GAIN_SET_RESET,  OLIPHASE_KP_SET_RESET,
      OLIPHASE_KI_SET_RESET,    OLIPHASE_LOCK_TIME_RESET, OLIPHASE_LOCK_GAIN_RESET,
      OLIPHASE_COUNT_RESET};
  for (unsigned address = 0; address < OLIPHASE_REGISTERS; address++)
    std::fprintf(model.records, "reset %u %u %u\n", address, bus.read(bus.context, address),
                 expected[address]);
}

// Power-up, every N, refused N before and in lock, a calibration and a relock that times out
void bring_up(Model& model, const oliphase_bus& bus) {
  bus.reset(bus.context, false);
  bus.wait(bus.context, SETTLE_CYCLES);
  reset_values(model, bus);

  for (unsigned n : BAD_DIVIDERS) {
    Call call(model, bus);
    oliphase_error error = oliphase_set_divider(&bus, n);
    call.record("set_divider", n, 0, oliphase_error_name(error), 0);
  }

  // The register block's own refusal, past the driver's check
  for (unsigned n : BAD_DIVIDERS) {
    Call call(model, bus);
    bus.write(bus.context, OLIPHASE_DIVIDER, static_cast<uint16_t>(n));
    call.record("bus_divider", n, 0, "ok", 0);
  }

  power_up(model, bus, OLIPHASE_N_MAX, LOCK_CYCLES);
  for (unsigned n = OLIPHASE_N_MIN; n <= OLIPHASE_N_MAX; n++) relock(model, bus, n, LOCK_CYCLES);
  for (unsigned n : BAD_DIVIDERS) relock(model, bus, n, LOCK_CYCLES);

  {
    Call call(model, bus);
    oliphase_status status{};
    oliphase_error error = oliphase_calibrate(&bus, LOCK_CYCLES, &status);
    call.record("calibrate", OLIPHASE_N_MAX, LOCK_CYCLES, oliphase_error_name(error),
                status.cause);
  }

  relock(model, bus, 12, SHORT_CYCLES);
}

std::vector<std::string> read_plan(const char* path) {
  std::vector<std::string> plan;
  FILE* file = std::fopen(path, "r");
  if (file == nullptr) stop("cannot open the plan");
  char line[256];
  while (std::fgets(line, sizeof line, file) != nullptr) {
    std::string text(line);
    while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
    if (!text.empty()) plan.push_back(text);
  }
  std::fclose(file);
  if (plan.empty()) stop("the plan is empty");
  return plan;
}

void run_case(Model& model, const oliphase_bus& bus, const std::string& line) {
  char scenario[64];
  unsigned n = 0;
  unsigned bound = 0;
  int got = std::sscanf(line.c_str(), "%63s %u %u", scenario, &n, &bound);
  std::fprintf(model.records, "case %d %s\n", model.case_id, scenario);
  if (got == 1 && std::strcmp(scenario, "bring_up") == 0) {
    bring_up(model, bus);
  } else if (got == 3 && std::strcmp(scenario, "power_up") == 0) {
    // a single power-up from reset, for a calibration that fails or a bound that is too short
    power_up(model, bus, n, bound);
  } else {
    stop("unknown plan line");
  }
  std::fprintf(model.records, "end %d\n", model.case_id);
  std::fflush(model.records);
}

}  // namespace

int main(int argc, char** argv) {
  VerilatedContext context;
  context.commandArgs(argc, argv);
  // Verilator hands plusargs back in one static buffer, so each is copied at once
  std::string plan_path = context.commandArgsPlusMatch("plan=");
  std::string records_path = context.commandArgsPlusMatch("records=");
  if (plan_path.empty() || records_path.empty()) stop("+plan= and +records= are needed");
  std::vector<std::string> plan = read_plan(plan_path.substr(std::strlen("+plan=")).c_str());

  Vmodel_bench bench(&context);
  Model model{&context, &bench, -1, 0, 0, nullptr};
  model.records = std::fopen(records_path.substr(std::strlen("+records=")).c_str(), "w");
  if (model.records == nullptr) stop("cannot open the records");
  svSetScope(svGetScopeFromName("TOP.model_bench"));
  oliphase_bus bus{bus_read, bus_write, bus_wait, bus_reset, &model};

  bench.tick = 0;
  bench.eval();
  for (const std::string& line : plan) {
    // Load the next case, held in reset until the driver releases it
    driver_reset(1);
    driver_request(OLIPHASE_STATUS, 0, 0);
    while (driver_case() < 0 || driver_case() == model.case_id) tick(model);
    model.case_id = driver_case();
    run_case(model, bus, line);
    driver_end_case();
    while (!context.gotFinish() && (driver_case() < 0 || driver_case() == model.case_id)) {
      model.bench->tick = !model.bench->tick;
      model.bench->eval();
    }
  }
  if (!context.gotFinish()) stop("the case file holds more cases than the plan");
  bench.final();
  std::fclose(model.records);
  return 0;
}

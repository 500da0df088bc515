// Harness of the real-number model, one tick for each event
#include "Vmodel_bench.h"
#include "verilated.h"

int main(int argc, char** argv) {
  VerilatedContext context;
  context.commandArgs(argc, argv);
  Vmodel_bench bench(&context);
  bench.tick = 0;
  bench.eval();
  while (!context.gotFinish()) {
    bench.tick = !bench.tick;
    bench.eval();
  }
  bench.final();
  return 0;
}

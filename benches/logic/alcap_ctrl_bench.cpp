// ==============================================================================
// alcap_ctrl_bench.cpp    alcap_ctrl against its reference sequence
// ==============================================================================

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <utility>
#include <vector>

#include <verilated.h>

#include "Valcap_ctrl_bench.h"
#include "sequence_model.h"

namespace {

constexpr int kLanes = 4;
constexpr int kReportedMismatches = 20;
constexpr long kRandomCycles = 400000;
constexpr uint64_t kRandomSeed = 20011;
const char* const kLaneNames[kLanes] = {"default", "short", "two", "one"};

// ------------------------------------------------------------------------------
// Lanes and cases
// ------------------------------------------------------------------------------

// Inputs of one lane for one CLK cycle. Every input is set in the low
// phase, and RESET_N may move again in the high phase, away from both edges.
struct Drive {
  bool reset_n = true;
  bool reset_n_high = true;
  bool settle = false;
  bool load = false;
  int code = 0;
};

struct Fall {
  long edge;
  std::string signal;
  bool operator==(const Fall& other) const { return edge == other.edge && signal == other.signal; }
};

struct Coverage {
  long rst_falls = 0;
  long fast_falls = 0;
  long loads_in_rst = 0;
  long loads_in_fast = 0;
  long settles_held = 0;
  long resets_in_fast = 0;
};

struct Lane {
  int index = 0;
  std::string name;
  long rst_cycles = 0;
  long fast_cycles = 0;
  long total() const { return rst_cycles + fast_cycles; }

  std::unique_ptr<SequenceModel> model;
  bool reset_n = true;
  long checks = 0;
  long failures = 0;
  std::vector<Fall> falls;
  Coverage coverage;
  long settle_run = 0;
};

struct Case {
  std::string name;
  std::function<long(const Lane&)> length;
  std::function<Drive(Lane&, long)> drive;
  std::function<std::vector<Fall>(const Lane&)> falls;  // empty function for random
};

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

class Bench {
 public:
  explicit Bench(VerilatedContext* context) : top_(new Valcap_ctrl_bench{context}) {
    top_->CLK = 0;
    top_->RESET_N = 0;
    top_->SETTLE = 0;
    top_->LOAD = 0;
    top_->CODE = 0;
    top_->eval();
    for (int index = 0; index < kLanes; ++index) {
      Lane& lane = lanes_[index];
      lane.index = index;
      lane.name = kLaneNames[index];
      lane.rst_cycles = top_->RST_CYCLES[index];
      lane.fast_cycles = top_->FAST_CYCLES[index];
    }
  }

  ~Bench() { top_->final(); }

  const Lane& lane(int index) const { return lanes_[index]; }

  long failures() const { return failures_; }

  void run(const Case& test) {
    case_name_ = test.name;
    timeline_ = static_cast<bool>(test.falls);
    long cycles = 0;
    for (Lane& lane : lanes_) {
      lane.model = std::make_unique<SequenceModel>(lane.rst_cycles, lane.fast_cycles);
      lane.reset_n = true;
      lane.checks = 0;
      lane.failures = 0;
      lane.falls.clear();
      lane.coverage = Coverage{};
      lane.settle_run = 0;
      cycles = std::max(cycles, test.length(lane));
    }

    for (long cycle = 0; cycle < cycles; ++cycle) {
      Drive drives[kLanes];
      for (Lane& lane : lanes_) {
        drives[lane.index] = cycle < test.length(lane) ? test.drive(lane, cycle) : Drive{};
      }
      step(cycle, drives);
    }

    if (timeline_) {
      for (Lane& lane : lanes_) compare_falls(lane, test.falls(lane));
    }
  }

  void report(const std::string& name) const {
    for (const Lane& lane : lanes_) {
      std::printf("%-20s %-8s %6ld %6ld %10ld %8ld\n", name.c_str(), lane.name.c_str(),
                  lane.rst_cycles, lane.fast_cycles, lane.checks, lane.failures);
    }
  }

  // a random case that never reached a part of the sequence has not tested it
  void require_coverage() {
    for (Lane& lane : lanes_) {
      const Coverage& seen = lane.coverage;
      std::vector<std::pair<const char*, long>> items = {
          {"RST falls", seen.rst_falls},           {"FAST falls", seen.fast_falls},
          {"loads during RST", seen.loads_in_rst}, {"SETTLE held past RST", seen.settles_held}};
      if (lane.fast_cycles > 1) {
        items.push_back({"loads during FAST", seen.loads_in_fast});
        items.push_back({"resets during FAST", seen.resets_in_fast});
      }
      for (const auto& [what, count] : items) {
        ++lane.checks;
        if (count == 0) {
          fail(lane, "random case never reached " + std::string(what));
        }
      }
      std::printf("coverage %-8s rst_falls %ld fast_falls %ld loads_in_rst %ld loads_in_fast %ld "
                  "settles_held %ld resets_in_fast %ld\n",
                  lane.name.c_str(), seen.rst_falls, seen.fast_falls, seen.loads_in_rst,
                  seen.loads_in_fast, seen.settles_held, seen.resets_in_fast);
    }
  }

 private:
  void step(long cycle, const Drive* drives) {
    // low phase
    for (Lane& lane : lanes_) {
      const Drive& drive = drives[lane.index];
      set_bit(top_->SETTLE, lane.index, drive.settle);
      set_bit(top_->LOAD, lane.index, drive.load);
      top_->CODE = (top_->CODE & ~(7u << (3 * lane.index))) | ((drive.code & 7u) << (3 * lane.index));
      set_reset_n(lane, drive.reset_n);
    }
    top_->eval();
    check_all(cycle, "low");

    // rising edge
    bool rst_before[kLanes];
    bool fast_before[kLanes];
    for (Lane& lane : lanes_) {
      rst_before[lane.index] = bit(top_->RST, lane.index);
      fast_before[lane.index] = bit(top_->FAST, lane.index);
      count_coverage(lane, drives[lane.index]);
    }
    top_->CLK = 1;
    top_->eval();
    for (Lane& lane : lanes_) {
      const Drive& drive = drives[lane.index];
      lane.model->clock(drive.settle, drive.load, drive.code);
      if (rst_before[lane.index] && !bit(top_->RST, lane.index)) {
        if (timeline_) lane.falls.push_back({cycle, "RST"});
        ++lane.coverage.rst_falls;
      }
      if (fast_before[lane.index] && !bit(top_->FAST, lane.index)) {
        if (timeline_) lane.falls.push_back({cycle, "FAST"});
        ++lane.coverage.fast_falls;
      }
    }
    check_all(cycle, "rise");

    // high phase
    for (Lane& lane : lanes_) set_reset_n(lane, drives[lane.index].reset_n_high);
    top_->eval();
    check_all(cycle, "high");

    // falling edge
    top_->CLK = 0;
    top_->eval();
    check_all(cycle, "fall");
  }

  void count_coverage(Lane& lane, const Drive& drive) {
    if (!lane.reset_n) return;
    SequenceModel& model = *lane.model;
    if (drive.load && model.rst()) ++lane.coverage.loads_in_rst;
    if (drive.load && !model.rst() && model.fast()) ++lane.coverage.loads_in_fast;
    lane.settle_run = drive.settle ? lane.settle_run + 1 : 0;
    if (lane.settle_run == lane.rst_cycles + 1) ++lane.coverage.settles_held;
  }

  void set_reset_n(Lane& lane, bool reset_n) {
    const SequenceModel& model = *lane.model;
    if (lane.reset_n && !reset_n && !model.rst() && model.fast()) ++lane.coverage.resets_in_fast;
    set_bit(top_->RESET_N, lane.index, reset_n);
    lane.reset_n = reset_n;
    lane.model->set_reset_n(reset_n);
  }

  void check_all(long cycle, const char* phase) {
    for (Lane& lane : lanes_) {
      const SequenceModel& model = *lane.model;
      const int tune = (top_->TUNE >> (3 * lane.index)) & 7;
      const bool rst = bit(top_->RST, lane.index);
      const bool fast = bit(top_->FAST, lane.index);
      ++lane.checks;
      if (tune != model.tune() || rst != model.rst() || fast != model.fast()) {
        char text[160];
        std::snprintf(text, sizeof text,
                      "cycle %ld %s: TUNE %d RST %d FAST %d, reference TUNE %d RST %d FAST %d",
                      cycle, phase, tune, rst, fast, model.tune(), model.rst(), model.fast());
        fail(lane, text);
      }
    }
  }

  void compare_falls(Lane& lane, const std::vector<Fall>& expected) {
    for (const Fall& fall : expected) {
      ++lane.checks;
      bool found = false;
      for (const Fall& seen : lane.falls) found = found || seen == fall;
      if (!found) fail(lane, lane_text("no fall of ", fall));
    }
    for (const Fall& seen : lane.falls) {
      bool listed = false;
      for (const Fall& fall : expected) listed = listed || seen == fall;
      if (!listed) {
        ++lane.checks;
        fail(lane, lane_text("unexpected fall of ", seen));
      }
    }
  }

  static std::string lane_text(const char* what, const Fall& fall) {
    return what + fall.signal + " at edge " + std::to_string(fall.edge);
  }

  void fail(Lane& lane, const std::string& text) {
    ++lane.failures;
    ++failures_;
    if (reported_ < kReportedMismatches) {
      std::printf("FAIL %s lane %s: %s\n", case_name_.c_str(), lane.name.c_str(), text.c_str());
      ++reported_;
    }
  }

  template <typename Word>
  static void set_bit(Word& word, int index, bool value) {
    word = value ? (word | (1u << index)) : (word & ~(1u << index));
  }

  template <typename Word>
  static bool bit(Word word, int index) {
    return (word >> index) & 1u;
  }

  std::unique_ptr<Valcap_ctrl_bench> top_;
  Lane lanes_[kLanes];
  std::string case_name_;
  bool timeline_ = false;
  long failures_ = 0;
  int reported_ = 0;
};

// ------------------------------------------------------------------------------
// Directed cases
// ------------------------------------------------------------------------------

// Every case starts with RESET_N low for three cycles, released in the
// high phase of cycle 2, so the sequence starts on edge 4.
constexpr long kPowerUpStart = 4;

Drive power_up_drive(long cycle) {
  Drive drive;
  drive.reset_n = cycle > 2;
  drive.reset_n_high = cycle >= 2;
  return drive;
}

std::vector<Fall> power_up_falls(const Lane& lane) {
  return {{kPowerUpStart + lane.rst_cycles, "RST"}, {kPowerUpStart + lane.total(), "FAST"}};
}

long idle_after_power_up(const Lane& lane) { return kPowerUpStart + lane.total() + 4; }

// an edge that samples RST low and FAST high, or the first edge after the
// sequence when FAST_CYCLES is 0
long fast_phase_edge(const Lane& lane, long start) {
  return start + lane.rst_cycles + std::max(1L, lane.fast_cycles / 2);
}

Case power_up() {
  return {"power_up",
          [](const Lane& lane) { return idle_after_power_up(lane) + 4; },
          [](Lane&, long cycle) { return power_up_drive(cycle); },
          power_up_falls};
}

Case settle_held() {
  auto start = [](const Lane& lane) { return idle_after_power_up(lane); };
  auto held = [](const Lane& lane) { return 2 * lane.rst_cycles + 5; };
  return {"settle_held",
          [=](const Lane& lane) { return start(lane) + held(lane) + lane.total() + 8; },
          [=](Lane& lane, long cycle) {
            Drive drive = power_up_drive(cycle);
            drive.settle = cycle >= start(lane) && cycle < start(lane) + held(lane);
            return drive;
          },
          [=](const Lane& lane) {
            std::vector<Fall> falls = power_up_falls(lane);
            const long last = start(lane) + held(lane) - 1;
            falls.push_back({last + lane.rst_cycles, "RST"});
            falls.push_back({last + lane.total(), "FAST"});
            return falls;
          }};
}

Case load_during_settle() {
  auto request = [](const Lane& lane) { return idle_after_power_up(lane); };
  auto first = [=](const Lane& lane) { return request(lane) + std::max(1L, lane.rst_cycles / 2); };
  auto second = [=](const Lane& lane) { return fast_phase_edge(lane, first(lane)); };
  return {"load_during_settle",
          [=](const Lane& lane) { return second(lane) + lane.total() + 8; },
          [=](Lane& lane, long cycle) {
            Drive drive = power_up_drive(cycle);
            drive.settle = cycle == request(lane);
            if (cycle == first(lane)) {
              drive.load = true;
              drive.code = 1;
            }
            if (cycle == second(lane)) {
              drive.load = true;
              drive.code = 6;
            }
            return drive;
          },
          [=](const Lane& lane) {
            std::vector<Fall> falls = power_up_falls(lane);
            falls.push_back({first(lane) + lane.rst_cycles, "RST"});
            if (lane.fast_cycles == 0) falls.push_back({first(lane) + lane.total(), "FAST"});
            falls.push_back({second(lane) + lane.rst_cycles, "RST"});
            falls.push_back({second(lane) + lane.total(), "FAST"});
            return falls;
          }};
}

Case load_while_recording() {
  auto single = [](const Lane& lane) { return idle_after_power_up(lane); };
  auto held = [=](const Lane& lane) { return single(lane) + lane.total() + 4; };
  auto joint = [=](const Lane& lane) { return held(lane) + 2 + lane.total() + 4; };
  return {"load_while_recording",
          [=](const Lane& lane) { return joint(lane) + lane.total() + 8; },
          [=](Lane& lane, long cycle) {
            Drive drive = power_up_drive(cycle);
            if (cycle == single(lane)) {
              drive.load = true;
              drive.code = 3;
            }
            if (cycle >= held(lane) && cycle < held(lane) + 3) {
              const int codes[3] = {5, 2, 7};
              drive.load = true;
              drive.code = codes[cycle - held(lane)];
            }
            if (cycle == joint(lane)) {
              drive.settle = true;
              drive.load = true;
              drive.code = 0;
            }
            return drive;
          },
          [=](const Lane& lane) {
            std::vector<Fall> falls = power_up_falls(lane);
            for (long start : {single(lane), held(lane) + 2, joint(lane)}) {
              falls.push_back({start + lane.rst_cycles, "RST"});
              falls.push_back({start + lane.total(), "FAST"});
            }
            return falls;
          }};
}

// RESET_N falls in the high phase during FAST and rises in a low phase two
// cycles later, while LOAD is held on the two synchroniser edges that follow
Case reset_during_fast() {
  auto load = [](const Lane& lane) { return idle_after_power_up(lane); };
  auto reset = [=](const Lane& lane) { return load(lane) + lane.rst_cycles + lane.fast_cycles / 2; };
  return {"reset_during_fast",
          [=](const Lane& lane) { return reset(lane) + 3 + lane.total() + 8; },
          [=](Lane& lane, long cycle) {
            Drive drive = power_up_drive(cycle);
            if (cycle == load(lane)) {
              drive.load = true;
              drive.code = 7;
            }
            const long low = reset(lane);
            drive.reset_n = drive.reset_n && !(cycle > low && cycle <= low + 1);
            drive.reset_n_high = drive.reset_n_high && !(cycle >= low && cycle <= low + 1);
            if (cycle == low + 2 || cycle == low + 3) {
              drive.load = true;
              drive.code = 2;
            }
            return drive;
          },
          [=](const Lane& lane) {
            std::vector<Fall> falls = power_up_falls(lane);
            falls.push_back({load(lane) + lane.rst_cycles, "RST"});
            if (lane.fast_cycles == 0) falls.push_back({load(lane) + lane.total(), "FAST"});
            falls.push_back({reset(lane) + 3 + lane.rst_cycles, "RST"});
            falls.push_back({reset(lane) + 3 + lane.total(), "FAST"});
            return falls;
          }};
}

// ------------------------------------------------------------------------------
// Random case
// ------------------------------------------------------------------------------

// Each lane draws its own requests: SETTLE runs, LOAD runs with random
// codes, both together, and RESET_N pulses that start and end in either
// phase. An event is drawn about once a sequence, so some sequences end
// and others are cut.
struct RandomLane {
  std::mt19937_64 generator;
  long settle_left = 0;
  long load_left = 0;
  long reset_half_cycles = 0;
  bool reset_in_high = false;
};

Case random_case(std::vector<RandomLane>& random_lanes) {
  return {"random",
          [](const Lane&) { return kRandomCycles; },
          [&random_lanes](Lane& lane, long cycle) {
            RandomLane& state = random_lanes[lane.index];
            auto& generator = state.generator;
            auto below = [&generator](long limit) {
              return static_cast<long>(generator() % static_cast<uint64_t>(limit));
            };

            Drive drive = power_up_drive(cycle);
            if (cycle > 3 && state.settle_left == 0 && state.load_left == 0 &&
                state.reset_half_cycles == 0 && below(lane.total() + 4) == 0) {
              const long kind = below(20);
              if (kind < 9) {
                state.settle_left = 1 + below(2 * lane.rst_cycles + 3);
              } else if (kind < 16) {
                state.load_left = 1 + below(3);
                if (kind == 15) state.settle_left = state.load_left;
              } else {
                state.reset_half_cycles = 1 + below(6);
                state.reset_in_high = below(2) == 1;
              }
            }

            if (state.settle_left > 0) {
              drive.settle = true;
              --state.settle_left;
            }
            if (state.load_left > 0) {
              drive.load = true;
              --state.load_left;
            }
            drive.code = static_cast<int>(below(8));

            if (state.reset_half_cycles > 0) {
              if (state.reset_in_high) {
                drive.reset_n_high = false;
                --state.reset_half_cycles;
                state.reset_in_high = false;
              } else {
                drive.reset_n = false;
                --state.reset_half_cycles;
                if (state.reset_half_cycles > 0) {
                  drive.reset_n_high = false;
                  --state.reset_half_cycles;
                }
              }
            }
            return drive;
          },
          nullptr};
}

}  // namespace

// ------------------------------------------------------------------------------
// Main
// ------------------------------------------------------------------------------

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->randReset(2);
  context->randSeed(7);
  context->commandArgs(argc, argv);

  Bench bench(context.get());

  std::printf("%-20s %-8s %6s %6s %10s %8s\n", "case", "lane", "rst", "fast", "checks", "failed");

  for (const Case& test : {power_up(), settle_held(), load_during_settle(), load_while_recording(),
                           reset_during_fast()}) {
    bench.run(test);
    bench.report(test.name);
  }

  std::vector<RandomLane> random_lanes(kLanes);
  for (int index = 0; index < kLanes; ++index) {
    random_lanes[index].generator.seed(kRandomSeed + index);
  }
  bench.run(random_case(random_lanes));
  bench.require_coverage();
  bench.report("random");

  std::printf("bench_failures = %ld\n", bench.failures());
  return 0;
}

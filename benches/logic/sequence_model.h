// ==============================================================================
// sequence_model.h    reference of the reset and settle sequence
// ==============================================================================

#pragma once

// The sequence is counted in CLK edges from its start. It starts on the
// second edge after RESET_N rises, and again on every later edge that
// samples SETTLE or LOAD high. RST is high until the RST_CYCLES-th edge
// after the start and FAST until FAST_CYCLES edges after that. While
// RESET_N is low both are high and TUNE holds the mid-code.
class SequenceModel {
 public:
  static constexpr int kMidCode = 4;

  SequenceModel(long rst_cycles, long fast_cycles)
      : rst_cycles_(rst_cycles), fast_cycles_(fast_cycles) {}

  void set_reset_n(bool reset_n) {
    if (!reset_n) {
      in_reset_ = true;
      edges_since_release_ = 0;
      edges_since_start_ = 0;
      tune_ = kMidCode;
    } else {
      in_reset_ = false;
    }
  }

  // one rising CLK edge with the inputs it samples
  void clock(bool settle, bool load, int code) {
    if (in_reset_) return;

    // synchroniser edges, which ignore the requests
    if (edges_since_release_ < 2) {
      ++edges_since_release_;
      edges_since_start_ = 0;
      return;
    }

    if (settle || load) {
      edges_since_start_ = 0;
      if (load) tune_ = code & 7;
    } else if (edges_since_start_ < rst_cycles_ + fast_cycles_) {
      ++edges_since_start_;
    }
  }

  int tune() const { return tune_; }
  bool rst() const { return in_reset_ || edges_since_release_ < 2 || edges_since_start_ < rst_cycles_; }
  bool fast() const {
    return in_reset_ || edges_since_release_ < 2 || edges_since_start_ < rst_cycles_ + fast_cycles_;
  }

 private:
  long rst_cycles_;
  long fast_cycles_;
  bool in_reset_ = true;
  int edges_since_release_ = 0;
  long edges_since_start_ = 0;
  int tune_ = kMidCode;
};

#include "taps.hpp"

namespace model {

void BitUseCheck::capture(int tap, int lag, int mc, bool counting) {
  const long edge = static_cast<long>(history_.size()) - 1;
  if (!counting) return;
  ++captures_;

  // One clk_logic edge between two captures: no bit skipped or used twice
  if (last_edge_[tap] >= 0 && edge != last_edge_[tap] + 1) ++violations_;
  last_edge_[tap] = edge;

  // The bit is the one tap 0 saw lag cycles before
  if (skip_[tap] > 0) {
    --skip_[tap];
    return;
  }
  const long source = edge - lag;
  if (source >= 0 && history_[source] != mc) ++violations_;
}

}  // namespace model

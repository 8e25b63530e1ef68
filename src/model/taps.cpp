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
    changed_[tap] = -1;
    return;
  }
  const long source = edge - lag;
  if (source < 0) return;
  const bool differs = history_[source] != mc;

  // A changed bit waiting for its partner
  const long first = changed_[tap];
  if (first >= 0 && (differs || edge - first > swap_span)) {
    changed_[tap] = -1;
    const long first_source = first - lag;
    const bool exchange = differs && edge - first <= swap_span && history_[source] != history_[first_source];
    const bool spaced = first - last_change_[tap] >= swap_gap;
    last_change_[tap] = first;
    if (exchange && spaced) {
      ++swaps_;
      last_change_[tap] = edge;
      return;
    }
    ++violations_;
  }
  if (differs) changed_[tap] = edge;
}

}  // namespace model

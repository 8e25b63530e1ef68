// Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace measure {

struct Waveform {
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  const std::vector<double>& time() const { return columns.front(); }
  const std::vector<double>& column(const std::string& name) const;
};

Waveform parse_wrdata(std::istream& input, const std::string& source);
Waveform read_wrdata(const std::string& path);

}  // namespace measure

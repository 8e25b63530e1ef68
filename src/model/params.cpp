#include "params.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

std::string trim(const std::string& text) {
  const auto begin = text.find_first_not_of(" \t\r");
  if (begin == std::string::npos) return "";
  const auto end = text.find_last_not_of(" \t\r");
  return text.substr(begin, end - begin + 1);
}

bool valid_name(const std::string& name) {
  if (name.empty()) return false;
  for (char c : name)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

}  // namespace

Params Params::read(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open the parameter file");
  std::stringstream text;
  text << file.rdbuf();
  return parse(text.str(), path);
}

Params Params::parse(const std::string& text, const std::string& origin) {
  Params params;
  params.origin_ = origin;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    const std::string where = origin + ":" + std::to_string(number) + ": ";

    // A comment containing the word placeholder marks the value as one
    std::string comment;
    const auto hash = line.find('#');
    if (hash != std::string::npos) {
      comment = line.substr(hash + 1);
      line = line.substr(0, hash);
    }
    line = trim(line);
    if (line.empty()) continue;

    const auto equals = line.find('=');
    if (equals == std::string::npos) throw std::runtime_error(where + "no '=' in '" + line + "'");
    const std::string name = trim(line.substr(0, equals));
    const std::string word = trim(line.substr(equals + 1));
    if (!valid_name(name)) throw std::runtime_error(where + "bad name '" + name + "'");
    if (params.values_.count(name)) throw std::runtime_error(where + name + " given twice");

    std::size_t used = 0;
    double value = 0;
    try {
      value = std::stod(word, &used);
    } catch (const std::exception&) {
      throw std::runtime_error(where + name + ": '" + word + "' is not a number");
    }
    if (used != word.size()) throw std::runtime_error(where + name + ": '" + word + "' is not a number");
    if (!std::isfinite(value)) throw std::runtime_error(where + name + " is not finite");
    params.values_[name] = value;
    if (comment.find("placeholder") != std::string::npos) params.placeholders_.insert(name);
  }
  return params;
}

double Params::get(const std::string& name) const {
  const auto found = values_.find(name);
  if (found == values_.end()) throw std::runtime_error(origin_ + ": " + name + " is missing");
  return found->second;
}

std::vector<std::string> Params::names_with_prefix(const std::string& prefix) const {
  std::vector<std::string> names;
  for (const auto& [name, value] : values_)
    if (name.compare(0, prefix.size(), prefix) == 0) names.push_back(name);
  return names;
}

void require_keys(const Params& params) {
  static const char* keys[] = {
      "fine_curve_coarse", "drift_ppm_per_c", "bias_startup_ns", "dco_startup_ns",
      "code_latency_ps", "divider_delay_tap0_ps", "divider_delay_tap1_ps", "divider_delay_tap2_ps",
      "divider_delay_tap3_ps", "divider_sync_ps", "retime_delay_ps", "saff_delay_ps",
      "saff_threshold_ps", "refbuf_delay_ps", "refbuf_logic_delay_ps", "clk_int_duty",
      "dco_white_fm", "dco_flicker_fm", "refbuf_jitter_fs", "saff_jitter_fs", "divider_jitter_fs"};
  for (const char* key : keys) params.get(key);
  for (int k = 0; k < 64; ++k)
    for (const char* fine : {"0", "512", "1023"}) params.get("f_c" + std::to_string(k) + "_" + fine);
  if (params.names_with_prefix("fine_curve_").size() < 3)
    throw std::runtime_error(params.origin() + ": the fine curve needs at least two fine_curve_<code> points");
  const double duty = params.get("clk_int_duty");
  if (duty <= 0.3 || duty >= 0.7) throw std::runtime_error(params.origin() + ": clk_int_duty must be a fraction near 0.5");
}

}  // namespace model

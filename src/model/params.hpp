// Parameter file of the loop model: name = value lines, # comments
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace model {

class Params {
 public:
  static Params read(const std::string& path);
  static Params parse(const std::string& text, const std::string& origin);

  double get(const std::string& name) const;
  bool has(const std::string& name) const { return values_.count(name) != 0; }
  std::vector<std::string> names_with_prefix(const std::string& prefix) const;
  const std::string& origin() const { return origin_; }

  // Keys whose values stand in until their bench exists
  bool placeholder(const std::string& name) const { return placeholders_.count(name) != 0; }

 private:
  std::map<std::string, double> values_;
  std::set<std::string> placeholders_;
  std::string origin_;
};

// Every key the model needs, so that a file is checked whole before a run
void require_keys(const Params& params);

}  // namespace model

// Scenarios of the loop model and their printed figures
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace model {

// Command line: SCENARIO --params FILE [--name value ...]
int run_model(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& error);

}  // namespace model

// Closed-loop figures from one ngspice wrdata file
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

int loopmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& error);

}  // namespace measure

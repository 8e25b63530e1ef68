#include <iostream>

#include "loopmeas.hpp"

int main(int argc, char** argv) {
  return measure::loopmeas(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}

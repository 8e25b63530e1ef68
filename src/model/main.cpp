#include <iostream>

#include "scenarios.hpp"

int main(int argc, char** argv) {
  return model::run_model(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}

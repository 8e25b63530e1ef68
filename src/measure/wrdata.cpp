#include "wrdata.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

std::vector<std::string> split_words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

bool parse_number(const std::string& word, double& value) {
  const char* begin = word.c_str();
  char* end = nullptr;
  errno = 0;
  value = std::strtod(begin, &end);
  return end != begin && *end == '\0' && errno == 0 && std::isfinite(value);
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const {
  for (std::size_t i = 0; i < names.size(); ++i)
    if (names[i] == name) return columns[i];

  std::string known;
  for (const auto& present : names) known += " " + present;
  throw std::runtime_error("no column '" + name + "' (columns:" + known + ")");
}

Waveform parse_wrdata(std::istream& input, const std::string& source) {
  Waveform wave;
  std::string line;

  // Header
  if (!std::getline(input, line)) throw std::runtime_error(source + ": empty file");
  wave.names = split_words(line);
  if (wave.names.size() < 2 || wave.names.front() != "time")
    throw std::runtime_error(source + ": first line is not a header starting with 'time' "
                             "(write it with wr_singlescale and wr_vecnames)");
  for (std::size_t i = 1; i < wave.names.size(); ++i)
    for (std::size_t j = 0; j < i; ++j)
      if (wave.names[i] == wave.names[j])
        throw std::runtime_error(source + ": column '" + wave.names[i] + "' appears twice");
  wave.columns.resize(wave.names.size());

  // Rows
  for (int number = 2; std::getline(input, line); ++number) {
    const auto words = split_words(line);
    if (words.empty()) continue;
    const std::string where = source + ":" + std::to_string(number) + ": ";
    if (words.size() != wave.names.size())
      throw std::runtime_error(where + "expected " + std::to_string(wave.names.size()) +
                               " values, found " + std::to_string(words.size()));

    for (std::size_t i = 0; i < words.size(); ++i) {
      double value;
      if (!parse_number(words[i], value))
        throw std::runtime_error(where + "'" + words[i] + "' is not a number");
      wave.columns[i].push_back(value);
    }

    // ngspice writes 8 digits unless numdgt is raised, so a long run can
    // print two time points alike. That is refused rather than guessed at.
    const auto& time = wave.columns.front();
    if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
      throw std::runtime_error(where + "time does not increase");
  }

  if (wave.time().size() < 2)
    throw std::runtime_error(source + ": fewer than two rows of data");
  return wave;
}

Waveform read_wrdata(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open");
  return parse_wrdata(file, path);
}

}  // namespace measure

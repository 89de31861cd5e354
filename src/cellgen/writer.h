#pragma once

#include <string>

#include "cell.h"
#include "template.h"

namespace em12t {

std::string planJson(const Template &tech, const Cell &cell);
std::string cellLef(const Template &tech, const Cell &cell);
std::string siteLef(const Template &tech);

// Writes through a temporary name so that a failed run leaves nothing behind.
void writeFile(const std::string &path, const std::string &content);

}  // namespace em12t

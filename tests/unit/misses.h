#pragma once

#include <fstream>
#include <string>

// A miss is listed as its test's name and the value it gives, one per line.
inline bool listedMiss(const std::string &test, const std::string &value) {
    std::ifstream misses(std::string(SOURCE_DIR) + "/tests/misses");
    std::string name, seen;
    while (misses >> name >> seen) {
        std::string rest;
        std::getline(misses, rest);
        if (name == test && seen == value) return true;
    }
    return false;
}

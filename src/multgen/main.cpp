#include "multiplier.h"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>

namespace fs = std::filesystem;
using namespace em12t::multgen;

namespace {

struct Options {
    int bits = 0;
    bool kit = false;
    bool counts = false;
    std::string tree_adder;  // empty: em12t_fatg_1, or the kit's fa_1 with --kit
    std::string out;
};

[[noreturn]] void usage(const std::string &why) {
    std::cerr << "em12t-multgen: " << why << "\n"
              << "usage: em12t-multgen --bits N [--kit | --tree-adder fatg|fa] [--out FILE] [--counts]\n";
    std::exit(2);
}

int whole_number(const std::string &word) {
    std::size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(word, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used == 0 || used != word.size())
        usage("--bits takes a whole number, not '" + word + "'");
    return value;
}

Options parse(int argc, char **argv) {
    Options options;
    bool have_bits = false;
    for (int index = 1; index < argc; ++index) {
        std::string word = argv[index];
        auto next = [&]() -> std::string {
            if (index + 1 >= argc)
                usage(word + " needs a value");
            return argv[++index];
        };
        if (word == "--bits") {
            options.bits = whole_number(next());
            have_bits = true;
        } else if (word == "--kit") {
            options.kit = true;
        } else if (word == "--tree-adder") {
            options.tree_adder = next();
        } else if (word == "--counts") {
            options.counts = true;
        } else if (word == "--out") {
            options.out = next();
        } else {
            usage("unknown argument '" + word + "'");
        }
    }
    if (!have_bits)
        usage("--bits is required");
    if (options.bits < 2 || options.bits > 64)
        usage("--bits must lie between 2 and 64, not " + std::to_string(options.bits));
    if (!options.tree_adder.empty()) {
        if (options.kit)
            usage("--tree-adder chooses an em12t adder; the kit tree always has sky130_fd_sc_hd__fa_1");
        try {
            em12t_cells(options.tree_adder);
        } catch (const std::invalid_argument &error) {
            usage(error.what());
        }
    }
    if (options.out.empty() && !options.counts)
        usage("give --out, --counts or both");
    return options;
}

}  // namespace

int main(int argc, char **argv) {
    Options options = parse(argc, argv);
    try {
        Multiplier multiplier = build(options.bits);
        CellSet cells = options.kit                  ? kit_cells()
                        : options.tree_adder.empty() ? em12t_cells()
                                                     : em12t_cells(options.tree_adder);
        // The Wallace variant (em12t_fa_1 in the tree) is named mult8_fa beside the TG-mult mult8.
        bool wallace = options.tree_adder == "fa";
        std::string module =
            "mult" + std::to_string(options.bits) + (options.kit ? "_kit" : "") + (wallace ? "_fa" : "");
        std::string command = "em12t-multgen --bits " + std::to_string(options.bits) + (options.kit ? " --kit" : "") +
                              (options.tree_adder.empty() ? "" : " --tree-adder " + options.tree_adder);

        if (options.counts)
            std::cout << count_table(multiplier, cells);
        if (!options.out.empty()) {
            std::string text = verilog(multiplier, cells, module, command);
            fs::path path(options.out);
            if (path.has_parent_path())
                fs::create_directories(path.parent_path());
            fs::path partial = path;
            partial += ".partial";
            {
                std::ofstream file(partial);
                file << text;
                if (!file.flush())
                    throw std::runtime_error("cannot write " + partial.string());
            }
            fs::rename(partial, path);
        }
    } catch (const std::exception &error) {
        std::cerr << "em12t-multgen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

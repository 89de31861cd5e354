#include "char.h"

#include <atomic>
#include <cstdlib>
#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <numeric>
#include <regex>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;
using namespace em12t::character;

namespace {

struct Options {
    std::string settings = "benches/char.toml";
    std::string netlists = "build/extracted";
    std::vector<std::string> lef_dirs;
    std::string functional;             // folder of CELL.v; empty: no Verilog
    std::string library = "em12t";
    std::string lib_dir = "build/lib";
    std::string verilog_dir = "build/verilog";
    std::string work = "build/char";
    std::vector<std::string> corners;
    unsigned jobs = 0;
    std::vector<std::string> cells;
};

[[noreturn]] void usage(const std::string &why) {
    std::cerr << "em12t-char: " << why << "\n"
              << "usage: em12t-char [--settings FILE] [--netlists DIR] [--lef DIR]... [--verilog DIR] [--library NAME]\n"
              << "                  [--lib-dir DIR] [--verilog-dir DIR] [--work DIR] [--corner NAME]... [--jobs N] CELL...\n";
    std::exit(2);
}

Options parse(int argc, char **argv) {
    Options options;
    for (int index = 1; index < argc; ++index) {
        std::string word = argv[index];
        auto next = [&]() -> std::string {
            if (index + 1 >= argc)
                usage(word + " needs a value");
            return argv[++index];
        };
        if (word == "--settings") options.settings = next();
        else if (word == "--netlists") options.netlists = next();
        else if (word == "--lef") options.lef_dirs.push_back(next());
        else if (word == "--verilog") options.functional = next();
        else if (word == "--library") options.library = next();
        else if (word == "--lib-dir") options.lib_dir = next();
        else if (word == "--verilog-dir") options.verilog_dir = next();
        else if (word == "--work") options.work = next();
        else if (word == "--corner") options.corners.push_back(next());
        else if (word == "--jobs") {
            std::string text = next();
            char *end = nullptr;
            long jobs = std::strtol(text.c_str(), &end, 10);
            if (*end != '\0' || jobs < 1)
                usage("--jobs needs a positive whole number");
            options.jobs = static_cast<unsigned>(jobs);
        } else if (word.rfind("--", 0) == 0) usage("unknown option " + word);
        else options.cells.push_back(word);
    }
    if (options.cells.empty())
        usage("no cells");
    if (options.jobs == 0)
        options.jobs = std::max(1u, std::thread::hardware_concurrency());
    return options;
}

std::string slurp(const fs::path &path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path.string() + ": cannot read");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// The cell's area from its LEF: CELL.lef in a folder, or its MACRO in a library file.
double area(const std::string &cell, const std::vector<std::string> &places) {
    std::regex size(R"(SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+))");
    for (const auto &place : places) {
        fs::path path = fs::is_directory(place) ? fs::path(place) / (cell + ".lef") : fs::path(place);
        if (!fs::exists(path))
            continue;
        std::string text = slurp(path);
        auto start = text.find("MACRO " + cell + "\n");
        if (start == std::string::npos)
            continue;
        auto end = text.find("END " + cell, start);
        std::string macro = text.substr(start, end == std::string::npos ? std::string::npos : end - start);
        std::smatch found;
        if (!std::regex_search(macro, found, size))
            throw std::runtime_error(path.string() + ": MACRO " + cell + " has no SIZE");
        return std::stod(found[1]) * std::stod(found[2]);
    }
    throw std::runtime_error(cell + ": no MACRO in the --lef folders and files");
}

// One ngspice run in the deck's folder, with its output in the log. ngspice's own init sets two
// OpenMP threads whatever OMP_NUM_THREADS says, so the folder's .spiceinit sets one: two-thread runs
// on as many cores as runs spun for minutes in libgomp.
int ngspice(const fs::path &deck, const fs::path &log) {
    std::ofstream(deck.parent_path() / ".spiceinit") << "set num_threads=1\n";
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, deck.parent_path().c_str());
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);
    std::vector<std::string> environment;
    for (char **entry = environ; *entry; ++entry)
        if (std::string(*entry).rfind("OMP_NUM_THREADS=", 0) != 0)
            environment.emplace_back(*entry);
    environment.emplace_back("OMP_NUM_THREADS=1");
    std::vector<char *> variables;
    for (auto &entry : environment)
        variables.push_back(entry.data());
    variables.push_back(nullptr);
    std::string program = "ngspice", batch = "-b", path = deck.string();
    char *arguments[] = {program.data(), batch.data(), path.data(), nullptr};
    pid_t child = 0;
    int status = posix_spawnp(&child, "ngspice", &actions, nullptr, arguments, variables.data());
    posix_spawn_file_actions_destroy(&actions);
    if (status != 0)
        return -1;
    if (waitpid(child, &status, 0) != child)
        return -1;
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

}  // namespace

int main(int argc, char **argv) {
    Options options = parse(argc, argv);

    // Nothing stale may stand beside a failed run, whatever stops it.
    std::vector<fs::path> written;
    std::error_code ignored;
    if (fs::is_directory(options.lib_dir))
        for (const auto &entry : fs::directory_iterator(options.lib_dir))
            if (entry.path().extension() == ".lib" && entry.path().filename().string().rfind(options.library + "__", 0) == 0)
                written.push_back(entry.path());
    if (!options.functional.empty())
        for (const auto &cell : options.cells)
            written.push_back(fs::path(options.verilog_dir) / (cell + ".v"));
    for (const auto &path : written)
        fs::remove(path, ignored);

    std::vector<Corner> corners;
    Settings settings;
    std::vector<Cell> cells;
    try {
        settings = read_settings(options.settings);
        for (const auto &corner : settings.corners)
            if (options.corners.empty() ||
                std::find(options.corners.begin(), options.corners.end(), corner.name) != options.corners.end())
                corners.push_back(corner);
        for (const auto &name : options.corners)
            if (std::none_of(corners.begin(), corners.end(), [&](const Corner &corner) { return corner.name == name; }))
                throw std::runtime_error("corner " + name + " is not in " + options.settings);
        if (corners.empty())
            throw std::runtime_error("no corner to characterise");
        for (const auto &name : options.cells) {
            fs::path netlist = fs::path(options.netlists) / (name + ".spice");
            Cell cell = read_cell(netlist.string(), name, settings);
            cell.area = area(name, options.lef_dirs);
            cells.push_back(cell);
        }
    } catch (const std::exception &error) {
        std::cerr << "em12t-char: " << error.what() << "\n";
        return 1;
    }

    for (const auto &corner : corners)
        written.push_back(fs::path(options.lib_dir) / (options.library + "__" + corner.name + ".lib"));

    struct Job {
        const Cell *cell;
        const Corner *corner;
    };
    std::vector<Job> jobs;
    for (const auto &corner : corners)
        for (const auto &cell : cells)
            jobs.push_back({&cell, &corner});
    // Longest first, by side states times devices, so that no large cell starts last.
    std::vector<size_t> weight;
    try {
        for (const auto &job : jobs)
            weight.push_back(side_states(*job.cell).size() * std::max<size_t>(1, job.cell->devices));
    } catch (const std::exception &error) {
        std::cerr << "em12t-char: " << error.what() << "\nem12t-char: nothing written\n";
        return 1;
    }
    std::vector<size_t> order(jobs.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return weight[a] > weight[b]; });
    std::vector<Job> sorted;
    for (size_t index : order)
        sorted.push_back(jobs[index]);
    jobs = sorted;
    std::vector<std::optional<Characterised>> done(jobs.size());
    std::vector<std::string> errors;
    std::mutex guard;
    std::atomic<size_t> next{0};
    auto work = [&]() {
        for (size_t index; (index = next++) < jobs.size();) {
            const Cell &cell = *jobs[index].cell;
            const Corner &corner = *jobs[index].corner;
            try {
                fs::path folder = fs::path(options.work) / cell.name / corner.name;
                fs::create_directories(folder);
                fs::path netlist = fs::absolute(fs::path(options.netlists) / (cell.name + ".spice"));
                Deck deck = write_deck(cell, corner, settings, netlist.string());
                std::ofstream(folder / "deck.sp") << deck.text;
                int status = ngspice(fs::absolute(folder / "deck.sp"), fs::absolute(folder / "ngspice.log"));
                if (status != 0)
                    throw std::runtime_error("ngspice exited with status " + std::to_string(status) + " (" +
                                             (folder / "ngspice.log").string() + ")");
                auto measures = read_measures(slurp(folder / "ngspice.log"), deck.names);
                done[index] = gather(cell, corner, settings, measures);
                std::lock_guard<std::mutex> lock(guard);
                std::cout << cell.name << " at " << corner.name << ": " << deck.names.size() << " measures\n";
            } catch (const std::exception &error) {
                std::lock_guard<std::mutex> lock(guard);
                errors.push_back(cell.name + " at " + corner.name + ": " + error.what());
            }
        }
    };
    std::vector<std::thread> threads;
    for (unsigned worker = 0; worker < std::min<size_t>(options.jobs, jobs.size()); ++worker)
        threads.emplace_back(work);
    for (auto &thread : threads)
        thread.join();
    if (!errors.empty()) {
        for (const auto &error : errors)
            std::cerr << "em12t-char: " << error << "\n";
        std::cerr << "em12t-char: nothing written\n";
        return 1;
    }

    try {
        std::map<std::string, std::string> files;
        for (const auto &corner : corners) {
            std::vector<Characterised> here;
            for (size_t index = 0; index < jobs.size(); ++index)
                if (jobs[index].corner->name == corner.name)
                    here.push_back(*done[index]);
            std::string library = options.library + "__" + corner.name;
            files[(fs::path(options.lib_dir) / (library + ".lib")).string()] = liberty(here, corner, settings, library);
        }
        if (!options.functional.empty()) {
            const Corner &typical = corners.front();
            for (size_t index = 0; index < jobs.size(); ++index) {
                if (jobs[index].corner->name != typical.name)
                    continue;
                const auto &cell = *jobs[index].cell;
                std::string functional = slurp(fs::path(options.functional) / (cell.name + ".v"));
                files[(fs::path(options.verilog_dir) / (cell.name + ".v")).string()] =
                    verilog(functional, *done[index], settings);
            }
        }
        for (const auto &[path, text] : files) {
            fs::create_directories(fs::path(path).parent_path());
            std::ofstream(path) << text;
            std::cout << "wrote " << path << "\n";
        }
    } catch (const std::exception &error) {
        for (const auto &path : written)
            fs::remove(path);
        std::cerr << "em12t-char: " << error.what() << "\nem12t-char: nothing written\n";
        return 1;
    }
    return 0;
}

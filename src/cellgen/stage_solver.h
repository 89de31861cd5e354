#pragma once

#include <optional>
#include <string>
#include <type_traits>

#include <z3++.h>

#include "placer.h"

namespace em12t {

enum class Answer { Sat, Unsat, Undecided };

// A z3 solver or optimizer for one stage of the placer. Each phase of the stage has an rlimit
// shared by all of its checks: z3 counts resources per context, so each stage run gets a context
// of its own and every check gets what is left of its phase's budget.
template <class Engine>
class StageSolver {
public:
    StageSolver(const Template &tech, std::string phase, unsigned limit)
        : phase_(std::move(phase)), limit_(limit), seeded_(seed(tech)), engine_(make(context_)) {}

    z3::context &context() { return context_; }
    Engine &engine() { return engine_; }
    void add(const z3::expr &fact) { engine_.add(fact); }
    z3::expr fresh(const std::string &prefix) {
        return context_.bool_const((prefix + "_" + std::to_string(fresh_++)).c_str());
    }

    // A phase starts its own budget; the count used so far stays with the earlier phase.
    void startPhase(std::string phase, unsigned limit) {
        phase_ = std::move(phase);
        limit_ = limit;
        phaseStart_ = used_;
        phaseChecks_ = 0;
    }

    // A new problem in the same context and budget, for the next width.
    void restart() {
        engine_ = make(context_);
        model_.reset();
    }

    // Throws PlacerError when the answer is unknown.
    bool check() { return decided(run(z3::expr_vector(context_))); }
    bool checkUnder(const z3::expr &condition) { return decided(ask(condition)); }

    // Asks with condition assumed through a guard literal, so that an unsat answer leaves the
    // problem as it was. An exhausted budget answers Undecided without a check.
    Answer ask(const z3::expr &condition) {
        if (exhausted()) return Answer::Undecided;
        z3::expr guard = fresh("guard");
        engine_.add(z3::implies(guard, condition));
        z3::expr_vector assumptions(context_);
        assumptions.push_back(guard);
        return run(assumptions);
    }

    bool isTrue(const z3::expr &expression) const { return model_->eval(expression, true).is_true(); }
    int checks() const { return phaseChecks_; }
    unsigned long long phaseUsed() const { return used_ - phaseStart_; }

private:
    static bool seed(const Template &tech) {
        z3::set_param("smt.random_seed", static_cast<int>(tech.solverSeed));
        z3::set_param("sat.random_seed", static_cast<int>(tech.solverSeed));
        return true;
    }

    // Pure Boolean and pseudo-Boolean problems go to z3's SAT core, which handles cardinality
    // and weighted sums natively.
    static Engine make(z3::context &context) {
        if constexpr (std::is_same_v<Engine, z3::solver>) return z3::solver(context, "QF_FD");
        else return Engine(context);
    }

    bool exhausted() const { return phaseUsed() >= limit_; }

    Answer run(const z3::expr_vector &assumptions) {
        if (exhausted()) return Answer::Undecided;
        z3::params parameters(context_);
        parameters.set("rlimit", static_cast<unsigned>(limit_ - phaseUsed()));
        engine_.set(parameters);
        z3::check_result result = assumptions.empty() ? engine_.check() : engine_.check(assumptions);
        ++phaseChecks_;
        z3::stats statistics = engine_.statistics();
        for (unsigned i = 0; i < statistics.size(); ++i)
            if (statistics.key(i) == "rlimit count")
                used_ = statistics.is_uint(i) ? statistics.uint_value(i)
                                              : static_cast<unsigned long long>(statistics.double_value(i));
        if (result == z3::sat) model_ = engine_.get_model();
        return result == z3::sat ? Answer::Sat : result == z3::unsat ? Answer::Unsat : Answer::Undecided;
    }

    bool decided(Answer answer) const {
        if (answer == Answer::Undecided)
            throw PlacerError(phase_ + " undecided after " + std::to_string(phaseChecks_) + " checks, with " +
                              std::to_string(phaseUsed()) + " of its rlimit of " + std::to_string(limit_) + " used");
        return answer == Answer::Sat;
    }

    std::string phase_;
    unsigned long long limit_;
    unsigned long long used_ = 0, phaseStart_ = 0;
    int phaseChecks_ = 0;
    int fresh_ = 0;
    bool seeded_;                                 // before the context, which reads the seeds
    z3::context context_;
    Engine engine_;
    std::optional<z3::model> model_;
};

}  // namespace em12t

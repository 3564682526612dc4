// Helpers shared by the kernel translation units (kernels.cpp, reduce.cpp). No tcl.h here.
#pragma once

#include "kernels.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

namespace wovel {

template <typename... Parts>
std::string concat(const Parts&... parts) {
    std::ostringstream out;
    out.precision(17);
    (out << ... << parts);
    return out.str();
}

// |to - from| / |to| (0 when equal, inf when to = 0): the automatic order's change between q and q+1.
inline double relChange(double from, double to) {
    if (to == from) return 0.0;
    if (to == 0.0) return std::numeric_limits<double>::infinity();
    return std::abs(to - from) / std::abs(to);
}

// The first time a normalised step response y(t) reaches `level`: the first point at or above
// it on a log grid from t0 to t1, then bisection to 1e-15 relative (0 if y(0) is already there).
// A response that never gets there is an error naming the port.
inline double firstCrossing(const std::function<double(double)>& y, double level, double t0, double t1,
                            int pointsPerDecade, int port) {
    if (y(0.0) >= level) return 0.0;
    const int steps = std::max(1, static_cast<int>(std::ceil(pointsPerDecade * std::log10(t1 / t0))));
    double lo = 0.0, hi = 0.0;
    bool found = false;
    for (int s = 0; s <= steps && !found; ++s) {
        const double t = t0 * std::pow(t1 / t0, static_cast<double>(s) / steps);
        if (y(t) >= level) {
            hi = t;
            found = true;
        } else {
            lo = t;
        }
    }
    if (!found) throw KernelError("SINGULAR", concat("step metrics: port ", port, " never reaches ", 100 * level, " %"));
    for (int it = 0; it < 200 && hi - lo > 1e-15 * hi; ++it) {
        const double mid = 0.5 * (lo + hi);
        (y(mid) >= level ? hi : lo) = mid;
    }
    return hi;
}

// The automatic order: q grows one block at a time until no sink's 50 % delay or 20-80 % slew
// moves by tol or more between q and q + 1 (a quiet port's 0 does not move). evaluate(q) grows
// the Krylov space to q blocks and returns that model; metricsOf and sizeOf read it. Every q
// tried goes into `steps`; returns the model at the chosen q, or ORDER past maxQ.
template <typename Evaluate, typename MetricsOf, typename SizeOf>
auto chooseOrder(int maxQ, double tol, int ports, int driver, Evaluate evaluate, MetricsOf metricsOf, SizeOf sizeOf,
                 std::vector<OrderStep>& steps, int& chosenQ, double& lastChange) {
    auto here = evaluate(1);
    for (int q = 1; q <= maxQ; ++q) {
        auto next = evaluate(q + 1);
        const StepMetrics& a = metricsOf(here);
        const StepMetrics& b = metricsOf(next);
        OrderStep step;
        step.q = q;
        step.size = sizeOf(here);
        for (int p = 0; p < ports; ++p) {
            if (p == driver) continue;
            step.delayChange = std::max(step.delayChange, relChange(a.delay[static_cast<size_t>(p)], b.delay[static_cast<size_t>(p)]));
            step.slewChange = std::max(step.slewChange, relChange(a.slew[static_cast<size_t>(p)], b.slew[static_cast<size_t>(p)]));
        }
        steps.push_back(step);
        if (std::max(step.delayChange, step.slewChange) < tol) {
            chosenQ = q;
            lastChange = std::max(step.delayChange, step.slewChange);
            return here;
        }
        here = std::move(next);
    }
    const OrderStep& last = steps.back();
    throw KernelError("ORDER", concat("the order did not settle: between q = ", last.q, " and ", last.q + 1,
                                      " a sink's delay or slew still changed by ",
                                      std::max(last.delayChange, last.slewChange), " (-tol ", tol,
                                      "); give -order or a larger -tol"));
}

inline double maxAbs(const Eigen::MatrixXd& m) { return m.size() ? m.cwiseAbs().maxCoeff() : 0.0; }

inline Eigen::MatrixXd portIncidence(int nnodes, const std::vector<int>& ports) {
    Eigen::MatrixXd b = Eigen::MatrixXd::Zero(nnodes, static_cast<Eigen::Index>(ports.size()));
    for (size_t k = 0; k < ports.size(); ++k) b(ports[k], static_cast<Eigen::Index>(k)) = 1.0;
    return b;
}

// Symmetric stamps of two-terminal elements (conductance 1/value or the value itself).
Eigen::SparseMatrix<double> assemble(const Network& net, const std::vector<Element>& elements,
                                     bool asConductance);

}  // namespace wovel

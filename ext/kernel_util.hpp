// Helpers shared by the kernel translation units (kernels.cpp, reduce.cpp). No tcl.h here.
#pragma once

#include "kernels.hpp"

#include <cmath>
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

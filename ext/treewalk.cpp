// Moments of an RC tree by the O(n) path walk:
//   m_j(v) = m_j(parent) - R(parent,v) * sum_{k in subtree(v)} C_k m_{j-1}(k), m_0 = 1,
// with the driver behind rdrive as the root's parent. It shares no code with the MNA kernels
// (no matrix, no solver), so it can catch an assembly or solver fault there. Only grounded
// capacitors on a resistor tree.
#include "reader_util.hpp"

#include <cmath>

namespace wovel {

std::vector<std::vector<double>> treeMoments(const Net& net, int order, double rdrive) {
    if (order < 0 || order > 200) throw KernelError("ORDER", "K must be 0..200");
    if (!(rdrive >= 0.0) || !std::isfinite(rdrive)) throw KernelError("BADARG", "rdrive must be finite and >= 0");
    const Network& nw = net.network;
    const int n = nw.nnodes;
    if (!nw.inductors.empty())
        inputError(net.file, net.inductorLine.front(), "tree walk: inductor '" + net.inductorName.front() +
                                                           "', not an RC tree", "TREE");
    if (!nw.vccs.empty())
        inputError(net.file, net.vccsLine.front(), "tree walk: controlled source, not an RC tree", "TREE");
    auto where = [&](int line) { return line; };
    // Adjacency in compressed rows.
    std::vector<int> start(static_cast<size_t>(n) + 1, 0);
    for (size_t k = 0; k < nw.resistors.size(); ++k) {
        const Element& e = nw.resistors[k];
        if (e.nodeA < 0 || e.nodeB < 0)
            inputError(net.file, where(net.resistorLine[k]), "tree walk: resistor to ground, not a tree", "TREE");
        ++start[static_cast<size_t>(e.nodeA) + 1];
        ++start[static_cast<size_t>(e.nodeB) + 1];
    }
    for (int i = 0; i < n; ++i) start[static_cast<size_t>(i) + 1] += start[static_cast<size_t>(i)];
    std::vector<int> fill(start.begin(), start.end() - 1);
    std::vector<int> nbr(static_cast<size_t>(start.back()));
    std::vector<int> via(static_cast<size_t>(start.back()));
    for (size_t k = 0; k < nw.resistors.size(); ++k) {
        const Element& e = nw.resistors[k];
        nbr[static_cast<size_t>(fill[static_cast<size_t>(e.nodeA)])] = e.nodeB;
        via[static_cast<size_t>(fill[static_cast<size_t>(e.nodeA)]++)] = static_cast<int>(k);
        nbr[static_cast<size_t>(fill[static_cast<size_t>(e.nodeB)])] = e.nodeA;
        via[static_cast<size_t>(fill[static_cast<size_t>(e.nodeB)]++)] = static_cast<int>(k);
    }
    std::vector<double> cap(static_cast<size_t>(n), 0.0);
    for (size_t k = 0; k < nw.capacitors.size(); ++k) {
        const Element& e = nw.capacitors[k];
        if (e.nodeA >= 0 && e.nodeB >= 0)
            inputError(net.file, net.capacitorLine[k], "tree walk: capacitor between '" +
                                                           net.nodeNames[static_cast<size_t>(e.nodeA)] + "' and '" +
                                                           net.nodeNames[static_cast<size_t>(e.nodeB)] +
                                                           "', not a grounded capacitor", "TREE");
        cap[static_cast<size_t>(e.nodeA >= 0 ? e.nodeA : e.nodeB)] += e.value;
    }
    // Breadth-first order from the driver; a second visit means a resistor loop.
    std::vector<int> parent(static_cast<size_t>(n), -2), viaRes(static_cast<size_t>(n), -1), order_;
    std::vector<double> rpar(static_cast<size_t>(n), 0.0);
    order_.reserve(static_cast<size_t>(n));
    parent[static_cast<size_t>(net.driver)] = -1;
    rpar[static_cast<size_t>(net.driver)] = rdrive;
    order_.push_back(net.driver);
    for (size_t i = 0; i < order_.size(); ++i) {
        const int v = order_[i];
        for (int k = start[static_cast<size_t>(v)]; k < start[static_cast<size_t>(v) + 1]; ++k) {
            const int u = nbr[static_cast<size_t>(k)];
            const int r = via[static_cast<size_t>(k)];
            if (r == viaRes[static_cast<size_t>(v)]) continue;
            if (parent[static_cast<size_t>(u)] != -2)
                inputError(net.file, net.resistorLine[static_cast<size_t>(r)],
                           "tree walk: resistor loop through '" + net.nodeNames[static_cast<size_t>(u)] + "', not a tree",
                           "TREE");
            parent[static_cast<size_t>(u)] = v;
            viaRes[static_cast<size_t>(u)] = r;
            rpar[static_cast<size_t>(u)] = nw.resistors[static_cast<size_t>(r)].value;
            order_.push_back(u);
        }
    }
    if (static_cast<int>(order_.size()) != n)
        throw KernelError("TREE", "tree walk: not every node is reached from the driver");
    std::vector<std::vector<double>> m(static_cast<size_t>(order) + 1, std::vector<double>(static_cast<size_t>(n), 0.0));
    std::fill(m[0].begin(), m[0].end(), 1.0);
    std::vector<double> down(static_cast<size_t>(n));
    for (int j = 1; j <= order; ++j) {
        // Subtree sums of C_k m_{j-1}(k), leaves first.
        for (int i = 0; i < n; ++i) down[static_cast<size_t>(i)] = cap[static_cast<size_t>(i)] * m[static_cast<size_t>(j) - 1][static_cast<size_t>(i)];
        for (size_t i = order_.size(); i-- > 1;) {
            const int v = order_[i];
            down[static_cast<size_t>(parent[static_cast<size_t>(v)])] += down[static_cast<size_t>(v)];
        }
        for (const int v : order_) {
            const int p = parent[static_cast<size_t>(v)];
            const double base = p < 0 ? 0.0 : m[static_cast<size_t>(j)][static_cast<size_t>(p)];
            m[static_cast<size_t>(j)][static_cast<size_t>(v)] = base - rpar[static_cast<size_t>(v)] * down[static_cast<size_t>(v)];
        }
    }
    std::vector<std::vector<double>> out;
    for (int p : nw.ports) {
        std::vector<double> row;
        for (int j = 0; j <= order; ++j) row.push_back(m[static_cast<size_t>(j)][static_cast<size_t>(p)]);
        out.push_back(std::move(row));
    }
    return out;
}

}  // namespace wovel

// Moments and PRIMA reduction of an RC net driven at one port, on one sparse factorisation.
//
// The Krylov space of PRIMA at s0 = 0 is the same for every resistive termination of the ports
// (Woodbury: (G + B D B^T)^-1 B spans what (G + B D' B^T)^-1 B spans, and so on block by
// block), so it is built on the system the report needs anyway: G + e_d e_d^T / R_d behind a
// driver resistance, or the Dirichlet problem (driver node held, G restricted to the other
// nodes) for an ideal step. That one factorisation gives the Krylov blocks and the original's
// moments. For the Dirichlet case the inverse misses only the direction h of the DC solution
// (h_d = 1), which is the driver's own first Krylov vector, so the spaces agree.
#include "kernel_util.hpp"

#include <Eigen/Eigenvalues>
#include <Eigen/OrderingMethods>
#include <Eigen/SparseCholesky>
#include <Eigen/SparseLU>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <functional>
#include <initializer_list>
#include <limits>
#include <memory>
#include <numeric>

namespace wovel {

using Eigen::MatrixXd;
using Eigen::VectorXd;
using SpMat = Eigen::SparseMatrix<double>;

namespace {
// Union-find over the two-terminal elements of `lists` (ground is node nnodes); every entry
// ends as its component's root.
std::vector<int> componentsOf(const Network& net, std::initializer_list<const std::vector<Element>*> lists) {
    const int n = net.nnodes;
    std::vector<int> parent(static_cast<size_t>(n) + 1);
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](int x) {
        while (parent[static_cast<size_t>(x)] != x) {
            parent[static_cast<size_t>(x)] = parent[static_cast<size_t>(parent[static_cast<size_t>(x)])];
            x = parent[static_cast<size_t>(x)];
        }
        return x;
    };
    for (const std::vector<Element>* list : lists) {
        for (const Element& e : *list) {
            const int a = find(e.nodeA < 0 ? n : e.nodeA);
            const int b = find(e.nodeB < 0 ? n : e.nodeB);
            if (a != b) parent[static_cast<size_t>(a)] = b;
        }
    }
    for (int i = 0; i <= n; ++i) parent[static_cast<size_t>(i)] = find(i);
    return parent;
}
}  // namespace

std::vector<int> resistorComponents(const Network& net) { return componentsOf(net, {&net.resistors}); }

std::vector<int> dcComponents(const Network& net) { return componentsOf(net, {&net.resistors, &net.inductors}); }

void checkResistivePaths(const Network& net, int driverNode) {
    const std::vector<int> component = resistorComponents(net);
    const int n = net.nnodes;
    const int drv = component[static_cast<size_t>(driverNode)], gnd = component[static_cast<size_t>(n)];
    for (int i = 0; i < n; ++i) {
        const int r = component[static_cast<size_t>(i)];
        if (r != drv && r != gnd)
            throw KernelError("SINGULAR", concat("node ", i, " has no resistor path to the driver (node ",
                                                 driverNode, ") or to ground: G is singular"));
    }
}

namespace {

// Fill-reducing ordering for LDL^T: a net whose resistors form a forest (chains, trees: most
// nets) is eliminated leaves first, in reverse breadth-first order, which makes no fill at
// all; anything with a loop goes to AMD. On a 1e6-node chain AMD's analysis took 290 ms of a
// 1.8 s run. Eigen's ordering functors return the inverse permutation: the elimination order.
template <typename StorageIndex>
struct ForestOrAmdOrdering {
    using PermutationType = Eigen::PermutationMatrix<Eigen::Dynamic, Eigen::Dynamic, StorageIndex>;
    template <typename MatrixType>
    void operator()(const MatrixType& mat, PermutationType& perm) {
        const Eigen::Index n = mat.rows();
        Eigen::Index offDiagonal = 0;
        for (Eigen::Index col = 0; col < mat.outerSize(); ++col)
            for (typename MatrixType::InnerIterator it(mat, col); it; ++it) offDiagonal += it.row() != col;
        std::vector<StorageIndex> order;
        order.reserve(static_cast<size_t>(n));
        std::vector<char> seen(static_cast<size_t>(n), 0);
        Eigen::Index components = 0;
        for (Eigen::Index root = 0; root < n; ++root) {
            if (seen[static_cast<size_t>(root)]) continue;
            ++components;
            seen[static_cast<size_t>(root)] = 1;
            size_t head = order.size();
            order.push_back(static_cast<StorageIndex>(root));
            for (; head < order.size(); ++head)
                for (typename MatrixType::InnerIterator it(mat, order[head]); it; ++it)
                    if (!seen[static_cast<size_t>(it.row())]) {
                        seen[static_cast<size_t>(it.row())] = 1;
                        order.push_back(static_cast<StorageIndex>(it.row()));
                    }
        }
        if (offDiagonal / 2 != n - components) {
            Eigen::AMDOrdering<StorageIndex>()(mat, perm);
            return;
        }
        perm.resize(n);
        for (Eigen::Index k = 0; k < n; ++k) perm.indices()(k) = order[static_cast<size_t>(n - 1 - k)];
    }
};

// One sparse factorisation. LDL^T (ordering above) when every resistor is positive (G is then
// a symmetric M-matrix); LU otherwise (reduced decks carry negative resistors). info() is
// checked because solving after a failed factorisation aborted the process.
class SparseFactor {
public:
    SparseFactor(const SpMat& a, bool spd, const std::string& what) : spd_(spd), what_(what) {
        if (a.rows() == 0) return;
        if (spd_) {
            ldlt_.compute(a);
            if (ldlt_.info() != Eigen::Success)
                throw KernelError("SINGULAR", concat(what, " is singular (floating node?)"));
        } else {
            lu_.analyzePattern(a);
            lu_.factorize(a);
            if (lu_.info() != Eigen::Success)
                throw KernelError("SINGULAR", concat(what, " is singular (floating node or subnet without a "
                                                           "DC path?): ", lu_.lastErrorMessage()));
        }
    }
    // A solve with one step of iterative refinement: a 1e6-node chain's G has cond ~ n^2 = 1e12
    // and the plain solve left 5e-7 relative error in its DC solution. The residual is summed
    // along the elements (each current g (x_a - x_b) from an exact difference of neighbours),
    // which keeps it at rounding of the currents instead of rounding of g x.
    VectorXd solve(const VectorXd& rhs) const {
        if (rhs.size() == 0) return rhs;
        VectorXd x = raw(rhs);
        if (residual_) {
            VectorXd r = rhs;
            residual_(x, r);
            x += raw(r);
        }
        if (!x.allFinite()) throw KernelError("SINGULAR", concat(what_, " solve produced non-finite values"));
        return x;
    }
    // r -= A x, computed the caller's way (set before the first solve).
    std::function<void(const VectorXd&, VectorXd&)> residual_;

private:
    VectorXd raw(const VectorXd& rhs) const { return spd_ ? VectorXd(ldlt_.solve(rhs)) : VectorXd(lu_.solve(rhs)); }
    bool spd_;
    std::string what_;
    Eigen::SimplicialLDLT<SpMat, Eigen::Lower, ForestOrAmdOrdering<int>> ldlt_;
    mutable Eigen::SparseLU<SpMat> lu_;
};

// The net driven at node d: an ideal step (Dirichlet) or a step behind R_d.
// Symmetric stamps straight into compressed columns (no triplets, no second copy): each
// element's conductance 1/value (or its value), the node `held` (if >= 0) replaced by an
// identity row and column, `extra` added to the diagonal of node `extraNode`. Parallel
// elements are merged. Returns the matrix; `heldColumn` (if given) receives column `held` of
// the stamps (without the identity), which the Dirichlet right-hand side needs.
SpMat assembleStamps(int n, const std::vector<Element>& elements, bool asConductance, int held,
                     int extraNode, double extra, VectorXd* heldColumn) {
    std::vector<int> count(static_cast<size_t>(n) + 1, 1);  // the diagonal of every column
    for (const Element& e : elements) {
        if (e.nodeA < 0 || e.nodeB < 0 || e.nodeA == held || e.nodeB == held) continue;
        ++count[static_cast<size_t>(e.nodeA)];
        ++count[static_cast<size_t>(e.nodeB)];
    }
    std::vector<int> start(static_cast<size_t>(n) + 1, 0);
    for (int i = 0; i < n; ++i) start[static_cast<size_t>(i) + 1] = start[static_cast<size_t>(i)] + count[static_cast<size_t>(i)];
    std::vector<int> rows(static_cast<size_t>(start.back()));
    std::vector<double> vals(static_cast<size_t>(start.back()), 0.0);
    std::vector<int> fill(start.begin(), start.end() - 1);
    for (int i = 0; i < n; ++i) rows[static_cast<size_t>(fill[static_cast<size_t>(i)]++)] = i;  // diagonal first
    if (heldColumn) *heldColumn = VectorXd::Zero(n);
    for (const Element& e : elements) {
        const double v = asConductance ? 1.0 / e.value : e.value;
        const int a = e.nodeA, b = e.nodeB;
        if (a >= 0 && a != held) vals[static_cast<size_t>(start[static_cast<size_t>(a)])] += v;
        if (b >= 0 && b != held) vals[static_cast<size_t>(start[static_cast<size_t>(b)])] += v;
        if (a < 0 || b < 0) continue;
        if (a == held || b == held) {
            if (heldColumn) (*heldColumn)(a == held ? b : a) -= v;
            continue;
        }
        rows[static_cast<size_t>(fill[static_cast<size_t>(a)])] = b;
        vals[static_cast<size_t>(fill[static_cast<size_t>(a)]++)] = -v;
        rows[static_cast<size_t>(fill[static_cast<size_t>(b)])] = a;
        vals[static_cast<size_t>(fill[static_cast<size_t>(b)]++)] = -v;
    }
    if (held >= 0) vals[static_cast<size_t>(start[static_cast<size_t>(held)])] = 1.0;
    if (extraNode >= 0) vals[static_cast<size_t>(start[static_cast<size_t>(extraNode)])] += extra;
    // Sort each column by row and merge parallel elements (columns are short).
    SpMat m(n, n);
    m.resizeNonZeros(start.back());
    int out = 0;
    std::vector<std::pair<int, double>> col;
    for (int j = 0; j < n; ++j) {
        m.outerIndexPtr()[j] = out;
        col.assign({});
        for (int k = start[static_cast<size_t>(j)]; k < start[static_cast<size_t>(j) + 1]; ++k)
            col.emplace_back(rows[static_cast<size_t>(k)], vals[static_cast<size_t>(k)]);
        std::sort(col.begin(), col.end(), [](const auto& x, const auto& y) { return x.first < y.first; });
        for (size_t k = 0; k < col.size(); ++k) {
            if (k > 0 && col[k].first == col[k - 1].first) {
                m.valuePtr()[out - 1] += col[k].second;
                continue;
            }
            m.innerIndexPtr()[out] = col[k].first;
            m.valuePtr()[out++] = col[k].second;
        }
    }
    m.outerIndexPtr()[n] = out;
    m.resizeNonZeros(out);
    return m;
}

// The net driven at node d: an ideal step (Dirichlet) or a step behind R_d.
class DrivenSystem {
public:
    DrivenSystem(const Network& net, int driverNode, double rdrive)
        : n_(net.nnodes), d_(driverNode), rd_(rdrive) {
        c_ = assembleStamps(n_, net.capacitors, false, -1, -1, 0.0, nullptr);
        bool positive = true;
        for (const Element& e : net.resistors) {
            positive &= e.value > 0.0;
            floating_ &= e.nodeA >= 0 && e.nodeB >= 0;
        }
        // r -= A x along the elements; the held driver (Dirichlet) counts as 0 and keeps its
        // identity row.
        const std::vector<Element>* res = &net.resistors;
        const int held = rd_ > 0.0 ? -1 : d_;
        const double gd = rd_ > 0.0 ? 1.0 / rd_ : 0.0;
        auto residual = [res, held, gd, d = d_](const VectorXd& x, VectorXd& r) {
            auto at = [&](int i) { return i < 0 || i == held ? 0.0 : x(i); };
            for (const Element& e : *res) {
                const double current = (at(e.nodeA) - at(e.nodeB)) / e.value;
                if (e.nodeA >= 0 && e.nodeA != held) r(e.nodeA) -= current;
                if (e.nodeB >= 0 && e.nodeB != held) r(e.nodeB) += current;
            }
            if (held >= 0) r(held) -= x(held);
            else r(d) -= gd * x(d);
        };
        if (rd_ > 0.0) {
            factor_ = std::make_unique<SparseFactor>(
                assembleStamps(n_, net.resistors, true, -1, d_, gd, nullptr), positive, "G + e_d e_d^T/rdrive");
            factor_->residual_ = residual;
        } else {
            // G with the driver's row and column replaced by the identity: the same factor as
            // G restricted to the other nodes, without copying vectors in and out of it.
            VectorXd gOd;
            factor_ = std::make_unique<SparseFactor>(assembleStamps(n_, net.resistors, true, d_, -1, 0.0, &gOd),
                                                     positive, "G restricted to non-driver nodes");
            factor_->residual_ = residual;
            // With no resistor to ground G 1 = 0, so the DC solution is exactly 1.
            h_ = floating_ ? VectorXd(VectorXd::Ones(n_)) : factor_->solve(-gOd);
            h_(d_) = 1.0;
        }
    }

    // S(y): (G + e_d e_d^T/R_d)^-1 y, or the Dirichlet inverse (driver entry 0).
    VectorXd apply(const VectorXd& y) const {
        VectorXd x = factor_->solve(y);
        if (rd_ <= 0.0) x(d_) = 0.0;  // the held driver; the other entries do not see y_d
        return x;
    }
    // Response to the unit step at DC: m0.
    VectorXd dc() const {
        if (floating_) return VectorXd::Ones(n_);
        if (rd_ > 0.0) {
            VectorXd e = VectorXd::Zero(n_);
            e(d_) = 1.0 / rd_;
            return apply(e);
        }
        return h_;
    }
    // The first Krylov vector of port node p.
    VectorXd portColumn(int p) const {
        if (rd_ <= 0.0 && p == d_) return h_;
        if (floating_ && p == d_) return VectorXd::Constant(n_, rd_);
        VectorXd e = VectorXd::Zero(n_);
        e(p) = 1.0;
        return apply(e);
    }
    const SpMat& C() const { return c_; }

private:
    int n_, d_;
    double rd_;
    bool floating_ = true;
    SpMat c_;
    std::unique_ptr<SparseFactor> factor_;
    VectorXd h_;
};

std::vector<std::vector<double>> momentsAtPorts(const DrivenSystem& sys, const std::vector<int>& ports,
                                                int order) {
    std::vector<std::vector<double>> out(ports.size(), std::vector<double>(static_cast<size_t>(order) + 1));
    VectorXd m = sys.dc();
    for (int j = 0; j <= order; ++j) {
        if (j > 0) m = sys.apply(-(sys.C() * m));  // negated before the solve: the held driver stays +0
        for (size_t k = 0; k < ports.size(); ++k) out[k][static_cast<size_t>(j)] = m(ports[k]);
    }
    return out;
}

// Block Arnoldi (PRIMA) on the driven system, one block at a time, projected onto a
// port-preserving basis in PACT form (pole analysis via congruence transformations):
//   V = [X, U]: X holds the port columns, 1 at their own port, 0 at the others and harmonic
//   (G X = 0) at the interior nodes; U holds interior columns (0 at every port) that are
//   G-orthonormal. Then X^T G U = 0 and U^T G U = I, so the reduced G is block diagonal: the
//   exact DC port admittance (Kron reduction) and one conductance per interior state; the
//   interior C block is diagonalised (second congruence), leaving each state with its own
//   capacitance and couplings to the ports only.
// The first Krylov block is harmonic at the interior (each column solves G x = 0 there), so X
// comes from it without another factorisation: X = F F_ports^-1. Later Krylov vectors lose
// their harmonic part v_ports and the rest, which vanishes at the ports, is G-orthonormalised.
// Every product with G is taken along the elements (u^T G v = sum_e g_e du_e dv_e): on a
// 1e6-node chain a 2-norm basis with a unit-jump all-ones column left the reduced G with
// cond ~ 3e11 and the reduced Elmore 1.4e-6 off, growing as n^2; in this form it is
// well-conditioned. A net without a resistor to ground keeps zero row sums in the port block
// (X sums to the all-ones vector), so the port nodes get no resistor to ground.
class Reducer {
public:
    Reducer(const Network& net, const ReduceOptions& opt)
        : net_(net), opt_(opt), sys_(net, net.ports[static_cast<size_t>(opt.driver)], opt.rdrive) {
        const int n = net_.nnodes;
        floating_ = true;
        for (const Element& e : net_.resistors) floating_ &= e.nodeA >= 0 && e.nodeB >= 0;
        conductance_.resize(static_cast<Eigen::Index>(net_.resistors.size()));
        for (size_t k = 0; k < net_.resistors.size(); ++k)
            conductance_(static_cast<Eigen::Index>(k)) = 1.0 / net_.resistors[k].value;
        groundCap_ = VectorXd::Zero(n);
        std::vector<double> coupling;
        for (const Element& e : net_.capacitors) {
            if (e.nodeA < 0 || e.nodeB < 0)
                groundCap_(e.nodeA >= 0 ? e.nodeA : e.nodeB) += e.value;
            else
                coupling.push_back(e.value);
        }
        coupled_ = static_cast<Eigen::Index>(coupling.size());
        couplingCap_ = Eigen::Map<VectorXd>(coupling.data(), coupled_);
    }

    // One more block; false when the space is exhausted.
    // span[X, U] is the Krylov space itself (X spans the harmonic first block, each U column
    // is a Krylov vector less its part in the earlier span), so the next block is taken from
    // the columns the last block added: no second, 2-norm orthonormal copy of the space.
    bool addBlock() {
        if (exhausted_) return false;
        std::vector<VectorXd> added;
        if (blocks_ == 0) {
            std::vector<VectorXd> block;
            for (int p : net_.ports) block.push_back(sys_.portColumn(p));
            harmonicPorts(block);
            added = x_;
        } else {
            for (const VectorXd& v : last_) {
                if (addInterior(sys_.apply(sys_.C() * v)))
                    added.push_back(u_.back());
                else
                    ++deflated_;
            }
        }
        ++blocks_;
        last_ = std::move(added);
        if (last_.empty()) exhausted_ = true;
        colsAfter_.push_back(static_cast<int>(u_.size()));
        return true;
    }

    int blocks() const { return blocks_; }
    int deflated() const { return deflated_; }
    // Interior columns of the model after q blocks (all built so far if fewer were possible).
    int columnsFor(int q) const {
        if (colsAfter_.empty()) return static_cast<int>(u_.size());
        return colsAfter_[static_cast<size_t>(std::min<int>(q, static_cast<int>(colsAfter_.size())) - 1)];
    }

    // max |U^T G U - I| (G-orthonormality of the interior columns, in edge form).
    double orthError() const {
        if (guu_.size() == 0) return 0.0;
        return (guu_ - MatrixXd::Identity(guu_.rows(), guu_.cols())).cwiseAbs().maxCoeff();
    }

    // The reduced (G, C) on the ports and the first k interior columns, interior C diagonal.
    void model(int k, ReducedModel& out) const {
        const int m = static_cast<int>(net_.ports.size());
        const int r = m + k;
        MatrixXd g = MatrixXd::Zero(r, r), c = MatrixXd::Zero(r, r);
        g.topLeftCorner(m, m) = gxx_;
        c.topLeftCorner(m, m) = cxx_;
        for (int j = 0; j < k; ++j) {
            g.block(0, m + j, m, 1) = gxu_[static_cast<size_t>(j)];
            c.block(0, m + j, m, 1) = cxu_[static_cast<size_t>(j)];
        }
        g.bottomRightCorner(k, k) = guu_.topLeftCorner(k, k);
        c.bottomRightCorner(k, k) = cuu_.topLeftCorner(k, k);
        g.bottomLeftCorner(k, m) = g.topRightCorner(m, k).transpose();
        c.bottomLeftCorner(k, m) = c.topRightCorner(m, k).transpose();
        if (k > 0) {
            // Second congruence: rotate the G-orthonormal interior so that its C block is
            // diagonal, and scale it to the port block's conductance (one scale for all).
            Eigen::SelfAdjointEigenSolver<MatrixXd> es(0.5 * (c.bottomRightCorner(k, k) + c.bottomRightCorner(k, k).transpose()));
            if (es.info() != Eigen::Success) throw KernelError("EIGEN", "interior capacitance eigensolver failed");
            double scale = 0.0;
            for (int i = 0; i < m; ++i) scale = std::max(scale, std::abs(gxx_(i, i)));
            if (!(scale > 0.0)) scale = 1.0;
            MatrixXd t = MatrixXd::Identity(r, r);
            t.bottomRightCorner(k, k) = es.eigenvectors() * std::sqrt(scale);
            g = t.transpose() * g * t;
            c = t.transpose() * c * t;
            // In exact arithmetic X^T G U = 0, U^T G U = I and the rotated C block is diagonal;
            // what is left there is rounding of a G-orthonormal basis (below 1e-12 of the
            // diagonal it couples) and is not written as elements.
            for (int i = 0; i < r; ++i)
                for (int j = std::max(i + 1, m); j < r; ++j) {
                    if (std::abs(g(i, j)) <= 1e-12 * std::sqrt(std::abs(g(i, i) * g(j, j)))) g(i, j) = g(j, i) = 0.0;
                    if (i >= m && std::abs(c(i, j)) <= 1e-12 * std::sqrt(std::abs(c(i, i) * c(j, j)))) c(i, j) = c(j, i) = 0.0;
                }
        }
        out.G = 0.5 * (g + g.transpose());
        out.C = 0.5 * (c + c.transpose());
        const double gs = maxAbs(out.G.topLeftCorner(m, m));
        out.maxRowSum = gs > 0 ? out.G.topLeftCorner(m, m).rowwise().sum().cwiseAbs().maxCoeff() / gs : 0.0;
        out.laplacian = floating_;
        out.basis = floating_ ? "pact (no resistor to ground at the pins)" : "pact (resistors to ground at the pins)";
        out.ports = m;
    }

    const DrivenSystem& system() const { return sys_; }

private:
    // Port columns X = F F_ports^-1 from the harmonic first block F, and their projections.
    void harmonicPorts(const std::vector<VectorXd>& f) {
        const int m = static_cast<int>(net_.ports.size());
        const int n = net_.nnodes;
        MatrixXd fp(m, m);
        for (int j = 0; j < m; ++j)
            for (int i = 0; i < m; ++i) fp(i, j) = f[static_cast<size_t>(j)](net_.ports[static_cast<size_t>(i)]);
        Eigen::FullPivLU<MatrixXd> lu(fp);
        if (!lu.isInvertible())
            throw KernelError("SINGULAR", "the port values of the first Krylov block are singular (pins shorted?)");
        const MatrixXd inv = lu.inverse();
        x_.assign(static_cast<size_t>(m), VectorXd::Zero(n));
        for (int p = 0; p < m; ++p) {
            VectorXd& xp = x_[static_cast<size_t>(p)];
            for (int j = 0; j < m; ++j) xp += inv(j, p) * f[static_cast<size_t>(j)];
            // Exactly 1 at its own port and 0 at the others (the rest is rounding).
            for (int i = 0; i < m; ++i) xp(net_.ports[static_cast<size_t>(i)]) = i == p ? 1.0 : 0.0;
            dx_.push_back(differences(xp));
            dxc_.push_back(couplingDifferences(xp));
        }
        gxx_.resize(m, m);
        cxx_.resize(m, m);
        for (int i = 0; i < m; ++i)
            for (int j = 0; j <= i; ++j) {
                gxx_(i, j) = gxx_(j, i) = gDot(dx_[static_cast<size_t>(i)], dx_[static_cast<size_t>(j)]);
                cxx_(i, j) = cxx_(j, i) = cDot(x_[static_cast<size_t>(i)], dxc_[static_cast<size_t>(i)],
                                               x_[static_cast<size_t>(j)], dxc_[static_cast<size_t>(j)]);
            }
    }

    // An interior column from a Krylov vector: its harmonic part removed (it vanishes at the
    // ports), G-orthonormalised against the earlier ones, kept unless it is a rounding rest
    // (below 1e-10 of the vector's own G-norm: deflation). Returns whether it was kept.
    bool addInterior(const VectorXd& v) {
        const int m = static_cast<int>(net_.ports.size());
        VectorXd w = v;
        for (int p = 0; p < m; ++p) w -= v(net_.ports[static_cast<size_t>(p)]) * x_[static_cast<size_t>(p)];
        for (int p : net_.ports) w(p) = 0.0;
        const double scale = std::sqrt(energy(differences(v)));
        VectorXd dw = differences(w);
        for (int pass = 0; pass < 2; ++pass)
            for (size_t i = 0; i < u_.size(); ++i) {
                const double coef = gDot(du_[i], dw);
                w -= coef * u_[i];
                dw -= coef * du_[i];
            }
        dw = differences(w);
        const double after = std::sqrt(energy(dw));
        if (!(after > 1e-10 * scale)) return false;
        w /= after;
        dw /= after;
        const VectorXd dc = couplingDifferences(w);
        VectorXd gp(m), cp(m);
        for (int p = 0; p < m; ++p) {
            gp(p) = gDot(dx_[static_cast<size_t>(p)], dw);
            cp(p) = cDot(x_[static_cast<size_t>(p)], dxc_[static_cast<size_t>(p)], w, dc);
        }
        gxu_.push_back(gp);
        cxu_.push_back(cp);
        const int k = static_cast<int>(u_.size());
        guu_.conservativeResize(k + 1, k + 1);
        cuu_.conservativeResize(k + 1, k + 1);
        du_.push_back(std::move(dw));
        duc_.push_back(dc);
        u_.push_back(std::move(w));
        for (int i = 0; i <= k; ++i) {
            guu_(i, k) = guu_(k, i) = gDot(du_[static_cast<size_t>(i)], du_[static_cast<size_t>(k)]);
            cuu_(i, k) = cuu_(k, i) = cDot(u_[static_cast<size_t>(i)], duc_[static_cast<size_t>(i)],
                                           u_[static_cast<size_t>(k)], duc_[static_cast<size_t>(k)]);
        }
        return true;
    }

    // Differences of w along every resistor (ground is 0) and every coupling capacitor.
    VectorXd differences(const VectorXd& w) const {
        VectorXd d(static_cast<Eigen::Index>(net_.resistors.size()));
        Eigen::Index k = 0;
        for (const Element& e : net_.resistors)
            d(k++) = (e.nodeA >= 0 ? w(e.nodeA) : 0.0) - (e.nodeB >= 0 ? w(e.nodeB) : 0.0);
        return d;
    }
    VectorXd couplingDifferences(const VectorXd& w) const {
        VectorXd d(coupled_);
        Eigen::Index k = 0;
        for (const Element& e : net_.capacitors)
            if (e.nodeA >= 0 && e.nodeB >= 0) d(k++) = w(e.nodeA) - w(e.nodeB);
        return d;
    }
    double gDot(const VectorXd& da, const VectorXd& db) const { return da.cwiseProduct(db).dot(conductance_); }
    double cDot(const VectorXd& a, const VectorXd& dca, const VectorXd& b, const VectorXd& dcb) const {
        return a.cwiseProduct(b).dot(groundCap_) + dca.cwiseProduct(dcb).dot(couplingCap_);
    }
    double energy(const VectorXd& d) const { return gDot(d, d); }

    const Network& net_;
    const ReduceOptions& opt_;
    DrivenSystem sys_;
    bool floating_ = false, exhausted_ = false;
    int blocks_ = 0, deflated_ = 0;
    std::vector<VectorXd> last_;
    std::vector<VectorXd> x_, dx_, dxc_;  // port columns and their differences
    std::vector<VectorXd> u_, du_, duc_;  // interior columns and their differences
    std::vector<VectorXd> gxu_, cxu_;     // port-interior blocks, one column per interior column
    std::vector<int> colsAfter_;
    MatrixXd gxx_, cxx_, guu_, cuu_;
    VectorXd conductance_, groundCap_, couplingCap_;
    Eigen::Index coupled_ = 0;
};

}  // namespace

std::vector<std::vector<double>> portMoments(const Network& net, int driver, double rdrive, int order) {
    rejectRlc(net);
    validateNetwork(net, true);
    if (driver < 0 || driver >= net.nnodes) throw KernelError("BADARG", concat("driver node ", driver, " out of range"));
    if (!(rdrive >= 0.0) || !std::isfinite(rdrive))
        throw KernelError("BADARG", concat("rdrive must be finite and >= 0, got ", rdrive));
    if (order < 0 || order > 200) throw KernelError("ORDER", concat("K must be 0..200, got ", order));
    checkResistivePaths(net, driver);
    const DrivenSystem sys(net, driver, rdrive);
    return momentsAtPorts(sys, net.ports, order);
}

StepMetrics stepMetrics(const MatrixXd& G, const MatrixXd& C, int ports, int driver, double rdrive) {
    const int r = static_cast<int>(G.rows());
    if (G.cols() != r || C.rows() != r || C.cols() != r || ports < 1 || ports > r || driver < 0 || driver >= ports)
        throw KernelError("SIZE", "step metrics: inconsistent model");
    // Unknown nodes: all (behind R_d) or all but the driver (ideal step).
    std::vector<int> unknown;
    for (int i = 0; i < r; ++i)
        if (rdrive > 0.0 || i != driver) unknown.push_back(i);
    const int u = static_cast<int>(unknown.size());
    MatrixXd gu(u, u), cu(u, u);
    VectorXd gin(u), cin(u);
    for (int a = 0; a < u; ++a) {
        for (int b = 0; b < u; ++b) {
            gu(a, b) = G(unknown[static_cast<size_t>(a)], unknown[static_cast<size_t>(b)]);
            cu(a, b) = C(unknown[static_cast<size_t>(a)], unknown[static_cast<size_t>(b)]);
        }
        gin(a) = G(unknown[static_cast<size_t>(a)], driver);
        cin(a) = C(unknown[static_cast<size_t>(a)], driver);
    }
    // Response v(t) = vinf + sum_i k_i exp(-t / tau_i): with G = L L^T and
    // L^-1 C L^-T = W diag(tau) W^T, the modes are decoupled (reduction of the pencil).
    VectorXd vinf(u);
    MatrixXd kres;
    VectorXd tau;
    if (u > 0) {
        if (rdrive > 0.0) gu(driver, driver) += 1.0 / rdrive;
        Eigen::LLT<MatrixXd> llt(gu);
        if (llt.info() != Eigen::Success)
            throw KernelError("SINGULAR", "step metrics: the driven conductance matrix is not positive definite");
        const MatrixXd lInv = llt.matrixL().solve(MatrixXd::Identity(u, u));
        const MatrixXd m = lInv * cu * lInv.transpose();
        Eigen::SelfAdjointEigenSolver<MatrixXd> es(0.5 * (m + m.transpose()));
        if (es.info() != Eigen::Success) throw KernelError("EIGEN", "step metrics: eigensolver failed");
        tau = es.eigenvalues();
        const MatrixXd p = lInv.transpose() * es.eigenvectors();
        const double tauMax = std::max(tau.maxCoeff(), 0.0);
        VectorXd z0(u), zInf(u);  // z(t) = zInf + z0 exp(-t/tau)
        if (rdrive > 0.0) {
            VectorXd b = VectorXd::Zero(u);
            b(driver) = 1.0 / rdrive;
            const VectorXd beta = es.eigenvectors().transpose() * (lInv * b);
            zInf = beta;
            z0 = -beta;
        } else {
            const VectorXd a = es.eigenvectors().transpose() * (lInv * gin);
            const VectorXd c = es.eigenvectors().transpose() * (lInv * cin);
            for (int i = 0; i < u; ++i) {
                zInf(i) = -a(i);
                z0(i) = tau(i) > 1e-12 * tauMax ? a(i) - c(i) / tau(i) : 0.0;
            }
        }
        for (int i = 0; i < u; ++i)
            if (!(tau(i) > 1e-12 * tauMax)) z0(i) = 0.0;  // instantaneous modes
        vinf = p * zInf;
        kres = p * z0.asDiagonal();
    }
    StepMetrics out;
    out.delay.assign(static_cast<size_t>(ports), 0.0);
    out.slew.assign(static_cast<size_t>(ports), 0.0);
    double tauPos = std::numeric_limits<double>::infinity(), tauMax = 0.0;
    for (int i = 0; i < u; ++i)
        if (tau(i) > 0.0) {
            tauPos = std::min(tauPos, tau(i));
            tauMax = std::max(tauMax, tau(i));
        }
    for (int a = 0; a < u; ++a) {
        const int node = unknown[static_cast<size_t>(a)];
        if (node >= ports) continue;
        const double vf = vinf(a);
        if (!(vf > 0.0))
            throw KernelError("SINGULAR", concat("step metrics: port ", node, " settles at ", vf, ", not above 0"));
        auto y = [&](double t) {
            double v = vf;
            for (int i = 0; i < u; ++i)
                if (kres(a, i) != 0.0) v += kres(a, i) * std::exp(-t / tau(i));
            return v / vf;
        };
        auto crossing = [&](double level) { return firstCrossing(y, level, tauPos * 1e-4, tauMax * 100.0, 20, node); };
        out.delay[static_cast<size_t>(node)] = crossing(0.5);
        out.slew[static_cast<size_t>(node)] = crossing(0.8) - crossing(0.2);
    }
    return out;
}

ReducedModel reducePrima(const Network& net, const ReduceOptions& options) {
    if (options.q < 0) throw KernelError("ORDER", concat("q must be >= 1 (or 0 for automatic), got ", options.q));
    if (!(options.tol > 0.0) || !std::isfinite(options.tol))
        throw KernelError("BADARG", concat("-tol must be > 0, got ", options.tol));
    if (options.maxQ < 1) throw KernelError("BADARG", concat("-max_q must be >= 1, got ", options.maxQ));
    if (!(options.rdrive >= 0.0) || !std::isfinite(options.rdrive))
        throw KernelError("BADARG", concat("rdrive must be finite and >= 0, got ", options.rdrive));
    rejectRlc(net);
    validateNetwork(net, true);
    const int m = static_cast<int>(net.ports.size());
    if (options.driver < 0 || options.driver >= m)
        throw KernelError("BADARG", concat("driver port ", options.driver, " out of range 0..", m - 1));
    checkResistivePaths(net, net.ports[static_cast<size_t>(options.driver)]);
    Reducer reducer(net, options);

    ReducedModel out;
    out.automatic = options.q == 0;
    auto metricsAt = [&](int q, ReducedModel& model) {
        reducer.model(reducer.columnsFor(q), model);
        model.metrics = stepMetrics(model.G, model.C, m, options.driver, options.rdrive);
    };
    if (!out.automatic) {
        for (int b = 0; b < options.q; ++b)
            if (!reducer.addBlock()) break;
        out.q = options.q;
        metricsAt(options.q, out);
    } else {
        std::vector<OrderStep> steps;
        int q = 0;
        double change = 0.0;
        out = chooseOrder(
            options.maxQ, options.tol, m, options.driver,
            [&](int k) {
                while (reducer.blocks() < k && reducer.addBlock()) {}
                ReducedModel model;
                metricsAt(k, model);
                return model;
            },
            [](const ReducedModel& model) -> const StepMetrics& { return model.metrics; },
            [](const ReducedModel& model) { return static_cast<int>(model.G.rows()); }, steps, q, change);
        out.automatic = true;
        out.steps = std::move(steps);
        out.q = q;
        out.lastChange = change;
    }
    out.ports = m;
    out.blocks = std::min(reducer.blocks(), out.q);
    out.deflated = reducer.deflated();
    out.orthError = reducer.orthError();
    const int order = 2 * out.q - 1;  // the moments the report compares
    if (order > 200) throw KernelError("ORDER", concat("moment order ", order, " above 200"));
    // The input's moments at its own ports: the reference the report holds the model to.
    out.originalMoments = momentsAtPorts(reducer.system(), net.ports, order);
    return out;
}

}  // namespace wovel

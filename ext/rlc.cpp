// RLC nets: MNA in PRIMA form and the split congruence (SCT; Kerns, "Accurate and stable reduction of RLC networks using split congruence transformations").
//
// The Krylov space is built on the driven system, as for RC nets (reduce.cpp): the driver held
// (or behind R_d) and every quiet DC component held at its first port. The space of
// (G + B D B^T)^-1 B is the same for every termination D of the ports, so one factorisation
// serves the space and the original's moments.
#include "rlc.hpp"

#include "kernel_util.hpp"

#include <Eigen/Eigenvalues>
#include <Eigen/SVD>
#include <Eigen/SparseLU>

#include <algorithm>
#include <cmath>
#include <complex>
#include <functional>
#include <limits>
#include <memory>
#include <numeric>

namespace wovel {

using Eigen::MatrixXcd;
using Eigen::MatrixXd;
using Eigen::VectorXcd;
using Eigen::VectorXd;
using SpMat = Eigen::SparseMatrix<double>;
using Complex = std::complex<double>;
using Triplet = Eigen::Triplet<double>;

void validateMna(const Network& net) {
    validateNetwork(net, true);
    const int n = net.nnodes;
    auto node = [&](int x) { return x >= -1 && x < n; };
    for (size_t j = 0; j < net.inductors.size(); ++j) {
        const Element& e = net.inductors[j];
        if (!node(e.nodeA) || !node(e.nodeB) || e.nodeA == e.nodeB)
            throw KernelError("BADARG", concat("inductor ", j, " {", e.nodeA, " ", e.nodeB, "}: nodes must be distinct, in -1..", n - 1));
        if (!(e.value > 0.0) || !std::isfinite(e.value))
            throw KernelError("BADARG", concat("inductor ", j, ": value must be finite and > 0, got ", e.value));
    }
    const int nl = static_cast<int>(net.inductors.size());
    for (size_t j = 0; j < net.mutuals.size(); ++j) {
        const Mutual& k = net.mutuals[j];
        if (k.a < 0 || k.a >= nl || k.b < 0 || k.b >= nl || k.a == k.b || !(std::abs(k.k) < 1.0))
            throw KernelError("BADARG", concat("mutual ", j, ": needs two distinct inductors and |k| < 1"));
    }
    for (size_t j = 0; j < net.vccs.size(); ++j) {
        const Vccs& g = net.vccs[j];
        if (!node(g.outP) || !node(g.outN) || !node(g.ctlP) || !node(g.ctlN) || !std::isfinite(g.g))
            throw KernelError("BADARG", concat("vccs ", j, ": nodes out of range or value not finite"));
    }
}

namespace {

// Orthonormal basis of the span of w's columns (each scaled to unit length first: Krylov
// columns differ by orders of magnitude), directions below tol of the largest dropped.
MatrixXd orthColumns(const MatrixXd& w, double tol) {
    std::vector<Eigen::Index> keep;
    for (Eigen::Index j = 0; j < w.cols(); ++j)
        if (w.col(j).norm() > 0.0) keep.push_back(j);
    if (keep.empty()) return MatrixXd(w.rows(), 0);
    MatrixXd s(w.rows(), static_cast<Eigen::Index>(keep.size()));
    for (size_t j = 0; j < keep.size(); ++j) s.col(static_cast<Eigen::Index>(j)) = w.col(keep[j]).normalized();
    Eigen::BDCSVD<MatrixXd> svd(s, Eigen::ComputeThinU);
    const VectorXd& sv = svd.singularValues();
    Eigen::Index rank = 0;
    while (rank < sv.size() && sv(rank) > tol * sv(0)) ++rank;
    return svd.matrixU().leftCols(rank);
}

// The driven MNA: rows and columns of the held nodes replaced by the identity, R_d at the
// driver if it is not held. One sparse LU.
class DrivenMna {
public:
    DrivenMna(const Mna& mna, const std::vector<int>& heldNodes, int driverNode, double rdrive)
        : n_(mna.size()), g_(mna.G), held_(static_cast<size_t>(mna.size()), 0) {
        for (int h : heldNodes) held_[static_cast<size_t>(h)] = 1;
        if (rdrive <= 0.0) held_[static_cast<size_t>(driverNode)] = 1;
        std::vector<Triplet> t;
        t.reserve(static_cast<size_t>(g_.nonZeros()) + static_cast<size_t>(n_));
        for (int j = 0; j < g_.outerSize(); ++j)
            for (SpMat::InnerIterator it(g_, j); it; ++it)
                if (!held_[static_cast<size_t>(it.row())] && !held_[static_cast<size_t>(j)]) t.emplace_back(it.row(), j, it.value());
        for (int i = 0; i < n_; ++i)
            if (held_[static_cast<size_t>(i)]) t.emplace_back(i, i, 1.0);
        if (rdrive > 0.0) t.emplace_back(driverNode, driverNode, 1.0 / rdrive);
        a_.resize(n_, n_);
        a_.setFromTriplets(t.begin(), t.end());
        a_.makeCompressed();
        lu_.analyzePattern(a_);
        lu_.factorize(a_);
        if (lu_.info() != Eigen::Success)
            throw KernelError("SINGULAR", concat("the driven MNA matrix is singular (a node without a DC path, or a "
                                                 "loop of inductors?): ", lu_.lastErrorMessage()));
    }
    // A^-1 y with y's held rows taken as 0, one step of refinement.
    VectorXd apply(VectorXd y) const {
        for (int i = 0; i < n_; ++i)
            if (held_[static_cast<size_t>(i)]) y(i) = 0.0;
        return solve(y);
    }
    // DC response to node `h` held at 1 and the other held nodes at 0.
    VectorXd heldResponse(int h) const {
        VectorXd rhs = VectorXd::Zero(n_);
        for (SpMat::InnerIterator it(g_, h); it; ++it)
            if (!held_[static_cast<size_t>(it.row())]) rhs(it.row()) -= it.value();
        rhs(h) = 1.0;
        return solve(rhs);
    }
    bool held(int i) const { return held_[static_cast<size_t>(i)] != 0; }

private:
    VectorXd solve(const VectorXd& rhs) const {
        VectorXd x = lu_.solve(rhs);
        const VectorXd r = rhs - a_ * x;
        x += lu_.solve(r);
        if (!x.allFinite()) throw KernelError("SINGULAR", "the driven MNA solve produced non-finite values");
        return x;
    }
    int n_;
    const SpMat& g_;
    std::vector<char> held_;
    SpMat a_;
    mutable Eigen::SparseLU<SpMat> lu_;
};

// Block Arnoldi on the whole state, orthonormal in a scaled 2-norm (currents times rho, so
// that volts and amps weigh alike); columns are returned in MNA units.
class Krylov {
public:
    Krylov(const Mna& mna, const DrivenMna& sys, const std::vector<int>& portNodes, double rho)
        : mna_(mna), sys_(sys), ports_(portNodes) {
        scale_ = VectorXd::Ones(mna.size());
        scale_.tail(mna.currents).setConstant(rho);
    }
    bool addBlock() {
        if (exhausted_) return false;
        std::vector<VectorXd> raw;
        if (blocks_ == 0) {
            for (int p : ports_) {
                if (sys_.held(p)) {
                    raw.push_back(sys_.heldResponse(p));
                } else {
                    VectorXd e = VectorXd::Zero(mna_.size());
                    e(p) = 1.0;
                    raw.push_back(sys_.apply(e));
                }
            }
        } else {
            for (const VectorXd& v : last_) raw.push_back(sys_.apply(mna_.C * v));
        }
        std::vector<VectorXd> added;
        for (const VectorXd& x : raw) {
            VectorXd w = scale_.cwiseProduct(x);
            const double before = w.norm();
            for (int pass = 0; pass < 2; ++pass)
                for (const VectorXd& b : basis_) w -= b.dot(w) * b;
            const double after = w.norm();
            if (!(after > 1e-10 * before)) {
                ++deflated_;
                continue;
            }
            w /= after;
            basis_.push_back(w);
            added.push_back(w.cwiseQuotient(scale_));
        }
        ++blocks_;
        last_ = added;
        if (added.empty()) exhausted_ = true;
        colsAfter_.push_back(static_cast<int>(basis_.size()));
        return true;
    }
    int blocks() const { return blocks_; }
    int deflated() const { return deflated_; }
    // Columns after q blocks, in MNA units (scaled = true: in the scaled 2-norm, orthonormal).
    MatrixXd columns(int q, bool scaled) const {
        const int c = colsAfter_.empty() ? 0 : colsAfter_[static_cast<size_t>(std::min<int>(q, static_cast<int>(colsAfter_.size())) - 1)];
        MatrixXd k(mna_.size(), c);
        for (int j = 0; j < c; ++j)
            k.col(j) = scaled ? basis_[static_cast<size_t>(j)] : VectorXd(basis_[static_cast<size_t>(j)].cwiseQuotient(scale_));
        return k;
    }
    const VectorXd& scale() const { return scale_; }

private:
    const Mna& mna_;
    const DrivenMna& sys_;
    std::vector<int> ports_;
    VectorXd scale_;
    std::vector<VectorXd> basis_, last_;
    std::vector<int> colsAfter_;
    int blocks_ = 0, deflated_ = 0;
    bool exhausted_ = false;
};

struct Blocks {
    SpMat N, Q, E, H;  // node conductance (with VCCS), node capacitance, incidence, inductance
};

Blocks splitMna(const Mna& mna) {
    const int n = mna.nodes, nl = mna.currents;
    Blocks b;
    b.N = mna.G.topLeftCorner(n, n);
    b.Q = mna.C.topLeftCorner(n, n);
    b.E = mna.G.topRightCorner(n, nl);
    b.H = mna.C.bottomRightCorner(nl, nl);
    return b;
}

// One reduced model (before realization) from the first q Krylov blocks.
struct Projected {
    MatrixXd Ghat, Chat;
    int nodeStates = 0, currentStates = 0, nullFixes = 0;
};

class RlcReducer {
public:
    RlcReducer(const Network& net, const RlcOptions& opt)
        : net_(net), opt_(opt), mna_(assembleMna(net)), blocks_(splitMna(mna_)) {
        for (int p : net.ports) portNodes_.push_back(p);
        for (int h : opt.held) heldNodes_.push_back(net.ports[static_cast<size_t>(h)]);
        sys_ = std::make_unique<DrivenMna>(mna_, heldNodes_, net.ports[static_cast<size_t>(opt.driver)], opt.rdrive);
        // rho: a typical resistance, so that a current times rho is a voltage of the same size.
        std::vector<double> r;
        for (const Element& e : net.resistors) r.push_back(std::abs(e.value));
        double rho = 1.0;
        if (!r.empty()) {
            std::nth_element(r.begin(), r.begin() + static_cast<long>(r.size() / 2), r.end());
            rho = std::max(r[r.size() / 2] * static_cast<double>(r.size()), 1e-3);
        }
        krylov_ = std::make_unique<Krylov>(mna_, *sys_, portNodes_, rho);
    }
    Krylov& krylov() { return *krylov_; }

    Projected project(int q) const {
        return opt_.method == "prima" ? projectPrima(q) : projectSplit(q);
    }

private:
    MatrixXd pinIncidence() const { return portIncidence(net_.nnodes, net_.ports); }

    // PRIMA: one basis of the whole state, port-preserving (pin voltages kept as states).
    Projected projectPrima(int q) const {
        const int n = mna_.nodes, m = static_cast<int>(net_.ports.size());
        MatrixXd k = krylov_->columns(q, true);
        for (int p : net_.ports) k.row(p).setZero();
        const MatrixXd u = orthColumns(k, 1e-10);
        MatrixXd v = MatrixXd::Zero(mna_.size(), m + u.cols());
        v.topLeftCorner(n, m) = pinIncidence();
        v.rightCols(u.cols()) = krylov_->scale().cwiseInverse().asDiagonal() * u;
        Projected out;
        out.Ghat = v.transpose() * (mna_.G * v);
        out.Chat = v.transpose() * (mna_.C * v);
        out.nodeStates = static_cast<int>(v.cols());
        return out;
    }

    // SCT: W = blockdiag(V_v, V_i), V_v = [pins | orth(node rows, E V_i)] (the augmentation that
    // keeps Ĝ nonsingular at s0 = 0), then each direction that the driven reduced system cannot
    // see (N̂ z = 0 and Êᵀ z = 0 on the unheld node states) gets Eᵀ V_v z added to V_i.
    Projected projectSplit(int q) const {
        const int n = mna_.nodes, nl = mna_.currents, m = static_cast<int>(net_.ports.size());
        const MatrixXd k = krylov_->columns(q, false);
        MatrixXd vi = nl > 0 ? orthColumns(k.bottomRows(nl), 1e-10) : MatrixXd(0, 0);
        auto interior = [&](const MatrixXd& vi_) {
            MatrixXd w(n, k.cols() + vi_.cols());
            w.leftCols(k.cols()) = k.topRows(n);
            if (vi_.cols() > 0) w.rightCols(vi_.cols()) = blocks_.E * vi_;
            for (int p : net_.ports) w.row(p).setZero();
            return orthColumns(w, 1e-10);
        };
        MatrixXd u = interior(vi);
        Projected out;
        auto nodeBasis = [&](const MatrixXd& u_) {
            MatrixXd vv(n, m + u_.cols());
            vv.leftCols(m) = pinIncidence();
            vv.rightCols(u_.cols()) = u_;
            return vv;
        };
        MatrixXd vv = nodeBasis(u);
        if (nl > 0) {
            std::vector<char> heldState(static_cast<size_t>(m), 0);
            for (int h : opt_.held) heldState[static_cast<size_t>(h)] = 1;
            if (opt_.rdrive <= 0.0) heldState[static_cast<size_t>(opt_.driver)] = 1;
            for (int round = 0; round < 20; ++round) {
                // The driven reduced system: R_d at the driver belongs to it (without it a line
                // with no other path to ground is a true, unfixable null direction).
                MatrixXd nh = vv.transpose() * (blocks_.N * vv);
                if (opt_.rdrive > 0.0) nh(opt_.driver, opt_.driver) += 1.0 / opt_.rdrive;
                const MatrixXd eh = vv.transpose() * (blocks_.E * vi);
                std::vector<int> free;
                for (int j = 0; j < vv.cols(); ++j)
                    if (j >= m || !heldState[static_cast<size_t>(j)]) free.push_back(j);
                const Eigen::Index f = static_cast<Eigen::Index>(free.size());
                const double ns = maxAbs(nh) > 0 ? maxAbs(nh) : 1.0, es = maxAbs(eh) > 0 ? maxAbs(eh) : 1.0;
                MatrixXd stack(f + eh.cols(), f);
                for (Eigen::Index a = 0; a < f; ++a)
                    for (Eigen::Index b = 0; b < f; ++b) stack(a, b) = nh(free[static_cast<size_t>(a)], free[static_cast<size_t>(b)]) / ns;
                for (Eigen::Index a = 0; a < eh.cols(); ++a)
                    for (Eigen::Index b = 0; b < f; ++b) stack(f + a, b) = eh(free[static_cast<size_t>(b)], a) / es;
                Eigen::JacobiSVD<MatrixXd> svd(stack, Eigen::ComputeFullV);
                const VectorXd& sv = svd.singularValues();
                std::vector<VectorXd> nullDirs;
                for (Eigen::Index j = 0; j < f; ++j)
                    if (j >= sv.size() || !(sv(j) > 1e-6 * sv(0))) {
                        VectorXd z = VectorXd::Zero(vv.cols());
                        for (Eigen::Index a = 0; a < f; ++a) z(free[static_cast<size_t>(a)]) = svd.matrixV()(a, j);
                        nullDirs.push_back(z);
                    }
                if (nullDirs.empty()) break;
                // E^T v of each null direction, kept if it is not already (to 1e-8) in V_i: a
                // direction flat across the inductors too has nothing to add.
                std::vector<VectorXd> fresh;
                for (const VectorXd& z : nullDirs) {
                    const VectorXd v = vv * z;
                    VectorXd t = blocks_.E.transpose() * v;
                    const double scale = v.norm();
                    for (int pass = 0; pass < 2; ++pass) t -= vi * (vi.transpose() * t);
                    for (const VectorXd& f0 : fresh) t -= f0.dot(t) * f0;
                    if (t.norm() > 1e-8 * scale) fresh.push_back(t.normalized());
                }
                if (fresh.empty()) break;  // left to the singularity check of the step metrics
                MatrixXd grown(nl, vi.cols() + static_cast<Eigen::Index>(fresh.size()));
                grown.leftCols(vi.cols()) = vi;
                for (size_t j = 0; j < fresh.size(); ++j) grown.col(vi.cols() + static_cast<Eigen::Index>(j)) = fresh[j];
                vi = grown;
                ++out.nullFixes;
                u = interior(vi);
                vv = nodeBasis(u);
            }
        }
        const Eigen::Index r = vv.cols(), kk = vi.cols();
        out.nodeStates = static_cast<int>(r);
        out.currentStates = static_cast<int>(kk);
        out.Ghat = MatrixXd::Zero(r + kk, r + kk);
        out.Chat = MatrixXd::Zero(r + kk, r + kk);
        out.Ghat.topLeftCorner(r, r) = vv.transpose() * (blocks_.N * vv);
        out.Chat.topLeftCorner(r, r) = vv.transpose() * (blocks_.Q * vv);
        if (kk > 0) {
            const MatrixXd eh = vv.transpose() * (blocks_.E * vi);
            out.Ghat.topRightCorner(r, kk) = eh;
            out.Ghat.bottomLeftCorner(kk, r) = -eh.transpose();
            out.Chat.bottomRightCorner(kk, kk) = vi.transpose() * (blocks_.H * vi);
        }
        // Exact symmetry of the blocks that are symmetric in exact arithmetic.
        out.Ghat.topLeftCorner(r, r) = 0.5 * (out.Ghat.topLeftCorner(r, r) + out.Ghat.topLeftCorner(r, r).transpose()).eval();
        out.Chat = 0.5 * (out.Chat + out.Chat.transpose()).eval();
        return out;
    }

    const Network& net_;
    const RlcOptions& opt_;
    Mna mna_;
    Blocks blocks_;
    std::vector<int> portNodes_, heldNodes_;
    std::unique_ptr<DrivenMna> sys_;
    std::unique_ptr<Krylov> krylov_;
};

// Second congruence on the last f states (PACT's): Q-orthonormal there with N diagonal, scaled
// to the largest capacitance among the first m (the pins). Identity if that Q block is not
// positive definite.
MatrixXd diagonalizeTail(const MatrixXd& nsym, const MatrixXd& q, int m, int f) {
    const int r = static_cast<int>(q.rows());
    MatrixXd t = MatrixXd::Identity(r, r);
    if (f <= 0) return t;
    const MatrixXd qzz = q.bottomRightCorner(f, f), nzz = nsym.bottomRightCorner(f, f);
    Eigen::LLT<MatrixXd> llt(0.5 * (qzz + qzz.transpose()));
    if (llt.info() != Eigen::Success) return t;
    const MatrixXd linv = llt.matrixL().solve(MatrixXd::Identity(f, f));
    const MatrixXd a = linv * nzz * linv.transpose();
    Eigen::SelfAdjointEigenSolver<MatrixXd> es(0.5 * (a + a.transpose()));
    if (es.info() != Eigen::Success) throw KernelError("EIGEN", "interior eigensolver failed");
    double cs = 0.0;
    for (int i = 0; i < m; ++i) cs = std::max(cs, std::abs(q(i, i)));
    if (!(cs > 0.0)) cs = 1.0;
    t.bottomRightCorner(f, f) = linv.transpose() * es.eigenvectors() * std::sqrt(cs);
    return t;
}

// Realization of an SCT model with R, C and grounded L only (the thesis record gives no
// realization; this one is the project's, README "RLC nets"): Ĥ diagonalised; a pin-preserving change of node coordinates T
// makes Ê = [0; I; 0], so reduced current j is an inductor from node w_j to ground; the
// remaining interior node block is diagonalised in Q and N (second congruence, as PACT).
void realizeSplit(const Projected& p, int m, RlcModel& out) {
    const int r = p.nodeStates, k = p.currentStates, u = r - m;
    MatrixXd nh = p.Ghat.topLeftCorner(r, r), qh = p.Chat.topLeftCorner(r, r);
    MatrixXd t = MatrixXd::Identity(r, r);
    int w = 0;  // inductor nodes m .. m+w-1
    if (k > 0) {
        Eigen::SelfAdjointEigenSolver<MatrixXd> hes(p.Chat.bottomRightCorner(k, k));
        if (hes.info() != Eigen::Success) throw KernelError("EIGEN", "reduced inductance eigensolver failed");
        const VectorXd lambda = hes.eigenvalues();
        if (!(lambda.minCoeff() > 0.0))
            throw KernelError("PASSIVITY", concat("reduced inductance matrix is not positive definite (lambda_min ",
                                                  lambda.minCoeff(), ")"));
        const MatrixXd e = p.Ghat.topRightCorner(r, k) * hes.eigenvectors();
        if (u < k) throw KernelError("REALIZE", concat("SCT realization needs as many interior node states as reduced currents (", u, " < ", k, ")"));
        const MatrixXd eu = e.bottomRows(u), ep = e.topRows(m);
        Eigen::HouseholderQR<MatrixXd> qr(eu);
        const MatrixXd qf = qr.householderQ() * MatrixXd::Identity(u, u);
        const MatrixXd rr = qr.matrixQR().topLeftCorner(k, k).triangularView<Eigen::Upper>();
        const double rmax = rr.diagonal().cwiseAbs().maxCoeff();
        if (!(rr.diagonal().cwiseAbs().minCoeff() > 1e-12 * rmax))
            throw KernelError("REALIZE", "SCT realization: the reduced incidence has dependent current directions at the interior nodes");
        const MatrixXd pinv = rr.triangularView<Eigen::Upper>().solve(qf.leftCols(k).transpose());  // k x u
        MatrixXd mt(u, u);
        mt.topRows(k) = pinv;
        mt.bottomRows(u - k) = qf.rightCols(u - k).transpose();
        t.bottomRightCorner(u, u) = mt.transpose();
        t.bottomLeftCorner(u, m) = -(ep * pinv).transpose();
        out.inductance.assign(lambda.data(), lambda.data() + k);
        for (int j = 0; j < k; ++j) out.inductorNode.push_back(m + j);
        w = k;
    }
    nh = t.transpose() * nh * t;
    qh = t.transpose() * qh * t;
    // Free interior nodes: first their resistive coupling to the terminals (pins and inductor
    // nodes) is removed by the harmonic extension (PACT's first congruence: the terminal block
    // becomes its Kron reduction), then they are made Q-orthonormal with N diagonal, scaled to
    // the pins' largest capacitance. Each step is a congruence: the transfer function stays.
    const int f = u - w, f0 = m + w;
    if (f > 0) {
        Eigen::LLT<MatrixXd> nllt(0.5 * (nh.bottomRightCorner(f, f) + nh.bottomRightCorner(f, f).transpose()));
        if (nllt.info() == Eigen::Success) {
            MatrixXd t3 = MatrixXd::Identity(r, r);
            t3.bottomLeftCorner(f, f0) = -nllt.solve(nh.bottomLeftCorner(f, f0));
            nh = t3.transpose() * nh * t3;
            qh = t3.transpose() * qh * t3;
            nh.bottomLeftCorner(f, f0).setZero();
            nh.topRightCorner(f0, f).setZero();
        }
    }
    if (f > 0) {
        const MatrixXd t2 = diagonalizeTail(nh, qh, m, f);
        nh = t2.transpose() * nh * t2;
        qh = t2.transpose() * qh * t2;
        for (int i = f0; i < r; ++i)
            for (int j = i + 1; j < r; ++j) nh(i, j) = nh(j, i) = qh(i, j) = qh(j, i) = 0.0;
    }
    out.R = 0.5 * (nh + nh.transpose());
    out.Cn = 0.5 * (qh + qh.transpose());
    out.S = MatrixXd::Zero(r, r);
}

// Realization of a PRIMA model: every state a node (pins first), the symmetric part of Ĝ and Ĉ
// as R and C stamps, the skew part of Ĝ as VCCS pairs; the interior block diagonalised first.
void realizePrima(const Projected& p, int m, RlcModel& out) {
    const int r = static_cast<int>(p.Ghat.rows()), f = r - m;
    MatrixXd g = p.Ghat, c = 0.5 * (p.Chat + p.Chat.transpose());
    if (f > 0) {
        const MatrixXd t = diagonalizeTail(0.5 * (g + g.transpose()), c, m, f);
        g = t.transpose() * g * t;
        c = t.transpose() * c * t;
        for (int i = m; i < r; ++i)
            for (int j = i + 1; j < r; ++j) c(i, j) = c(j, i) = 0.0;
    }
    out.R = 0.5 * (g + g.transpose());
    out.S = 0.5 * (g - g.transpose());
    out.Cn = 0.5 * (c + c.transpose());
    for (int i = m; i < r; ++i)
        for (int j = i + 1; j < r; ++j) {
            const double s = std::sqrt(std::abs(out.R(i, i) * out.R(j, j)));
            if (std::abs(out.R(i, j)) <= 1e-12 * s) out.R(i, j) = out.R(j, i) = 0.0;
        }
}

}  // namespace

Mna assembleMna(const Network& net) {
    Mna m;
    m.nodes = net.nnodes;
    m.currents = static_cast<int>(net.inductors.size());
    const int n = m.nodes, size = m.size();
    std::vector<Triplet> g, c;
    auto stamp2 = [](std::vector<Triplet>& t, int a, int b, double v) {
        if (a >= 0) t.emplace_back(a, a, v);
        if (b >= 0) t.emplace_back(b, b, v);
        if (a >= 0 && b >= 0) {
            t.emplace_back(a, b, -v);
            t.emplace_back(b, a, -v);
        }
    };
    for (const Element& e : net.resistors) stamp2(g, e.nodeA, e.nodeB, 1.0 / e.value);
    for (const Element& e : net.capacitors) stamp2(c, e.nodeA, e.nodeB, e.value);
    for (int j = 0; j < m.currents; ++j) {
        const Element& e = net.inductors[static_cast<size_t>(j)];
        if (e.nodeA >= 0) {
            g.emplace_back(e.nodeA, n + j, 1.0);
            g.emplace_back(n + j, e.nodeA, -1.0);
        }
        if (e.nodeB >= 0) {
            g.emplace_back(e.nodeB, n + j, -1.0);
            g.emplace_back(n + j, e.nodeB, 1.0);
        }
        c.emplace_back(n + j, n + j, e.value);
    }
    for (const Mutual& k : net.mutuals) {
        const double mv = k.k * std::sqrt(net.inductors[static_cast<size_t>(k.a)].value * net.inductors[static_cast<size_t>(k.b)].value);
        c.emplace_back(n + k.a, n + k.b, mv);
        c.emplace_back(n + k.b, n + k.a, mv);
    }
    for (const Vccs& s : net.vccs)
        for (auto [out, so] : {std::pair<int, double>{s.outP, 1.0}, {s.outN, -1.0}})
            for (auto [ctl, sc] : {std::pair<int, double>{s.ctlP, 1.0}, {s.ctlN, -1.0}})
                if (out >= 0 && ctl >= 0) g.emplace_back(out, ctl, so * sc * s.g);
    m.G.resize(size, size);
    m.C.resize(size, size);
    m.G.setFromTriplets(g.begin(), g.end());
    m.C.setFromTriplets(c.begin(), c.end());
    m.G.makeCompressed();
    m.C.makeCompressed();
    return m;
}

std::vector<int> quietPorts(const Network& net, int driverPort) {
    const std::vector<int> comp = dcComponents(net);
    const int n = net.nnodes;
    const int drv = comp[static_cast<size_t>(net.ports[static_cast<size_t>(driverPort)])], gnd = comp[static_cast<size_t>(n)];
    std::vector<int> held, seen{drv, gnd};
    for (size_t p = 0; p < net.ports.size(); ++p) {
        const int c = comp[static_cast<size_t>(net.ports[p])];
        if (std::find(seen.begin(), seen.end(), c) != seen.end()) continue;
        seen.push_back(c);
        held.push_back(static_cast<int>(p));
    }
    for (int i = 0; i < n; ++i)
        if (std::find(seen.begin(), seen.end(), comp[static_cast<size_t>(i)]) == seen.end())
            throw KernelError("SINGULAR", concat("node ", i, " has no DC path (resistor or inductor) to a pin or to ground"));
    return held;
}

std::vector<std::vector<double>> mnaPortMoments(const Network& net, int driverNode, double rdrive,
                                                const std::vector<int>& heldNodes, int order) {
    validateMna(net);
    if (driverNode < 0 || driverNode >= net.nnodes) throw KernelError("BADARG", concat("driver node ", driverNode, " out of range"));
    if (!(rdrive >= 0.0) || !std::isfinite(rdrive)) throw KernelError("BADARG", concat("rdrive must be finite and >= 0, got ", rdrive));
    if (order < 0 || order > 200) throw KernelError("ORDER", concat("K must be 0..200, got ", order));
    for (int h : heldNodes)
        if (h < 0 || h >= net.nnodes || h == driverNode) throw KernelError("BADARG", concat("held node ", h, " out of range or the driver"));
    const Mna mna = assembleMna(net);
    const DrivenMna sys(mna, heldNodes, driverNode, rdrive);
    VectorXd x;
    if (rdrive > 0.0) {
        VectorXd e = VectorXd::Zero(mna.size());
        e(driverNode) = 1.0 / rdrive;
        x = sys.apply(e);
    } else {
        x = sys.heldResponse(driverNode);
    }
    std::vector<std::vector<double>> out(net.ports.size(), std::vector<double>(static_cast<size_t>(order) + 1));
    for (int j = 0; j <= order; ++j) {
        if (j > 0) x = sys.apply(-(mna.C * x));
        for (size_t k = 0; k < net.ports.size(); ++k) out[k][static_cast<size_t>(j)] = x(net.ports[k]);
    }
    return out;
}

StepMetrics descriptorStepMetrics(const MatrixXd& G, const MatrixXd& C, int ports, int driver, double rdrive,
                                  const std::vector<int>& held) {
    const int r = static_cast<int>(G.rows());
    if (G.cols() != r || C.rows() != r || C.cols() != r || ports < 1 || ports > r || driver < 0 || driver >= ports)
        throw KernelError("SIZE", "step metrics: inconsistent model");
    std::vector<char> fixed(static_cast<size_t>(r), 0);
    for (int h : held) fixed[static_cast<size_t>(h)] = 1;
    if (rdrive <= 0.0) fixed[static_cast<size_t>(driver)] = 1;
    std::vector<int> unknown, pos(static_cast<size_t>(r), -1);
    for (int i = 0; i < r; ++i)
        if (!fixed[static_cast<size_t>(i)]) {
            pos[static_cast<size_t>(i)] = static_cast<int>(unknown.size());
            unknown.push_back(i);
        }
    const int u = static_cast<int>(unknown.size());
    StepMetrics out;
    out.delay.assign(static_cast<size_t>(ports), 0.0);
    out.slew.assign(static_cast<size_t>(ports), 0.0);
    out.peak.assign(static_cast<size_t>(ports), 0.0);
    if (u == 0) return out;
    MatrixXd a(u, u), cu(u, u);
    VectorXd b = VectorXd::Zero(u), cin = VectorXd::Zero(u);
    for (int i = 0; i < u; ++i) {
        for (int j = 0; j < u; ++j) {
            a(i, j) = G(unknown[static_cast<size_t>(i)], unknown[static_cast<size_t>(j)]);
            cu(i, j) = C(unknown[static_cast<size_t>(i)], unknown[static_cast<size_t>(j)]);
        }
        if (rdrive <= 0.0) {
            b(i) = -G(unknown[static_cast<size_t>(i)], driver);
            cin(i) = C(unknown[static_cast<size_t>(i)], driver);
        }
    }
    if (rdrive > 0.0) {
        a(pos[static_cast<size_t>(driver)], pos[static_cast<size_t>(driver)]) += 1.0 / rdrive;
        b(pos[static_cast<size_t>(driver)]) = 1.0 / rdrive;
    }
    Eigen::PartialPivLU<MatrixXd> lu(a);
    if (!(lu.rcond() > 1e-14) || !std::isfinite(lu.rcond()))
        throw KernelError("SINGULAR", concat("step metrics: the driven reduced G is singular (rcond ", lu.rcond(), ")"));
    const VectorXd xinf = lu.solve(b);
    // C x' + A x = b - c_in u'(t); with M = A^-1 C = S diag(lambda) S^-1 and z = S^-1 (x - xinf):
    // lambda_i z_i' + z_i = -w_i delta(t), w = S^-1 A^-1 c_in; modes with lambda = 0 are
    // instantaneous.
    Eigen::EigenSolver<MatrixXd> es(lu.solve(cu));
    if (es.info() != Eigen::Success) throw KernelError("EIGEN", "step metrics: eigensolver failed");
    const VectorXcd lambda = es.eigenvalues();
    const MatrixXcd s = es.eigenvectors();
    Eigen::PartialPivLU<MatrixXcd> slu(s);
    const VectorXcd w = slu.solve(lu.solve(cin).cast<Complex>());
    VectorXcd z0 = slu.solve((-xinf).cast<Complex>());
    double lmax = 0.0;
    for (int i = 0; i < u; ++i) lmax = std::max(lmax, std::abs(lambda(i)));
    double tmin = std::numeric_limits<double>::infinity(), tmax = 0.0;
    std::vector<char> live(static_cast<size_t>(u), 0);
    for (int i = 0; i < u; ++i) {
        // Modes faster than 1e-9 of the slowest are instantaneous: algebraic states (pins with
        // no capacitance) come back as |lambda| of 1e-11 relative and below, with residues that
        // are rounding, and made spikes at t = 0 on a 128-state line model.
        if (!(std::abs(lambda(i)) > 1e-9 * lmax)) {
            z0(i) = 0.0;
            continue;
        }
        const Complex rate = 1.0 / lambda(i);  // v ~ exp(-rate t)
        if (rate.real() < -1e-9 * std::abs(rate))
            throw KernelError("UNSTABLE", concat("step metrics: the reduced model has an unstable pole ", -rate));
        z0(i) -= w(i) / lambda(i);
        live[static_cast<size_t>(i)] = 1;
        tmin = std::min(tmin, 1.0 / std::abs(rate));
        tmax = std::max(tmax, rate.real() > 0 ? 1.0 / rate.real() : 1.0 / std::abs(rate));
    }
    if (!(tmax > 0.0)) return out;
    for (int p = 0; p < ports; ++p) {
        if (fixed[static_cast<size_t>(p)]) continue;
        const int a0 = pos[static_cast<size_t>(p)];
        const double vf = xinf(a0);
        VectorXcd coef(u);
        for (int i = 0; i < u; ++i) coef(i) = live[static_cast<size_t>(i)] ? s(a0, i) * z0(i) : Complex(0.0);
        auto v = [&](double t) {
            Complex sum = 0.0;
            for (int i = 0; i < u; ++i)
                if (live[static_cast<size_t>(i)]) sum += coef(i) * std::exp(-t / lambda(i));
            return vf + sum.real();
        };
        const double t0 = tmin * 1e-4, t1 = tmax * 100.0;
        const int steps = std::max(1, static_cast<int>(std::ceil(100.0 * std::log10(t1 / t0))));
        auto at = [&](int k) { return t0 * std::pow(t1 / t0, static_cast<double>(k) / steps); };
        if (!(std::abs(vf) > 1e-6)) {
            // A quiet port: peak |v|.
            double best = std::abs(v(0.0));
            int bk = -1;
            for (int k = 0; k <= steps; ++k) {
                const double val = std::abs(v(at(k)));
                if (val > best) { best = val; bk = k; }
            }
            if (bk >= 0) {
                double lo = at(std::max(bk - 1, 0)), hi = at(std::min(bk + 1, steps));
                for (int it = 0; it < 100; ++it) {
                    const double m1 = lo + (hi - lo) / 3, m2 = hi - (hi - lo) / 3;
                    if (std::abs(v(m1)) < std::abs(v(m2))) lo = m1;
                    else hi = m2;
                }
                const double mid = 0.5 * (lo + hi);
                best = std::max(best, std::abs(v(mid)));
            }
            out.peak[static_cast<size_t>(p)] = best;
            continue;
        }
        auto y = [&](double t) { return v(t) / vf; };
        auto crossing = [&](double level) { return firstCrossing(y, level, t0, t1, 100, p); };
        out.delay[static_cast<size_t>(p)] = crossing(0.5);
        out.slew[static_cast<size_t>(p)] = crossing(0.8) - crossing(0.2);
    }
    return out;
}

RlcModel reduceRlc(const Network& net, const RlcOptions& options) {
    if (options.method != "sct" && options.method != "prima")
        throw KernelError("BADARG", concat("-method must be sct or prima, got '", options.method, "'"));
    if (options.q < 0) throw KernelError("ORDER", concat("q must be >= 1 (or 0 for automatic), got ", options.q));
    if (!(options.tol > 0.0) || !std::isfinite(options.tol)) throw KernelError("BADARG", concat("-tol must be > 0, got ", options.tol));
    if (!(options.rdrive >= 0.0) || !std::isfinite(options.rdrive))
        throw KernelError("BADARG", concat("rdrive must be finite and >= 0, got ", options.rdrive));
    validateMna(net);
    if (!net.vccs.empty()) throw KernelError("BADARG", "reduce: a net with controlled sources (a reduced deck) is not reduced again");
    const int m = static_cast<int>(net.ports.size());
    if (options.driver < 0 || options.driver >= m) throw KernelError("BADARG", concat("driver port ", options.driver, " out of range"));
    RlcOptions opt = options;
    opt.held = quietPorts(net, options.driver);
    RlcReducer reducer(net, opt);
    Krylov& kry = reducer.krylov();
    const bool sct = opt.method == "sct";

    RlcModel out;
    out.held = opt.held;
    out.method = opt.method;
    out.ports = m;
    out.automatic = opt.q == 0;
    auto metricsOf = [&](const Projected& p) {
        return descriptorStepMetrics(p.Ghat, p.Chat, m, opt.driver, opt.rdrive, opt.held);
    };
    // A quiet port's peak noise is reported but does not steer the order: it is set by the first
    // picoseconds of the step, an edge no driver makes (coupled2, q = 1..20: peak |v| moved
    // between 0.65 and 0.93 of the step under an ideal step, 0.015 and 0.034 behind 2 kohm,
    // where delay and slew settled to 1e-3 at q = 1). The sign-off measures noise behind real
    // drivers.
    using Evaluated = std::pair<Projected, StepMetrics>;
    auto evaluate = [&](int q) {
        while (kry.blocks() < q && kry.addBlock()) {}
        Projected p = reducer.project(q);
        StepMetrics metrics = metricsOf(p);
        return Evaluated(std::move(p), std::move(metrics));
    };
    Evaluated chosen;
    if (!out.automatic) {
        out.q = opt.q;
        chosen = evaluate(opt.q);
    } else {
        chosen = chooseOrder(
            opt.maxQ, opt.tol, m, opt.driver, evaluate,
            [](const Evaluated& e) -> const StepMetrics& { return e.second; },
            [](const Evaluated& e) { return static_cast<int>(e.first.Ghat.rows()); }, out.steps, out.q, out.lastChange);
    }
    out.blocks = std::min(kry.blocks(), out.q);
    out.deflated = kry.deflated();
    out.claimed = sct ? 2 * out.q : out.q;
    out.Ghat = chosen.first.Ghat;
    out.Chat = chosen.first.Chat;
    out.nodeStates = chosen.first.nodeStates;
    out.nullFixes = chosen.first.nullFixes;
    out.metrics = chosen.second;
    if (sct) {
        realizeSplit(chosen.first, m, out);
        out.basis = concat("sct (split congruence: ", chosen.first.nodeStates, " node and ", chosen.first.currentStates,
                           " current states; ", chosen.first.nullFixes, " null-direction fixes)");
    } else {
        realizePrima(chosen.first, m, out);
        out.basis = concat("prima (one basis of the whole state: ", chosen.first.nodeStates, " states)");
    }
    std::vector<int> heldNodes;
    for (int h : opt.held) heldNodes.push_back(net.ports[static_cast<size_t>(h)]);
    out.originalMoments = mnaPortMoments(net, net.ports[static_cast<size_t>(opt.driver)], opt.rdrive, heldNodes, std::max(out.claimed - 1, 1));
    return out;
}

}  // namespace wovel

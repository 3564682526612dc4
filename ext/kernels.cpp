#include "kernel_util.hpp"
#include "rlc.hpp"

#include <Eigen/Eigenvalues>

#include <algorithm>
#include <cmath>
#include <complex>
#include <functional>
#include <limits>
#include <random>
#include <sstream>
#include <utility>

namespace wovel {

using Eigen::MatrixXcd;
using Eigen::MatrixXd;
using Eigen::VectorXd;
using SpMat = Eigen::SparseMatrix<double>;
using Complex = std::complex<double>;

void throwEigenAssert(const char* expression, const char* file, int line) {
    std::ostringstream msg;
    msg << "Eigen assertion failed: " << expression << " (" << file << ":" << line << ")";
    throw KernelError("EIGEN", msg.str());
}

SpMat assemble(const Network& net, const std::vector<Element>& elements, bool asConductance) {
    std::vector<Eigen::Triplet<double>> stamps;
    stamps.reserve(4 * elements.size());
    for (const Element& e : elements) {
        const double v = asConductance ? 1.0 / e.value : e.value;
        if (e.nodeA >= 0) stamps.emplace_back(e.nodeA, e.nodeA, v);
        if (e.nodeB >= 0) stamps.emplace_back(e.nodeB, e.nodeB, v);
        if (e.nodeA >= 0 && e.nodeB >= 0) {
            stamps.emplace_back(e.nodeA, e.nodeB, -v);
            stamps.emplace_back(e.nodeB, e.nodeA, -v);
        }
    }
    SpMat m(net.nnodes, net.nnodes);
    m.setFromTriplets(stamps.begin(), stamps.end());
    m.makeCompressed();
    return m;
}

namespace {

Eigen::VectorXd symmetricEigenvalues(const MatrixXd& a) {
    if (a.rows() == 0) return VectorXd();
    Eigen::SelfAdjointEigenSolver<MatrixXd> es(a, Eigen::EigenvaluesOnly);
    if (es.info() != Eigen::Success) throw KernelError("EIGEN", "symmetric eigensolver failed");
    return es.eigenvalues();
}

}  // namespace

SpMat conductanceMatrix(const Network& net) { return assemble(net, net.resistors, true); }
SpMat capacitanceMatrix(const Network& net) { return assemble(net, net.capacitors, false); }

void rejectRlc(const Network& net) {
    if (net.hasRlc())
        throw KernelError("RLC", concat("the net holds ", net.inductors.size(), " inductors, ", net.mutuals.size(),
                                        " mutual couplings and ", net.vccs.size(),
                                        " VCCS: this RC kernel cannot take it (rlc.cpp does)"));
}

void validateNetwork(const Network& net, bool requirePorts) {
    if (net.nnodes < 1) throw KernelError("BADARG", concat("nnodes must be >= 1, got ", net.nnodes));
    auto checkElements = [&](const std::vector<Element>& list, const char* kind, bool isResistor) {
        for (size_t k = 0; k < list.size(); ++k) {
            const Element& e = list[k];
            const bool inRange = e.nodeA >= -1 && e.nodeA < net.nnodes && e.nodeB >= -1 &&
                                 e.nodeB < net.nnodes;
            if (!inRange || (e.nodeA == -1 && e.nodeB == -1) || e.nodeA == e.nodeB)
                throw KernelError("BADARG", concat(kind, " ", k, " {", e.nodeA, " ", e.nodeB,
                                                   "}: nodes must be distinct, in -1..",
                                                   net.nnodes - 1));
            if (!std::isfinite(e.value))
                throw KernelError("BADARG", concat(kind, " ", k, ": value is not finite"));
            if (isResistor && e.value == 0.0)
                throw KernelError("ZERO_R", concat("resistor ", k, " {", e.nodeA, " ", e.nodeB,
                                                   "} has value 0"));
        }
    };
    checkElements(net.resistors, "resistor", true);
    checkElements(net.capacitors, "capacitor", false);
    if (requirePorts && net.ports.empty()) throw KernelError("NOPORTS", "port list is empty");
    std::vector<char> seen(static_cast<size_t>(net.nnodes), 0);
    for (int p : net.ports) {
        if (p < 0 || p >= net.nnodes)
            throw KernelError("BADARG", concat("port node ", p, " out of range 0..", net.nnodes - 1));
        if (seen[static_cast<size_t>(p)]++)
            throw KernelError("BADARG", concat("port node ", p, " listed twice"));
    }
}

namespace {
void denseMna(const Network& net, MatrixXd& g, MatrixXd& c, int limit, const char* what);
}  // namespace

// Nodes only for an RC net; the whole MNA state (inductor currents after the nodes) for one with
// L, K or VCCS.
MnaCheck mnaCheck(const Network& net) {
    MatrixXd g, c;
    denseMna(net, g, c, kMaxDenseNodes, "mna_check");
    const VectorXd gEig = symmetricEigenvalues(g + g.transpose());
    const VectorXd cEig = symmetricEigenvalues(0.5 * (c + c.transpose()));
    MnaCheck r;
    r.gSymMinEig = gEig.minCoeff();
    r.gSymMaxEig = gEig.maxCoeff();
    r.cMinEig = cEig.minCoeff();
    r.cMaxEig = cEig.maxCoeff();
    r.gAsym = maxAbs(g - g.transpose());
    r.cAsym = maxAbs(c - c.transpose());
    return r;
}

// ---------------------------------------------------------------------------
// Passivity: Re sweep of a Hermitian part plus even-pencil crossings
// (README, "RLC nets": the report's re_y_ratio and crossings).

namespace {

struct PencilForm {
    MatrixXd G, C, B, L, D;  // H(s) = L^T (G + sC)^-1 B + D
};

using HermitianPart = std::function<MatrixXcd(double)>;

struct Extremes {
    double lambdaMin, lambdaMax;
};

Extremes hermitianExtremes(const HermitianPart& herm, double omega) {
    const MatrixXcd h = herm(omega);
    Eigen::SelfAdjointEigenSolver<MatrixXcd> es(h, Eigen::EigenvaluesOnly);
    if (es.info() != Eigen::Success)
        throw KernelError("EIGEN", concat("Hermitian eigensolver failed at omega ", omega));
    return {es.eigenvalues().minCoeff(), es.eigenvalues().maxCoeff()};
}

// Finite generalized eigenvalues of (a, b): a x = lambda b x. Both are scaled to unit largest
// entry first (lambda scales back): the QZ iteration failed to converge on a reduced 1e5-node
// tree whose G entries were 1e-4 and C entries 1e-13.
std::vector<Complex> finiteGeneralizedEigenvalues(const MatrixXd& a, const MatrixXd& b) {
    std::vector<Complex> out;
    if (a.rows() == 0) return out;
    const double na = maxAbs(a) > 0 ? maxAbs(a) : 1.0, nb = maxAbs(b) > 0 ? maxAbs(b) : 1.0;
    const Eigen::Index n = a.rows();
    Eigen::RealQZ<MatrixXd> qz(n);
    qz.setMaxIterations(400 * n);
    qz.compute(a / na, b / nb, false);
    // The exact zeros of a block-structured pencil (a PACT model's even pencil) can stall the
    // QZ sweep; an orthogonal equivalence (fixed seed) keeps the eigenvalues and breaks the
    // structure. Tried a counted number of times.
    std::mt19937 rng(20261216);
    std::normal_distribution<double> gauss;
    for (int attempt = 0; attempt < 3 && qz.info() != Eigen::Success; ++attempt) {
        MatrixXd r1(n, n), r2(n, n);
        for (Eigen::Index i = 0; i < n * n; ++i) {
            r1.data()[i] = gauss(rng);
            r2.data()[i] = gauss(rng);
        }
        const MatrixXd q = Eigen::HouseholderQR<MatrixXd>(r1).householderQ();
        const MatrixXd z = Eigen::HouseholderQR<MatrixXd>(r2).householderQ();
        qz.compute(q * (a / na) * z, q * (b / nb) * z, false);
    }
    if (qz.info() != Eigen::Success)
        throw KernelError("EIGEN", concat("QZ (generalized eigen) did not converge on a pencil of order ", n));
    // Eigenvalues of the quasi-triangular pair (S, T): 1x1 and 2x2 diagonal blocks.
    const MatrixXd& S = qz.matrixS();
    const MatrixXd& T = qz.matrixT();
    const double scale = na / nb;
    auto keep = [&](Complex alpha, double beta) {
        if (std::abs(beta) > 1e-12 * std::abs(alpha) && beta != 0.0) out.push_back(scale * alpha / beta);
    };
    for (Eigen::Index i = 0; i < S.rows();) {
        if (i + 1 < S.rows() && S(i + 1, i) != 0.0) {
            // A 2x2 block: the eigenvalues of (S_blk, T_blk) with T_blk upper triangular.
            const MatrixXd sb = S.block(i, i, 2, 2), tb = T.block(i, i, 2, 2);
            Eigen::GeneralizedEigenSolver<MatrixXd> ges(sb, tb, false);
            for (int k = 0; k < 2; ++k) keep(ges.alphas()(k), ges.betas()(k));
            i += 2;
        } else {
            keep(Complex(S(i, i), 0.0), T(i, i));
            i += 1;
        }
    }
    return out;
}

// Golden-section search of the minimum of f on [lo, hi].
std::pair<double, double> goldenMinimum(const std::function<double(double)>& f, double lo, double hi) {
    const double invPhi = (std::sqrt(5.0) - 1.0) / 2.0;
    double a = lo, b = hi;
    double x1 = b - invPhi * (b - a), x2 = a + invPhi * (b - a);
    double f1 = f(x1), f2 = f(x2);
    for (int it = 0; it < 200 && (b - a) > 1e-14 * std::max(std::abs(b), 1e-300); ++it) {
        if (f1 <= f2) {
            b = x2; x2 = x1; f2 = f1;
            x1 = b - invPhi * (b - a); f1 = f(x1);
        } else {
            a = x1; x1 = x2; f1 = f2;
            x2 = a + invPhi * (b - a); f2 = f(x2);
        }
    }
    return f1 <= f2 ? std::make_pair(x1, f1) : std::make_pair(x2, f2);
}

PassivityReport analysePassivity(const PencilForm& form, const std::vector<Complex>& poles,
                                 const HermitianPart& herm, int pointsPerDecade) {
    if (pointsPerDecade < 1)
        throw KernelError("BADARG", concat("-points_per_decade must be >= 1, got ", pointsPerDecade));
    PassivityReport rep;
    {
        const VectorXd gEig = symmetricEigenvalues(form.G + form.G.transpose());
        const VectorXd cEig = symmetricEigenvalues(0.5 * (form.C + form.C.transpose()));
        rep.gSymMinEig = gEig.size() ? gEig.minCoeff() : 0.0;
        rep.cMinEig = cEig.size() ? cEig.minCoeff() : 0.0;
    }

    // The physical band: poles up to 1e10 times the slowest. A reduced RLC deck's nearly
    // capacitance-free directions put spurious poles at 1e22..1e25 rad/s, where G + jwC is
    // singular to rounding and a direct Re(Y) loses every digit; its
    // passivity there is the structural numbers' (G + G^T, C), which the report gives too.
    double poleMin = std::numeric_limits<double>::infinity(), poleMax = 0.0;
    for (const Complex& p : poles)
        if (std::abs(p) > 0.0) poleMin = std::min(poleMin, std::abs(p));
    const double band = 1e10 * poleMin;
    for (const Complex& p : poles)
        if (std::abs(p) > 0.0 && std::abs(p) <= band) poleMax = std::max(poleMax, std::abs(p));
    if (poleMax == 0.0) {
        // No finite nonzero pole: fall back to the G/C scale, else 1 rad/s.
        const double cn = form.C.norm(), gn = form.G.norm();
        poleMin = poleMax = (cn > 0 && gn > 0) ? gn / cn : 1.0;
    }

    std::vector<double> grid{0.0};
    const double lo = 1e-2 * poleMin, hi = 1e2 * poleMax;
    const int steps = std::max(1, static_cast<int>(std::ceil(std::log10(hi / lo) * pointsPerDecade)));
    for (int k = 0; k <= steps; ++k) grid.push_back(lo * std::pow(hi / lo, static_cast<double>(k) / steps));
    for (const Complex& p : poles) {
        if (!(std::abs(p) <= band)) continue;
        if (std::abs(p) > 0.0) grid.push_back(std::abs(p));
        if (std::abs(p.imag()) > 0.0) grid.push_back(std::abs(p.imag()));
    }

    // Even pencil on the impedance form: det(A + sE) = 0 iff H(s) + H(-s)^T is singular.
    const Eigen::Index n = form.G.rows(), p = form.B.cols();
    // Balanced: with gs = max|G|, G/gs, C/max|C| and D gs describe gs H(s) at s = omega0 s',
    // omega0 = gs/max|C|; the zeros of H(jw) + H(jw)^H are unchanged and the pencil's blocks are
    // all of order 1 (B and L are 0/1 incidences for nets).
    const double gs = maxAbs(form.G) > 0 ? maxAbs(form.G) : 1.0;
    const double cs = maxAbs(form.C) > 0 ? maxAbs(form.C) : 1.0;
    const double omega0 = gs / cs;
    MatrixXd pencilA = MatrixXd::Zero(2 * n + p, 2 * n + p);
    MatrixXd pencilE = MatrixXd::Zero(2 * n + p, 2 * n + p);
    pencilA.block(0, 0, n, n) = form.G / gs;
    pencilA.block(0, 2 * n, n, p) = -form.B;
    pencilA.block(n, n, n, n) = form.G.transpose() / gs;
    pencilA.block(n, 2 * n, n, p) = -form.L;
    pencilA.block(2 * n, 0, p, n) = form.L.transpose();
    pencilA.block(2 * n, n, p, n) = form.B.transpose();
    pencilA.block(2 * n, 2 * n, p, p) = (form.D + form.D.transpose()) * gs;
    pencilE.block(0, 0, n, n) = form.C / cs;
    pencilE.block(n, n, n, n) = -form.C.transpose() / cs;
    std::vector<double> candidates;
    for (const Complex& scaled : finiteGeneralizedEigenvalues(pencilA, -pencilE)) {
        const Complex lambda = omega0 * scaled;
        // Infinite eigenvalues come back as huge spurious values; keep the imaginary ones.
        if (std::abs(lambda) > 1e3 * poleMax) continue;
        if (std::abs(lambda.real()) > 1e-8 * std::abs(lambda)) continue;
        const double omega = std::abs(lambda.imag());
        if (!(omega > 0.0)) continue;
        bool duplicate = false;
        for (double w : candidates) duplicate |= std::abs(w - omega) <= 1e-9 * omega;
        if (!duplicate) candidates.push_back(omega);
    }
    std::sort(candidates.begin(), candidates.end());
    rep.candidates = static_cast<int>(candidates.size());
    for (double w : candidates) {
        grid.push_back(w * (1.0 - 1e-6));
        grid.push_back(w * (1.0 + 1e-6));
    }
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    std::vector<Extremes> values;
    values.reserve(grid.size());
    for (double w : grid) values.push_back(hermitianExtremes(herm, w));
    size_t argMin = 0, argMax = 0;
    double scale = 0.0;
    for (size_t k = 0; k < grid.size(); ++k) {
        if (values[k].lambdaMin < values[argMin].lambdaMin) argMin = k;
        if (values[k].lambdaMax > values[argMax].lambdaMax) argMax = k;
        scale = std::max({scale, std::abs(values[k].lambdaMin), std::abs(values[k].lambdaMax)});
    }
    rep.gridPoints = static_cast<int>(grid.size());

    // Refine both extremes between their grid neighbours (the grid alone put the
    // maximum of the oracle 6 % off in omega).
    auto neighbours = [&](size_t k) {
        return std::make_pair(grid[k > 0 ? k - 1 : 0], grid[std::min(k + 1, grid.size() - 1)]);
    };
    rep.reOmega = grid[argMin];
    rep.reLambdaMin = values[argMin].lambdaMin;
    {
        auto [a, b] = neighbours(argMin);
        if (b > a) {
            auto best = goldenMinimum([&](double w) { return hermitianExtremes(herm, w).lambdaMin; }, a, b);
            if (best.second < rep.reLambdaMin) {
                rep.reOmega = best.first;
                rep.reLambdaMin = best.second;
            }
        }
    }
    rep.reOmegaMax = grid[argMax];
    rep.reLambdaMax = values[argMax].lambdaMax;
    {
        auto [a, b] = neighbours(argMax);
        if (b > a) {
            auto best = goldenMinimum([&](double w) { return -hermitianExtremes(herm, w).lambdaMax; }, a, b);
            if (-best.second > rep.reLambdaMax) {
                rep.reOmegaMax = best.first;
                rep.reLambdaMax = -best.second;
            }
        }
    }
    scale = std::max({scale, std::abs(rep.reLambdaMin), std::abs(rep.reLambdaMax)});
    // Denominator: max over omega of the spectral radius of Herm; equals max lambda_max
    // for a passive model and keeps the sign meaningful for a non-passive one.
    rep.reRatio = scale > 0 ? rep.reLambdaMin / scale : 0.0;

    // A candidate counts only if lambda_min changes sign across it; values inside
    // the round-off floor carry no sign (a Laplacian Y(0) has an exact zero).
    const double noise = 1e-13 * scale;
    auto sign = [&](double x) { return x > noise ? 1 : (x < -noise ? -1 : 0); };
    for (double w : candidates) {
        const int below = sign(hermitianExtremes(herm, w * (1.0 - 1e-4)).lambdaMin);
        const int above = sign(hermitianExtremes(herm, w * (1.0 + 1e-4)).lambdaMin);
        if (below * above < 0) rep.crossingOmegas.push_back(w);
    }
    rep.crossings = static_cast<int>(rep.crossingOmegas.size());

    if (rep.crossingOmegas.empty()) {
        rep.bandRatio = rep.reRatio;
    } else {
        const std::vector<double>& xs = rep.crossingOmegas;
        std::vector<double> mids{xs.front() / std::sqrt(10.0)};
        for (size_t k = 0; k + 1 < xs.size(); ++k) mids.push_back(std::sqrt(xs[k] * xs[k + 1]));
        mids.push_back(xs.back() * std::sqrt(10.0));
        double worst = std::numeric_limits<double>::infinity();
        for (double w : mids) worst = std::min(worst, hermitianExtremes(herm, w).lambdaMin);
        rep.bandRatio = scale > 0 ? worst / scale : 0.0;
    }
    return rep;
}

MatrixXcd hermitianOf(const MatrixXcd& h) { return 0.5 * (h + h.adjoint()); }


// Dense G and C of a net's MNA: nodes only for an RC net, inductor currents after the nodes for
// one with L, K or VCCS (rlc.cpp). `what` and `limit` name the caller's size limit.
void denseMna(const Network& net, MatrixXd& g, MatrixXd& c, int limit, const char* what) {
    if (net.hasRlc()) validateMna(net);
    else validateNetwork(net, false);
    const int n = net.nnodes + static_cast<int>(net.inductors.size());
    if (n > limit) throw KernelError("TOOBIG", concat(what, " is dense; ", n, " states > ", limit));
    if (net.hasRlc()) {
        const Mna mna = assembleMna(net);
        g = MatrixXd(mna.G);
        c = MatrixXd(mna.C);
    } else {
        g = MatrixXd(conductanceMatrix(net));
        c = MatrixXd(capacitanceMatrix(net));
    }
}

// The voltage-driven port admittance Y(jw) = Schur complement of G + jwC onto the ports, on the
// states permuted ports first.
class PortSchur {
public:
    PortSchur(const MatrixXd& g, const MatrixXd& c, const std::vector<int>& ports)
        : n_(static_cast<int>(g.rows())), m_(static_cast<int>(ports.size())) {
        std::vector<char> isPort(static_cast<size_t>(n_), 0);
        for (int p : ports) isPort[static_cast<size_t>(p)] = 1;
        std::vector<int> order(ports.begin(), ports.end());
        for (int i = 0; i < n_; ++i)
            if (!isPort[static_cast<size_t>(i)]) order.push_back(i);
        g_.resize(n_, n_);
        c_.resize(n_, n_);
        for (int i = 0; i < n_; ++i)
            for (int j = 0; j < n_; ++j) {
                g_(i, j) = g(order[static_cast<size_t>(i)], order[static_cast<size_t>(j)]);
                c_(i, j) = c(order[static_cast<size_t>(i)], order[static_cast<size_t>(j)]);
            }
    }
    int interior() const { return n_ - m_; }
    const MatrixXd& g() const { return g_; }
    const MatrixXd& c() const { return c_; }
    // A node with no element (a VCCS control node used nowhere else), or an exact lossless
    // interior resonance, leaves the interior block singular: Y is undefined there, an error.
    MatrixXcd admittance(double omega) const {
        const MatrixXcd k = g_.cast<Complex>() + Complex(0.0, omega) * c_.cast<Complex>();
        MatrixXcd y = k.topLeftCorner(m_, m_);
        const int ni = n_ - m_;
        if (ni > 0) {
            Eigen::PartialPivLU<MatrixXcd> lu(k.bottomRightCorner(ni, ni));
            const MatrixXcd x = lu.solve(k.bottomLeftCorner(ni, m_));
            if (!x.allFinite() || !(lu.rcond() > 1e-15))
                throw KernelError("SINGULAR", concat("interior block G + jwC is singular at omega ", omega,
                                                     " (a node without elements, e.g. a control node used nowhere else?)"));
            y -= k.topRightCorner(m_, ni) * x;
        }
        return y;
    }

private:
    int n_, m_;
    MatrixXd g_, c_;
};

}  // namespace

MatrixXcd portAdmittance(const Network& net, double omega) {
    if (net.ports.empty()) throw KernelError("NOPORTS", "port list is empty");
    MatrixXd g, c;
    denseMna(net, g, c, kMaxPassivityNodes, "port admittance");
    return PortSchur(g, c, net.ports).admittance(omega);
}

PassivityReport netPassivity(const Network& net, int pointsPerDecade) {
    validateNetwork(net, true);
    PencilForm form;
    denseMna(net, form.G, form.C, kMaxPassivityNodes, "passivity (meant for reduced models)");
    const int n = static_cast<int>(form.G.rows()), m = static_cast<int>(net.ports.size());
    form.B = portIncidence(n, net.ports);
    form.L = form.B;
    form.D = MatrixXd::Zero(m, m);
    const PortSchur schur(form.G, form.C, net.ports);
    const int ni = schur.interior();

    std::vector<Complex> poles;
    for (const Complex& lambda : finiteGeneralizedEigenvalues(schur.g().bottomRightCorner(ni, ni),
                                                              schur.c().bottomRightCorner(ni, ni)))
        poles.push_back(-lambda);
    bool anyPole = false;
    for (const Complex& p : poles) anyPole |= std::abs(p) > 0.0;
    if (!anyPole) {
        poles.clear();
        for (const Complex& lambda : finiteGeneralizedEigenvalues(form.G, form.C)) poles.push_back(-lambda);
    }
    HermitianPart herm = [&schur](double omega) { return hermitianOf(schur.admittance(omega)); };
    return analysePassivity(form, poles, herm, pointsPerDecade);
}

PassivityReport descriptorPassivity(const MatrixXd& G, const MatrixXd& C, const MatrixXd& B,
                                    const MatrixXd& L, const MatrixXd& D, int pointsPerDecade) {
    const Eigen::Index n = G.rows(), p = B.cols();
    if (n == 0 || G.cols() != n || C.rows() != n || C.cols() != n || B.rows() != n ||
        L.rows() != n || L.cols() != p || D.rows() != p || D.cols() != p || p == 0)
        throw KernelError("SIZE", concat("need G, C n x n, B and L n x p, D p x p with n, p >= 1; got G ",
                                         G.rows(), "x", G.cols(), ", C ", C.rows(), "x", C.cols(),
                                         ", B ", B.rows(), "x", B.cols(), ", L ", L.rows(), "x",
                                         L.cols(), ", D ", D.rows(), "x", D.cols()));
    if (n > kMaxPassivityNodes)
        throw KernelError("TOOBIG", concat("descriptor order ", n, " > ", kMaxPassivityNodes));
    for (const MatrixXd* m : {&G, &C, &B, &L, &D})
        if (!m->allFinite()) throw KernelError("BADARG", "matrix entries must be finite");
    PencilForm form{G, C, B, L, D};
    std::vector<Complex> poles;
    for (const Complex& lambda : finiteGeneralizedEigenvalues(G, C)) poles.push_back(-lambda);
    HermitianPart herm = [form](double omega) {
        const MatrixXcd k = form.G.cast<Complex>() + Complex(0.0, omega) * form.C.cast<Complex>();
        Eigen::PartialPivLU<MatrixXcd> lu(k);
        const MatrixXcd x = lu.solve(form.B.cast<Complex>());
        if (!x.allFinite() || !(lu.rcond() > 1e-15))
            throw KernelError("SINGULAR", concat("G + jwC is singular at omega ", omega));
        const MatrixXcd h = form.L.transpose().cast<Complex>() * x + form.D.cast<Complex>();
        return hermitianOf(h);
    };
    return analysePassivity(form, poles, herm, pointsPerDecade);
}

double selftestEigenSizeMismatch() {
    const MatrixXd a = MatrixXd::Ones(2, 3);
    const MatrixXd b = MatrixXd::Ones(3, 2);
    const MatrixXd sum = a + b;  // 2x3 + 3x2: Eigen asserts on the sizes
    return sum.sum();
}

}  // namespace wovel

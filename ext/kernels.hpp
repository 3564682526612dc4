// Numerical kernels of wovelkern: MNA assembly, moments, PRIMA reduction with
// a port-preserving (optionally Laplacian) basis, passivity checks.
// Pure C++/Eigen; tcl.h is deliberately not included here (glue.cpp only).
#pragma once

#include "wovel_eigen.hpp"

#include <string>
#include <vector>

namespace wovel {

// Two-terminal element; node -1 is ground.
struct Element {
    int nodeA;
    int nodeB;
    double value;
};

// Mutual coupling (SPICE K) between inductors a and b (indices into Network::inductors):
// M = k sqrt(L_a L_b), |k| < 1.
struct Mutual {
    int a, b;
    double k;
};

// Voltage-controlled current source (SPICE G): g (v_ctlP - v_ctlN) flows from outP through the
// source to outN. Only reduced decks carry them (the realization of PRIMA on an RLC net).
struct Vccs {
    int outP, outN, ctlP, ctlN;
    double g;
};

struct Network {
    int nnodes = 0;
    std::vector<Element> resistors;   // ohms, nonzero, may be negative
    std::vector<Element> capacitors;  // farads, may be negative
    std::vector<Element> inductors;   // henries, > 0 in inputs; current flows nodeA -> nodeB
    std::vector<Mutual> mutuals;
    std::vector<Vccs> vccs;
    std::vector<int> ports;           // ports[0] is the driver port

    // Anything beyond R and C: such a net goes through the RLC MNA (rlc.cpp).
    bool hasRlc() const { return !inductors.empty() || !vccs.empty(); }
};

struct MnaCheck {
    double gSymMinEig, gSymMaxEig;  // eigenvalues of G + G^T
    double cMinEig, cMaxEig;        // eigenvalues of (C + C^T)/2
    double gAsym, cAsym;            // max |A - A^T|
};

struct ReduceOptions {
    int q = 0;             // block iterations; 0 = choose automatically
    double tol = 1e-3;     // automatic order: largest relative change of a sink's 50 % delay
                           // or 20-80 % slew between q and q+1
    int maxQ = 40;         // automatic order: give up (error ORDER) past this q
    int driver = 0;        // port index of the driver
    double rdrive = 0.0;   // ohms behind the ideal step (0 = ideal source at the driver)
};

// Step response of a model at each port (ideal step at the driver behind rdrive): the 50 %
// delay and the 20-80 % slew, in seconds, thresholds relative to the final value. The
// driver's own entries are 0 when rdrive = 0.
struct StepMetrics {
    std::vector<double> delay, slew;
    std::vector<double> peak;  // RLC models: peak |v| of a quiet port (final value 0), else 0
};

struct OrderStep {
    int q = 0, size = 0;
    double delayChange = 0, slewChange = 0;  // largest over the sinks, from q to q + 1
};

struct ReducedModel {
    Eigen::MatrixXd G, C;  // first `ports` reduced nodes are the ports
    int ports = 0, q = 0, blocks = 0, deflated = 0;
    double orthError = 0;  // max |U^T G U - I| of the interior columns
    bool laplacian = false;  // the pins' rows of G sum to zero: no resistor to ground at a pin
    std::string basis;     // how the basis was chosen, for the report
    double maxRowSum = 0;  // max over the pins' rows |sum_j G_ij| / max |G_ij| of the pin block
    bool automatic = false;
    std::vector<OrderStep> steps;  // automatic order: every q tried
    double lastChange = 0;         // automatic order: change between q and q+1
    StepMetrics metrics;           // of the returned model
    std::vector<std::vector<double>> originalMoments;  // per port m0..mK of the input net
};

struct PassivityReport {
    double reRatio = 0;      // min_w lambda_min / max_w max|lambda|
    double reOmega = 0;      // omega of the minimum, rad/s
    double reLambdaMin = 0;  // that lambda_min (S for nets)
    double reLambdaMax = 0;  // max_w lambda_max
    double reOmegaMax = 0;   // omega of that maximum
    int crossings = 0;
    std::vector<double> crossingOmegas;
    double bandRatio = 0;
    double gSymMinEig = 0;
    double cMinEig = 0;
    int gridPoints = 0;
    int candidates = 0;  // imaginary even-pencil eigenvalues before validation
};

Eigen::SparseMatrix<double> conductanceMatrix(const Network& net);
Eigen::SparseMatrix<double> capacitanceMatrix(const Network& net);

// Also refuses a net with inductors or controlled sources (error RLC): the RC kernels would
// reduce it as if they were absent.
void validateNetwork(const Network& net, bool requirePorts);  // R, C and ports only
// The RC-only kernels (reducePrima, portMoments) refuse a net with L or VCCS (error RLC).
void rejectRlc(const Network& net);

// Component of every node (index nnodes stands for ground) in the graph of the resistors.
std::vector<int> resistorComponents(const Network& net);
// The same over resistors and inductors (an inductor is a short at DC); equal to
// resistorComponents on an RC net.
std::vector<int> dcComponents(const Network& net);

// Every node has a resistor path to `driverNode` or to ground (else G is singular).
void checkResistivePaths(const Network& net, int driverNode);

MnaCheck mnaCheck(const Network& net);

// Step-response moments m0..mOrder at every port (ports order).
std::vector<std::vector<double>> portMoments(const Network& net, int driver,
                                             double rdrive, int order);

// PRIMA block Arnoldi at s0 = 0 with a port-preserving (Laplacian where it can be) basis; one
// sparse factorisation of the driven G serves the Krylov space and the original's moments.
ReducedModel reducePrima(const Network& net, const ReduceOptions& options);

// Step metrics of a dense model whose first `ports` nodes are the ports.
StepMetrics stepMetrics(const Eigen::MatrixXd& G, const Eigen::MatrixXd& C, int ports, int driver,
                        double rdrive);

PassivityReport netPassivity(const Network& net, int pointsPerDecade);

// Voltage-driven port admittance Y(j omega) at the ports (Schur complement of G + jwC), any net.
Eigen::MatrixXcd portAdmittance(const Network& net, double omega);

PassivityReport descriptorPassivity(const Eigen::MatrixXd& G, const Eigen::MatrixXd& C,
                                    const Eigen::MatrixXd& B, const Eigen::MatrixXd& L,
                                    const Eigen::MatrixXd& D, int pointsPerDecade);

// Deliberately trips an Eigen size assertion; used by the test that proves an
// Eigen assertion surfaces as a Tcl error instead of aborting the process.
double selftestEigenSizeMismatch();

constexpr int kMaxDenseNodes = 3000;       // mna_check
constexpr int kMaxPassivityNodes = 2000;  // passivity, descriptor_passivity

}  // namespace wovel

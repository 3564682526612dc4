// Numerical kernels of wovelkern: MNA assembly, moments, PRIMA reduction with
// a port-preserving (optionally Laplacian) basis, passivity checks.
// Pure C++/Eigen; tcl.h is deliberately not included here (glue.cpp only).
#pragma once

#include "wovel_eigen.hpp"

#include <vector>

namespace wovel {

// Two-terminal element; node -1 is ground.
struct Element {
    int nodeA;
    int nodeB;
    double value;
};

struct Network {
    int nnodes = 0;
    std::vector<Element> resistors;   // ohms, nonzero, may be negative
    std::vector<Element> capacitors;  // farads, may be negative
    std::vector<int> ports;           // ports[0] is the driver port
};

struct MnaCheck {
    double gSymMinEig, gSymMaxEig;  // eigenvalues of G + G^T
    double cMinEig, cMaxEig;        // eigenvalues of (C + C^T)/2
    double gAsym, cAsym;            // max |A - A^T|
};

struct ReduceOptions {
    int q = 0;
    int maxBlocks = -1;  // planted-fault hook: -1 means no cap
    bool swapPorts = false;  // planted-fault hook
    int swapA = 0, swapB = 0;
};

struct ReducedModel {
    Eigen::MatrixXd G, C;  // first `ports` reduced nodes are the ports
    int ports = 0, q = 0, blocks = 0, deflated = 0;
    double orthError = 0;
    bool laplacian = false;
    double maxRowSum = 0;  // max_i |sum_j G_ij| / max |G_ij|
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

void validateNetwork(const Network& net, bool requirePorts);

MnaCheck mnaCheck(const Network& net);

// Step-response moments m0..mOrder at every port (ports order).
std::vector<std::vector<double>> portMoments(const Network& net, int driver,
                                             double rdrive, int order);

ReducedModel reducePrima(const Network& net, const ReduceOptions& options);

PassivityReport netPassivity(const Network& net, int pointsPerDecade);

PassivityReport descriptorPassivity(const Eigen::MatrixXd& G, const Eigen::MatrixXd& C,
                                    const Eigen::MatrixXd& B, const Eigen::MatrixXd& L,
                                    const Eigen::MatrixXd& D, int pointsPerDecade);

// Deliberately trips an Eigen size assertion; used by the test that proves an
// Eigen assertion surfaces as a Tcl error instead of aborting the process.
double selftestEigenSizeMismatch();

constexpr int kMaxDenseNodes = 3000;       // mna_check
constexpr int kMaxPassivityNodes = 2000;  // passivity, descriptor_passivity

}  // namespace wovel

// RLC nets: MNA in PRIMA form with inductor currents, moments with quiet lines held, and the
// two reductions of an RLC net: PRIMA on the whole state (q moments) and the
// split congruence SCT (2q moments, RLC block structure kept). No tcl.h here.
#pragma once

#include "kernels.hpp"

#include <string>
#include <vector>

namespace wovel {

// x = [v; i_L]: G = [[N + VCCS, E], [-E^T, 0]] (KVL rows negated), C = blockdiag(Q, H) with the
// mutual inductances M = k sqrt(L_a L_b) in H.
struct Mna {
    int nodes = 0, currents = 0;
    Eigen::SparseMatrix<double> G, C;
    int size() const { return nodes + currents; }
};
Mna assembleMna(const Network& net);

// Ports held at 0 V while the driver switches: the first port of every DC component (resistors
// and inductors) that reaches neither the driver nor ground. On a coupled bus these are the near
// ends of the quiet lines, where their own drivers sit at rest. Port indices, ascending.
std::vector<int> quietPorts(const Network& net, int driverPort);

struct RlcOptions {
    std::string method = "sct";  // "sct" or "prima"
    int q = 0;                   // block iterations; 0 = automatic
    double tol = 1e-3;
    int maxQ = 40;
    int driver = 0;              // port index
    double rdrive = 0.0;
    std::vector<int> held;       // port indices held at 0 V (quietPorts of the input)
};

struct RlcModel {
    std::string method, basis;
    int ports = 0, q = 0, blocks = 0, deflated = 0, claimed = 0, nullFixes = 0;
    bool automatic = false;
    std::vector<OrderStep> steps;
    double lastChange = 0;
    // The reduced descriptor before realization, ports first: SCT [[N, E], [-E^T, 0]] with
    // blockdiag(Q, H) on `nodeStates` node and the rest current states; PRIMA V^T G V, V^T C V.
    Eigen::MatrixXd Ghat, Chat;
    int nodeStates = 0;
    // The realization on r nodes, the first `ports` being the pins: R and Cn are symmetric
    // stamp matrices (conductance, capacitance), S the skew conductance written as VCCS (PRIMA
    // only), and one inductor from node inductorNode[j] to ground of inductance[j] henries (SCT).
    Eigen::MatrixXd R, Cn, S;
    std::vector<int> inductorNode;
    std::vector<double> inductance;
    StepMetrics metrics;
    std::vector<std::vector<double>> originalMoments;  // per port m0..m_{claimed-1}
    std::vector<int> held;                             // quietPorts of the input
};

RlcModel reduceRlc(const Network& net, const RlcOptions& options);

// Step moments m0..order at every port: ideal step (or behind rdrive) at driverNode, the nodes
// `heldNodes` at 0 V. Any network (R, C, L, K, VCCS).
std::vector<std::vector<double>> mnaPortMoments(const Network& net, int driverNode, double rdrive,
                                                const std::vector<int>& heldNodes, int order);

// 50 % delay, 20-80 % slew and (quiet ports, final value 0) peak |v| of the step response of a
// dense descriptor model whose first `ports` states are the ports, from its poles and residues.
StepMetrics descriptorStepMetrics(const Eigen::MatrixXd& G, const Eigen::MatrixXd& C, int ports, int driver,
                                  double rdrive, const std::vector<int>& held);

// validateNetwork plus the inductors, couplings and VCCS (id BADARG).
void validateMna(const Network& net);

}  // namespace wovel

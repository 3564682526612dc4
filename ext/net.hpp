// The net model read from SPICE or SPEF: compact arrays behind a handle, as OpenSTA keeps its
// parasitics in C++. Pins are nodes 0..pins-1 (in the order the reader gives), internal nodes
// follow in order of first appearance; ground is -1. No tcl.h here.
#pragma once

#include "kernels.hpp"

#include <string>
#include <string_view>
#include <vector>

namespace wovel {

struct InputWarning {
    int line = 0;
    std::string kind;     // short id: TOTAL_CAP, DUP_NET, DUP_ID, RES_PIN_NOT_IN_CONN, ...
    std::string message;  // without the FILE:LINE prefix
};

struct Net {
    std::string file;    // the path as the user gave it
    std::string format;  // "spice" or "spef"
    std::string name;    // subckt or *D_NET name (SPEF name-map references resolved)
    int line = 0;        // line of .subckt / *D_NET
    Network network;     // ports = 0..pins-1 (every pin is a port)
    std::vector<std::string> nodeNames;  // index -> name as first written
    std::vector<int> nodeLine;           // first line that names the node
    std::vector<int> resistorLine;       // per network.resistors entry
    std::vector<int> capacitorLine;      // per network.capacitors entry
    std::vector<int> inductorLine;       // per network.inductors entry
    std::vector<std::string> inductorName;  // SPICE element name (SPEF: "*INDUC <id>"), for messages
    std::vector<int> mutualLine;         // per network.mutuals entry
    std::vector<std::string> mutualName;
    std::vector<int> vccsLine;           // per network.vccs entry
    std::vector<std::string> pinDirection;  // SPEF: "I", "O" or "B" (empty for SPICE)
    std::vector<std::string> pinKind;       // SPEF: "*I" or "*P" (empty for SPICE)
    int driver = 0;                         // pin index
    std::vector<InputWarning> warnings;

    int pins() const { return static_cast<int>(network.ports.size()); }
};

struct ReadOptions {
    std::string net;     // subckt / *D_NET to read; empty = the first
    std::string driver;  // pin to drive; empty = the reader's rule
    bool allowNegative = false;  // SPICE only: reduced decks carry negative R and C
    bool namesOnly = false;      // SPEF only: read no net, list them (spefNetNames)
};

// Both throw KernelError with id INPUT (plain "FILE:LINE: message") on bad input.
Net readSpiceNet(const std::string& path, const ReadOptions& options);
Net readSpefNet(const std::string& path, const ReadOptions& options);
// The names of every *D_NET of a SPEF file, in file order (name-map references resolved).
std::vector<std::string> spefNetNames(const std::string& path);

// Number rules, exposed for tests: SPICE (scale suffixes and unit names, no octal or hex) and
// IEEE 1481 (plain decimal floats). Both return false on anything else, including values that
// overflow or underflow a double; `why` then says which.
bool parseSpiceNumber(std::string_view text, double& value, std::string& why);
bool parseSpefNumber(std::string_view text, double& value, std::string& why);

// Moments m0..mK at every pin by the O(n) path walk on a resistor tree with grounded
// capacitors (the Elmore recursion carried to higher moments). Shares no code with the MNA kernels.
std::vector<std::vector<double>> treeMoments(const Net& net, int order, double rdrive);

}  // namespace wovel

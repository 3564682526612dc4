// What both readers share: loading a file, FILE:LINE errors, number syntax, a node registry
// and the checks made once a net's elements are known. No tcl.h here.
#pragma once

#include "net.hpp"

#include <string>
#include <string_view>
#include <cstdint>
#include <vector>

namespace wovel {

// "FILE:LINE: message" as a KernelError with id INPUT (or the id given).
[[noreturn]] void inputError(const std::string& file, int line, const std::string& message,
                             const std::string& id = "INPUT");
[[noreturn]] void fileError(const std::string& file, const std::string& message);

// Whole file into memory (one read); errors name the file.
std::string loadFile(const std::string& path);

// Whitespace-separated words of a line.
void splitWords(std::string_view line, std::vector<std::string_view>& words);

std::string lower(std::string_view s);

// Node names -> indices while a net is read: open addressing over the names themselves, so
// that a million nodes cost no allocation beyond their names. With foldCase the key is the
// lower-case name (SPICE) and the display name keeps the first spelling.
class NodeRegistry {
public:
    explicit NodeRegistry(bool foldCase = false) : fold_(foldCase) { slots_.assign(1024, 0); }
    int find(std::string_view key) const;
    // The index of key, added with its display name and first line when new.
    int add(std::string_view key, std::string_view display, int line);
    // A new node that the caller indexes itself (never found by name here).
    int append(std::string_view display, int line) {
        names.emplace_back(display);
        lines.push_back(line);
        if (fold_) keys_.emplace_back();
        return static_cast<int>(names.size()) - 1;
    }
    size_t size() const { return names.size(); }
    std::vector<std::string> names;
    std::vector<int> lines;

private:
    static uint64_t hash(std::string_view s) {
        uint64_t h = 1469598103934665603ull;
        for (unsigned char ch : s) h = (h ^ ch) * 1099511628211ull;
        return h ^ (h >> 29);
    }
    const std::string& keyOf(int k) const { return fold_ ? keys_[static_cast<size_t>(k)] : names[static_cast<size_t>(k)]; }
    void grow();
    bool fold_;
    std::vector<std::string> keys_;
    std::vector<uint64_t> slots_;  // 0 empty, else hash tag (high 32 bits) | index + 1
    size_t used_ = 0;
};

// Checks every node has a DC path that fixes its voltage (else G is singular), by a union-find
// over the resistors (and inductors), ground taking part. An RC net: every node reaches the
// driver pin or ground through resistors. A net with inductors or VCCS (coupled lines: a quiet
// line reaches the driver through no DC path at all): every node reaches some pin or ground
// through resistors and inductors, and a node on a VCCS is left to the kernel. The error names
// the first line of the node.
void checkConnected(const Net& net);

// Checks on the inductors once a net is complete: no loop made of inductors only (the error at
// the inductor that closes it, naming the loop), and for every group of inductors linked by
// mutual couplings a positive definite inductance matrix (the error at the group's last K).
void checkInductors(const Net& net);

// "a, b, c" of at most `limit` names, then ", ... (N in all)".
std::string nameList(const std::vector<std::string>& names, size_t limit = 10);

}  // namespace wovel

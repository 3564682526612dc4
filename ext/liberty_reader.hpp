// Generic Liberty (.lib, .lib.gz) reader: groups `name (args) { ... }`, simple attributes
// `name : value ;`, complex attributes `name (a, b, ...) ;`, `/* */` comments, backslash line
// continuations, quoted strings (which may span lines). No tcl.h here; no knowledge of what a
// timing table means (the Tcl layer interprets the groups).
#pragma once

#include <string>
#include <unordered_set>
#include <vector>

namespace wovel {

struct LibertyAttribute {
    std::string name;
    bool complex = false;             // `name (a, b) ;` rather than `name : value ;`
    std::vector<std::string> values;  // quotes stripped; a simple attribute has one
    int line = 0;
};

struct LibertyGroup {
    std::string type;               // library, cell, pin, timing, cell_rise, ...
    std::vector<std::string> args;  // quotes stripped
    int line = 0;
    std::vector<LibertyAttribute> attributes;  // in file order
    std::vector<LibertyGroup> groups;          // in file order
};

struct LibertyReadOptions {
    // Cell groups (of the library group) to parse; the others are skipped by brace matching
    // only. allCells: every cell is parsed (cells is then ignored).
    bool allCells = true;
    std::unordered_set<std::string> cells;
    // Stop at the library's first cell group: the header (library attributes and the groups
    // before the first cell). A .gz file is decompressed only as far as needed.
    bool headerOnly = false;
};

// The library group of PATH. Errors: KernelError "FILE:LINE: message" (id INPUT), or
// "FILE: message" when the file cannot be read or decompressed.
LibertyGroup readLiberty(const std::string& path, const LibertyReadOptions& options);

}  // namespace wovel

#include "reader_util.hpp"

#include <Eigen/SparseCholesky>

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <numeric>

#include <sys/stat.h>

namespace wovel {

namespace {
// Control bytes of the input (a NUL would cut the message short) shown as \xNN.
std::string printable(const std::string& text) {
    std::string out;
    for (unsigned char ch : text) {
        if (ch < 0x20 && ch != '\t') {
            char buf[8];
            std::snprintf(buf, sizeof buf, "\\x%02x", ch);
            out += buf;
        } else {
            out += static_cast<char>(ch);
        }
    }
    return out;
}
}  // namespace

void inputError(const std::string& file, int line, const std::string& message, const std::string& id) {
    throw KernelError(id, file + ":" + std::to_string(line) + ": " + printable(message), true);
}

void fileError(const std::string& file, const std::string& message) {
    throw KernelError("INPUT", file + ": " + message, true);
}

std::string loadFile(const std::string& path) {
    struct stat info;
    if (::stat(path.c_str(), &info) == 0 && S_ISDIR(info.st_mode)) fileError(path, "is a folder, not a file");
    FILE* f = std::fopen(path.c_str(), "rb");
    if (!f) fileError(path, std::string("cannot read file: ") + std::strerror(errno));
    std::string text;
    char buffer[1 << 16];
    size_t got;
    if (std::fseek(f, 0, SEEK_END) == 0) {
        const long size = std::ftell(f);
        if (size > 0) text.reserve(static_cast<size_t>(size));
        std::rewind(f);
    }
    while ((got = std::fread(buffer, 1, sizeof buffer, f)) > 0) text.append(buffer, got);
    const bool failed = std::ferror(f);
    std::fclose(f);
    if (failed) fileError(path, "read error (is it a folder?)");
    return text;
}

void splitWords(std::string_view line, std::vector<std::string_view>& words) {
    words.clear();
    size_t i = 0;
    const size_t n = line.size();
    while (i < n) {
        while (i < n && (line[i] == ' ' || line[i] == '\t' || line[i] == '\r' || line[i] == '\f' ||
                         line[i] == '\v'))
            ++i;
        if (i >= n) break;
        size_t j = i;
        while (j < n && !(line[j] == ' ' || line[j] == '\t' || line[j] == '\r' || line[j] == '\f' ||
                          line[j] == '\v'))
            ++j;
        words.push_back(line.substr(i, j - i));
        i = j;
    }
}

std::string lower(std::string_view s) {
    std::string out(s);
    for (char& ch : out) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    return out;
}

namespace {

// Decimal mantissa and optional exponent: [+-](digits[.digits]|.digits)[e[+-]digits].
// Returns the length matched (0 if none).
size_t matchDecimal(std::string_view t) {
    size_t i = 0;
    const size_t n = t.size();
    if (i < n && (t[i] == '+' || t[i] == '-')) ++i;
    size_t digits = 0;
    while (i < n && t[i] >= '0' && t[i] <= '9') ++i, ++digits;
    if (i < n && t[i] == '.') {
        ++i;
        while (i < n && t[i] >= '0' && t[i] <= '9') ++i, ++digits;
    }
    if (digits == 0) return 0;
    if (i < n && (t[i] == 'e' || t[i] == 'E')) {
        size_t j = i + 1;
        if (j < n && (t[j] == '+' || t[j] == '-')) ++j;
        size_t expDigits = 0;
        while (j < n && t[j] >= '0' && t[j] <= '9') ++j, ++expDigits;
        if (expDigits > 0) i = j;
    }
    return i;
}

// The value of a matched decimal with its exponent shifted by `shift`, so that "10f" is the
// double nearest 1e-14 (exactly what "1e-14" or "10e-15" read as). Correctly rounded
// (from_chars); overflow, and underflow of a nonzero mantissa, are errors.
bool decimalValue(std::string_view mantissa, int shift, double& value, std::string& why) {
    char buffer[512];
    std::string_view text = mantissa;
    if (!text.empty() && text[0] == '+') text.remove_prefix(1);
    if (shift != 0) {
        const size_t e = text.find_first_of("eE");
        long exp = 0;
        std::string_view digits = text;
        if (e != std::string_view::npos) {
            std::string_view ev = text.substr(e + 1);
            bool neg = false;
            if (!ev.empty() && (ev[0] == '+' || ev[0] == '-')) {
                neg = ev[0] == '-';
                ev.remove_prefix(1);
            }
            for (char ch : ev) exp = std::min(exp * 10 + (ch - '0'), 100000L);
            if (neg) exp = -exp;
            digits = text.substr(0, e);
        }
        if (digits.size() > 400) {
            why = "too many digits";
            return false;
        }
        // digits, 'e', exponent: what snprintf would write, without its cost per value.
        std::memcpy(buffer, digits.data(), digits.size());
        size_t len = digits.size();
        buffer[len++] = 'e';
        const auto tail = std::to_chars(buffer + len, buffer + sizeof buffer, exp + shift);
        text = std::string_view(buffer, static_cast<size_t>(tail.ptr - buffer));
    }
    double v = 0;
    const auto res = std::from_chars(text.data(), text.data() + text.size(), v);
    if (res.ec == std::errc::result_out_of_range || !std::isfinite(v)) {
        why = "out of the range of a double";
        return false;
    }
    if (res.ec != std::errc() || res.ptr != text.data() + text.size()) {
        why = "not a number";
        return false;
    }
    if (v != 0.0 && std::fpclassify(v) == FP_SUBNORMAL) {
        why = "out of the range of a double";
        return false;
    }
    value = v;
    return true;
}

}  // namespace

bool parseSpiceNumber(std::string_view text, double& value, std::string& why) {
    const size_t len = matchDecimal(text);
    if (len == 0) {
        why = "not a SPICE number";
        return false;
    }
    char suffixBuffer[16];
    const std::string_view rawSuffix = text.substr(len);
    if (rawSuffix.size() >= sizeof suffixBuffer) {
        why = "not a SPICE number";
        return false;
    }
    for (size_t i = 0; i < rawSuffix.size(); ++i)
        suffixBuffer[i] = static_cast<char>(std::tolower(static_cast<unsigned char>(rawSuffix[i])));
    std::string_view suffix(suffixBuffer, rawSuffix.size());
    // Scale suffixes, longest first ("meg" before "m", "mil" before "m"). What follows the
    // scale may only be a unit name: anything else is a typo, not a value ("0x10", "10pz").
    struct Scale {
        std::string_view text;
        int pow10;
        bool mil;
    };
    static const Scale scales[] = {{"meg", 6, false}, {"mil", 0, true}, {"t", 12, false},
                                   {"g", 9, false},   {"k", 3, false},  {"m", -3, false},
                                   {"u", -6, false},  {"n", -9, false}, {"p", -12, false},
                                   {"f", -15, false}, {"a", -18, false}};
    int shift = 0;
    bool mil = false;
    for (const Scale& s : scales) {
        if (suffix.substr(0, s.text.size()) == s.text) {
            shift = s.pow10;
            mil = s.mil;
            suffix.remove_prefix(s.text.size());
            break;
        }
    }
    static const std::string_view units[] = {"", "ohm", "ohms", "f", "h", "v", "a", "s", "hz"};
    bool unitOk = false;
    for (std::string_view u : units) unitOk |= suffix == u;
    if (!unitOk) {
        why = "not a SPICE number";
        return false;
    }
    if (!decimalValue(text.substr(0, len), shift, value, why)) return false;
    if (mil) value *= 25.4e-6;
    return true;
}

bool parseSpefNumber(std::string_view text, double& value, std::string& why) {
    const size_t len = matchDecimal(text);
    if (len == 0 || len != text.size()) {
        why = "not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])";
        return false;
    }
    return decimalValue(text, 0, value, why);
}

int NodeRegistry::find(std::string_view key) const {
    const uint64_t h = hash(key);
    const uint64_t tag = h & 0xffffffff00000000ull;
    const size_t mask = slots_.size() - 1;
    for (size_t i = h & mask;; i = (i + 1) & mask) {
        const uint64_t slot = slots_[i];
        if (slot == 0) return -1;
        const int k = static_cast<int>(slot & 0xffffffffull) - 1;
        if ((slot & 0xffffffff00000000ull) == tag && keyOf(k) == key) return k;
    }
}

int NodeRegistry::add(std::string_view key, std::string_view display, int line) {
    const uint64_t h = hash(key);
    const uint64_t tag = h & 0xffffffff00000000ull;
    const size_t mask = slots_.size() - 1;
    size_t i = h & mask;
    for (;; i = (i + 1) & mask) {
        const uint64_t slot = slots_[i];
        if (slot == 0) break;
        const int k = static_cast<int>(slot & 0xffffffffull) - 1;
        if ((slot & 0xffffffff00000000ull) == tag && keyOf(k) == key) return k;
    }
    const int k = static_cast<int>(names.size());
    names.emplace_back(display);
    lines.push_back(line);
    if (fold_) keys_.emplace_back(key);
    slots_[i] = tag | static_cast<uint64_t>(k + 1);
    if (2 * ++used_ > slots_.size()) grow();
    return k;
}

void NodeRegistry::grow() {
    std::vector<uint64_t> old(slots_.size() * 4, 0);
    old.swap(slots_);
    const size_t mask = slots_.size() - 1;
    for (uint64_t slot : old) {
        if (slot == 0) continue;
        const int k = static_cast<int>(slot & 0xffffffffull) - 1;
        size_t i = hash(keyOf(k)) & mask;
        while (slots_[i] != 0) i = (i + 1) & mask;
        slots_[i] = slot;
    }
}

std::string nameList(const std::vector<std::string>& names, size_t limit) {
    std::string out;
    for (size_t k = 0; k < names.size() && k < limit; ++k) out += (k ? ", " : "") + names[k];
    if (names.size() > limit) out += ", ... (" + std::to_string(names.size()) + " in all)";
    return out;
}

void checkConnected(const Net& net) {
    const Network& nw = net.network;
    const int n = nw.nnodes;
    if (nw.hasRlc()) {
        const std::vector<int> component = dcComponents(nw);
        // A component is anchored by a pin (its driver, or the quiet line's own driver outside
        // the net), by ground, or by a VCCS, whose effect on the DC solution a union-find cannot
        // judge (the RLC MNA factorisation does).
        std::vector<char> anchored(static_cast<size_t>(n) + 1, 0);
        anchored[static_cast<size_t>(component[static_cast<size_t>(n)])] = 1;
        for (int p = 0; p < net.pins(); ++p) anchored[static_cast<size_t>(component[static_cast<size_t>(p)])] = 1;
        for (const Vccs& g : nw.vccs)
            for (int t : {g.outP, g.outN, g.ctlP, g.ctlN})
                if (t >= 0) anchored[static_cast<size_t>(component[static_cast<size_t>(t)])] = 1;
        for (int i = 0; i < n; ++i) {
            if (anchored[static_cast<size_t>(component[static_cast<size_t>(i)])]) continue;
            inputError(net.file, net.nodeLine[static_cast<size_t>(i)],
                       "node '" + net.nodeNames[static_cast<size_t>(i)] +
                           "' is floating: no resistor or inductor path to a pin or to ground",
                       "FLOATING");
        }
        return;
    }
    const std::vector<int> component = resistorComponents(nw);
    auto find = [&](int x) { return component[static_cast<size_t>(x)]; };
    // A node needs a resistor path to the driver or to ground (either makes G nonsingular;
    // reduced decks hold states tied to ground and coupled to the pins by capacitors only).
    const int root = find(net.driver), ground = find(n);
    bool grounded = false;
    for (const Element& e : nw.resistors) grounded |= e.nodeA < 0 || e.nodeB < 0;
    for (int i = 0; i < n; ++i) {
        const int r = find(i);
        if (r == root || r == ground) continue;
        const bool pin = i < net.pins();
        inputError(net.file, net.nodeLine[static_cast<size_t>(i)],
                   std::string(pin ? "pin '" : "node '") + net.nodeNames[static_cast<size_t>(i)] +
                       "' is floating: no resistor path to pin '" +
                       net.nodeNames[static_cast<size_t>(net.driver)] + "'" + (grounded ? " or to ground" : ""),
                   "FLOATING");
    }
}

namespace {

// Union-find with path halving over 0..n-1.
struct UnionFind {
    explicit UnionFind(size_t n) : parent(n) { std::iota(parent.begin(), parent.end(), 0); }
    int find(int x) {
        while (parent[static_cast<size_t>(x)] != x) {
            parent[static_cast<size_t>(x)] = parent[static_cast<size_t>(parent[static_cast<size_t>(x)])];
            x = parent[static_cast<size_t>(x)];
        }
        return x;
    }
    std::vector<int> parent;
};

// Inductors in file order; the first one whose two ends are already joined by earlier
// inductors closes a loop: an inductor is a short at DC, so the loop's current is undefined.
void checkInductorLoops(const Net& net) {
    const Network& nw = net.network;
    const int n = nw.nnodes;
    auto index = [n](int node) { return node < 0 ? n : node; };
    UnionFind sets(static_cast<size_t>(n) + 1);
    for (size_t k = 0; k < nw.inductors.size(); ++k) {
        const int a = index(nw.inductors[k].nodeA), b = index(nw.inductors[k].nodeB);
        const int ra = sets.find(a), rb = sets.find(b);
        if (ra != rb) {
            sets.parent[static_cast<size_t>(ra)] = rb;
            continue;
        }
        // The earlier inductors form a forest: the path from b back to a is unique.
        std::vector<std::vector<std::pair<int, int>>> adjacent(static_cast<size_t>(n) + 1);
        for (size_t j = 0; j < k; ++j) {
            const int u = index(nw.inductors[j].nodeA), v = index(nw.inductors[j].nodeB);
            adjacent[static_cast<size_t>(u)].push_back({v, static_cast<int>(j)});
            adjacent[static_cast<size_t>(v)].push_back({u, static_cast<int>(j)});
        }
        std::vector<int> via(static_cast<size_t>(n) + 1, -1);
        std::vector<int> queue{a};
        via[static_cast<size_t>(a)] = static_cast<int>(k);
        for (size_t q = 0; q < queue.size() && via[static_cast<size_t>(b)] < 0; ++q) {
            for (const auto& [next, edge] : adjacent[static_cast<size_t>(queue[q])]) {
                if (via[static_cast<size_t>(next)] >= 0) continue;
                via[static_cast<size_t>(next)] = edge;
                queue.push_back(next);
            }
        }
        // Around the loop in the closing inductor's direction (a -> b, then back to a), named
        // from the earliest inductor in the file.
        std::vector<int> loop{static_cast<int>(k)};
        for (int at = b; at != a;) {
            const int edge = via[static_cast<size_t>(at)];
            loop.push_back(edge);
            const Element& e = nw.inductors[static_cast<size_t>(edge)];
            at = index(e.nodeA) == at ? index(e.nodeB) : index(e.nodeA);
        }
        std::rotate(loop.begin(), std::min_element(loop.begin(), loop.end()), loop.end());
        std::vector<std::string> names;
        for (int j : loop) names.push_back(net.inductorName[static_cast<size_t>(j)]);
        inputError(net.file, net.inductorLine[k],
                   "inductors " + nameList(names) + " form a loop of inductors only (no DC solution: G is singular)");
    }
}

// Per group of inductors linked by couplings, H_ij = k_ij sqrt(L_i L_j) (H_ii = L_i) must be
// positive definite: pairwise |k| < 1 does not make it so (k = 0.9, 0.9, -0.9 on three). The
// congruence diag(L)^-1/2 H diag(L)^-1/2 has unit diagonal and k off it, the same inertia and
// no spread of scales; its LDL^T pivots are all > 1e-12 exactly when it is numerically PD.
void checkCouplingMatrices(const Net& net) {
    const Network& nw = net.network;
    if (nw.mutuals.empty()) return;
    const size_t count = nw.inductors.size();
    UnionFind sets(count);
    for (const Mutual& m : nw.mutuals) {
        const int ra = sets.find(m.a), rb = sets.find(m.b);
        if (ra != rb) sets.parent[static_cast<size_t>(ra)] = rb;
    }
    struct Group {
        std::vector<int> members;  // inductor indices, in file order
        std::vector<int> mutuals;
        int lastLine = 0;
    };
    std::vector<int> groupOf(count, -1);
    std::vector<Group> groups;
    for (size_t i = 0; i < count; ++i) {
        const int r = sets.find(static_cast<int>(i));
        if (groupOf[static_cast<size_t>(r)] < 0) {
            groupOf[static_cast<size_t>(r)] = static_cast<int>(groups.size());
            groups.emplace_back();
        }
        groups[static_cast<size_t>(groupOf[static_cast<size_t>(r)])].members.push_back(static_cast<int>(i));
    }
    for (size_t k = 0; k < nw.mutuals.size(); ++k) {
        Group& g = groups[static_cast<size_t>(groupOf[static_cast<size_t>(sets.find(nw.mutuals[k].a))])];
        g.mutuals.push_back(static_cast<int>(k));
        g.lastLine = std::max(g.lastLine, net.mutualLine[k]);
    }
    std::vector<const Group*> order;
    for (const Group& g : groups)
        if (!g.mutuals.empty()) order.push_back(&g);
    std::stable_sort(order.begin(), order.end(), [](const Group* x, const Group* y) { return x->lastLine < y->lastLine; });
    std::vector<int> local(count, -1);
    for (const Group* g : order) {
        const int size = static_cast<int>(g->members.size());
        for (int j = 0; j < size; ++j) local[static_cast<size_t>(g->members[static_cast<size_t>(j)])] = j;
        std::vector<Eigen::Triplet<double>> entries;
        for (int j = 0; j < size; ++j) entries.emplace_back(j, j, 1.0);
        for (int k : g->mutuals) {
            const Mutual& m = nw.mutuals[static_cast<size_t>(k)];
            const int i = local[static_cast<size_t>(m.a)], j = local[static_cast<size_t>(m.b)];
            entries.emplace_back(std::max(i, j), std::min(i, j), m.k);
        }
        Eigen::SparseMatrix<double> h(size, size);
        h.setFromTriplets(entries.begin(), entries.end());
        Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>, Eigen::Lower> ldlt(h);
        if (ldlt.info() == Eigen::Success && ldlt.vectorD().minCoeff() > 1e-12) continue;
        std::vector<std::string> names;
        for (int i : g->members) names.push_back(net.inductorName[static_cast<size_t>(i)]);
        inputError(net.file, g->lastLine,
                   "mutual couplings of inductors " + nameList(names) +
                       " make their inductance matrix not positive definite (each |k| < 1 is not enough)");
    }
}

}  // namespace

void checkInductors(const Net& net) {
    checkInductorLoops(net);
    checkCouplingMatrices(net);
}

}  // namespace wovel

// Reader of a net held in a SPICE .subckt (R, C, L, mutual couplings K and linear VCCS G), by
// ngspice's rules: names fold case, `0` and `gnd` are ground, `*` starts a comment line, `;`
// and a word-initial `$` start an inline comment, `+` continues the previous line, numbers
// take scale suffixes and unit names but no octal or hex. Lines outside the subckt (a testbench
// around it) are not the net.
#include "reader_util.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <memory>

#include <unordered_map>

namespace wovel {

namespace {

// Cuts inline comments: ';' anywhere, '$' where it starts a word (ngspice).
std::string_view stripInlineComment(std::string_view line) {
    for (size_t i = 0; i < line.size(); ++i) {
        if (line[i] == ';') return line.substr(0, i);
        if (line[i] == '$' && (i == 0 || line[i - 1] == ' ' || line[i - 1] == '\t')) return line.substr(0, i);
    }
    return line;
}

// Element names of the selected subckt, for ngspice's "defined twice" rule: open addressing
// over 64-bit hashes; a hash that matches is confirmed against the earlier element's name,
// read again from the file at its offset (a million names cost no string each).
class ElementNames {
public:
    explicit ElementNames(const std::string& text) : text_(text) { slots_.assign(1024, 0); }
    // The line of an earlier element of this name, or 0 (then this one is recorded).
    int add(const std::string& lowerName, size_t offset, int line) {
        const uint64_t h = hash(lowerName) | 1;  // never 0 (empty slot)
        size_t mask = slots_.size() - 1;
        size_t i = h & mask;
        for (; slots_[i] != 0; i = (i + 1) & mask) {
            if (slots_[i] != h) continue;
            const size_t k = index_[i];
            if (nameAt(offsets_[k]) == lowerName) return lines_[k];
        }
        slots_[i] = h;
        index_.resize(slots_.size());
        index_[i] = offsets_.size();
        offsets_.push_back(offset);
        lines_.push_back(line);
        if (2 * offsets_.size() > slots_.size()) grow();
        return 0;
    }

private:
    static uint64_t hash(const std::string& s) {
        uint64_t h = 1469598103934665603ull;
        for (unsigned char ch : s) h = (h ^ ch) * 1099511628211ull;
        return h ^ (h >> 31);
    }
    std::string nameAt(size_t offset) const {
        size_t end = offset;
        while (end < text_.size() && !std::isspace(static_cast<unsigned char>(text_[end]))) ++end;
        return lower(std::string_view(text_).substr(offset, end - offset));
    }
    void grow() {
        std::vector<uint64_t> slots(slots_.size() * 4, 0);
        std::vector<size_t> index(slots.size());
        const size_t mask = slots.size() - 1;
        for (size_t j = 0; j < slots_.size(); ++j) {
            if (slots_[j] == 0) continue;
            size_t i = slots_[j] & mask;
            while (slots[i] != 0) i = (i + 1) & mask;
            slots[i] = slots_[j];
            index[i] = index_[j];
        }
        slots_.swap(slots);
        index_.swap(index);
    }
    const std::string& text_;
    std::vector<uint64_t> slots_;
    std::vector<size_t> index_, offsets_;
    std::vector<int> lines_;
};

struct PendingElement {
    char kind;  // r, c or l
    int a, b;
    double value;
    int line;
};

// A K line, resolved once the subckt is complete (it may come before its inductors).
struct PendingCoupling {
    std::string name, first, second;  // as written
    double k;
    int line;
};

class SpiceReader {
public:
    SpiceReader(const std::string& path, const ReadOptions& options) : path_(path), opt_(options) {
        want_ = lower(options.net);
    }

    Net read() {
        const std::string text = loadFile(path_);
        elementNames_ = std::make_unique<ElementNames>(text);
        std::string logical;
        int logicalLine = 0;
        bool havePending = false;
        int num = 0;
        size_t pos = 0;
        while (pos < text.size() && !stopped_) {
            size_t end = text.find('\n', pos);
            if (end == std::string::npos) end = text.size();
            std::string_view raw(text.data() + pos, end - pos);
            pos = end + 1;
            ++num;
            std::string_view line = stripInlineComment(raw);
            size_t first = line.find_first_not_of(" \t\r\f\v");
            if (first == std::string_view::npos) {
                if (end == text.size()) break;
                continue;
            }
            line = line.substr(first);
            if (line[0] == '*') continue;
            if (line[0] == '+') {
                if (!havePending) inputError(path_, num, "continuation line '+' with nothing to continue");
                logical += ' ';
                segments_.emplace_back(logical.size(), num);
                logical.append(line.substr(1));
                continue;
            }
            if (havePending) process(logical, logicalLine);
            pendingOffset_ = static_cast<size_t>(line.data() - text.data());
            logical.assign(line);
            segments_.assign(1, {0, num});
            logicalLine = num;
            havePending = true;
            if (end == text.size()) break;
        }
        if (havePending && !stopped_) process(logical, logicalLine);
        lastLine_ = std::max(num, 1);
        return finish();
    }

private:
    // The physical line that holds a word of the logical line being processed.
    int lineOf(std::string_view word, const std::string& text) const {
        const size_t offset = static_cast<size_t>(word.data() - text.data());
        int line = segments_.front().second;
        for (const auto& [start, num] : segments_)
            if (start <= offset) line = num;
        return line;
    }

    void process(const std::string& text, int num) {
        logicalOffset_ = pendingOffset_;
        splitWords(text, words_);
        if (words_.empty()) return;
        const std::string head = lower(words_[0]);
        if (head == ".subckt") return openSubckt(num);
        if (head == ".ends") {
            if (!inSubckt_) inputError(path_, num, ".ends without .subckt");
            inSubckt_ = false;
            if (selecting_) {
                selecting_ = false;
                haveNet_ = true;
                resolveCouplings();
            }
            return;
        }
        if (head == ".end") {
            stopped_ = true;
            return;
        }
        if (!inSubckt_) return;  // testbench lines around the subckt are not the net
        if (head[0] == '.') {
            if (!selecting_) return;
            inputError(path_, num, "'" + std::string(words_[0]) + "' inside subckt '" + subcktName_ +
                                       "' is not supported: a net holds only R, C, L, K and G elements");
        }
        if (!selecting_) return;
        const char kind = head[0];
        if (kind == 'k') return coupling(text, num);
        if (kind == 'g') return vccs(text, num);
        if (kind != 'r' && kind != 'c' && kind != 'l')
            inputError(path_, num, "unknown element '" + std::string(words_[0]) + "' in subckt '" +
                                       subcktName_ + "': a net holds only R, C, L, K and G elements");
        if (words_.size() < 4)
            inputError(path_, num, "element '" + std::string(words_[0]) + "' needs two nodes and a value");
        checkName(head, num);
        std::string valueText(words_[3]);
        {
            const std::string lv = lower(valueText);
            if ((lv.size() > 2 && lv[1] == '=' && lv[0] == kind)) valueText = valueText.substr(2);
        }
        double value = 0;
        std::string why;
        if (!parseSpiceNumber(valueText, value, why))
            inputError(path_, lineOf(words_[3], text), "element '" + std::string(words_[0]) + "': " + why + ": '" +
                                       std::string(words_[3]) + "'");
        for (size_t k = 4; k < words_.size(); ++k) {
            const std::string p = lower(words_[k]);
            if (p != "m=1" && p != "tc=0" && p != "tc1=0" && p != "tc2=0")
                inputError(path_, lineOf(words_[k], text), "element '" + std::string(words_[0]) +
                                                              "': unsupported parameter '" + std::string(words_[k]) + "'");
        }
        if (kind == 'r' && value == 0.0)
            inputError(path_, num, "resistor '" + std::string(words_[0]) +
                                       "' has value 0: a short is not an RC element");
        // Not even a reduced deck carries L <= 0: the RLC reduction keeps the inductance matrix PD.
        if (kind == 'l' && !(value > 0.0))
            inputError(path_, num, "inductor '" + std::string(words_[0]) + "' has value " + std::string(words_[3]) +
                                       ": an inductance must be > 0");
        if (!opt_.allowNegative && value < 0.0)
            inputError(path_, num, "element '" + std::string(words_[0]) + "' has negative value " +
                                       std::string(words_[3]));
        const int a = node(words_[1], num);
        const int b = node(words_[2], num);
        if (a == b)
            inputError(path_, num, "element '" + std::string(words_[0]) + "' connects node '" +
                                       std::string(words_[1]) + "' to itself");
        elements_.push_back({kind, a, b, value, num});
        if (kind == 'l') {
            inductorIndex_[head] = static_cast<int>(inductorNames_.size());
            inductorNames_.emplace_back(words_[0]);
        }
    }

    // Kname Lx Ly k: the inductors are looked up at the end of the subckt.
    void coupling(const std::string& text, int num) {
        const std::string name(words_[0]);
        if (words_.size() < 4) inputError(path_, num, "element '" + name + "' needs two inductors and a coupling coefficient");
        if (words_.size() > 4)
            inputError(path_, lineOf(words_[4], text), "element '" + name + "': unexpected '" + std::string(words_[4]) +
                                                          "' after the coupling coefficient");
        checkName(lower(name), num);
        double k = 0;
        std::string why;
        if (!parseSpiceNumber(words_[3], k, why))
            inputError(path_, lineOf(words_[3], text), "element '" + name + "': " + why + ": '" + std::string(words_[3]) + "'");
        if (!(std::abs(k) < 1.0))
            inputError(path_, num, "coupling '" + name + "' has k = " + std::string(words_[3]) +
                                       ": a coupling coefficient must be below 1 in magnitude");
        couplings_.push_back({name, std::string(words_[1]), std::string(words_[2]), k, num});
    }

    // Gname n+ n- nc+ nc- value: g (v(nc+) - v(nc-)) flows from n+ through the source to n-.
    void vccs(const std::string& text, int num) {
        const std::string name(words_[0]);
        static const char* form = "only the linear form 'Gname n+ n- nc+ nc- value' is supported";
        for (size_t k = 3; k < words_.size(); ++k) {
            const std::string w = lower(words_[k]);
            if (w == "poly" || w.rfind("poly(", 0) == 0 || w.find('=') != std::string::npos ||
                w.find('{') != std::string::npos)
                inputError(path_, lineOf(words_[k], text), "element '" + name + "': " + form + ", not '" +
                                                              std::string(words_[k]) + "'");
        }
        if (words_.size() < 6) inputError(path_, num, "element '" + name + "' needs four nodes and a value (" + form + ")");
        if (words_.size() > 6)
            inputError(path_, lineOf(words_[6], text), "element '" + name + "': unexpected '" + std::string(words_[6]) +
                                                          "' after the value (" + form + ")");
        checkName(lower(name), num);
        double g = 0;
        std::string why;
        if (!parseSpiceNumber(words_[5], g, why))
            inputError(path_, lineOf(words_[5], text), "element '" + name + "': " + why + ": '" + std::string(words_[5]) + "'");
        const int outP = node(words_[1], num), outN = node(words_[2], num);
        const int ctlP = node(words_[3], num), ctlN = node(words_[4], num);
        if (outP == outN)
            inputError(path_, num, "element '" + name + "' drives node '" + std::string(words_[1]) +
                                       "' against itself: its output nodes are one node");
        vccs_.push_back({outP, outN, ctlP, ctlN, g});
        vccsLines_.push_back(num);
    }

    void checkName(const std::string& lowerName, int num) {
        if (const int first = elementNames_->add(lowerName, logicalOffset_, num))
            inputError(path_, num, "element '" + std::string(words_[0]) + "' is defined twice in subckt '" +
                                       subcktName_ + "' (first at line " + std::to_string(first) +
                                       "); ngspice refuses that");
    }

    // The K lines of the selected subckt, in file order, against its inductors.
    void resolveCouplings() {
        std::unordered_map<uint64_t, size_t> coupled;  // (lower, higher inductor) -> mutual
        for (const PendingCoupling& c : couplings_) {
            auto inductor = [&](const std::string& written) {
                const std::string key = lower(written);
                if (key[0] != 'l')
                    inputError(path_, c.line, "coupling '" + c.name + "' names '" + written + "', which is not an inductor");
                const auto it = inductorIndex_.find(key);
                if (it == inductorIndex_.end())
                    inputError(path_, c.line, "coupling '" + c.name + "' names inductor '" + written +
                                                  "', which is not in subckt '" + netName_ + "'");
                return it->second;
            };
            const int a = inductor(c.first), b = inductor(c.second);
            const std::string& nameA = inductorNames_[static_cast<size_t>(a)];
            const std::string& nameB = inductorNames_[static_cast<size_t>(b)];
            if (a == b) inputError(path_, c.line, "coupling '" + c.name + "' names inductor '" + nameA + "' twice");
            const uint64_t key = (static_cast<uint64_t>(std::min(a, b)) << 32) | static_cast<uint64_t>(std::max(a, b));
            const auto [it, added] = coupled.emplace(key, mutuals_.size());
            if (!added) {
                const size_t earlier = it->second;
                inputError(path_, c.line, "coupling '" + c.name + "' couples '" + nameA + "' and '" + nameB +
                                              "', already coupled by '" + mutualNames_[earlier] + "' (line " +
                                              std::to_string(mutualLines_[earlier]) + ")");
            }
            mutuals_.push_back({a, b, c.k});
            mutualLines_.push_back(c.line);
            mutualNames_.push_back(c.name);
        }
    }

    void openSubckt(int num) {
        if (inSubckt_)
            inputError(path_, num, "nested .subckt inside '" + subcktName_ + "' (line " +
                                       std::to_string(subcktLine_) + ")");
        if (words_.size() < 3) inputError(path_, num, ".subckt needs a name and at least one pin");
        inSubckt_ = true;
        subcktName_ = std::string(words_[1]);
        subcktLine_ = num;
        const std::string key = lower(words_[1]);
        auto seen = subcktLines_.find(key);
        if (seen != subcktLines_.end()) {
            if (seen->second.second)
                warnings_.push_back({num, "DUP_SUBCKT",
                                     "subckt '" + subcktName_ + "' is defined again (first at line " +
                                         std::to_string(seen->second.first) + "); the first is read"});
        } else {
            subcktLines_[key] = {num, false};
        }
        names_.push_back(subcktName_);
        if (haveNet_ || !(want_.empty() || want_ == key)) return;
        subcktLines_[key].second = true;
        selecting_ = true;
        netName_ = subcktName_;
        netLine_ = num;
        for (size_t k = 2; k < words_.size(); ++k) {
            const std::string w(words_[k]);
            if (w.find('=') != std::string::npos || lower(w) == "params:")
                inputError(path_, num, "subckt parameters are not supported: '" + w + "'");
            const std::string key2 = lower(w);
            if (key2 == "0" || key2 == "gnd") inputError(path_, num, "ground cannot be a pin of the net");
            if (nodes_.find(key2) >= 0) inputError(path_, num, "pin '" + w + "' listed twice");
            nodes_.add(key2, w, num);
        }
        pinCount_ = static_cast<int>(nodes_.names.size());
    }

    // Node index; ground (0, gnd) is -1. Pins keep the subckt line as their first line; an
    // internal node takes the line of its first element.
    int node(std::string_view word, int num) {
        const std::string key = lower(word);
        if (key == "0" || key == "gnd") return -1;
        return nodes_.add(key, word, num);
    }

    Net finish() {
        if (inSubckt_) inputError(path_, subcktLine_, "missing .ends for subckt '" + subcktName_ + "'");
        if (!haveNet_) {
            if (!want_.empty()) {
                std::string found;
                for (const std::string& n : names_) found += (found.empty() ? "" : ", ") + n;
                inputError(path_, lastLine_, "end of file: no subckt named '" + opt_.net + "' (found: " +
                                                 (found.empty() ? "none" : found) + ")");
            }
            inputError(path_, lastLine_, "end of file: no .subckt found");
        }
        Net net;
        net.file = path_;
        net.format = "spice";
        net.name = netName_;
        net.line = netLine_;
        if (elements_.empty()) inputError(path_, netLine_, "net '" + netName_ + "' has no R or C element");
        net.network.nnodes = static_cast<int>(nodes_.names.size());
        net.nodeNames = std::move(nodes_.names);
        net.nodeLine = std::move(nodes_.lines);
        for (int k = 0; k < pinCount_; ++k) net.network.ports.push_back(k);
        for (const PendingElement& e : elements_) {
            if (e.kind == 'r') {
                net.network.resistors.push_back({e.a, e.b, e.value});
                net.resistorLine.push_back(e.line);
            } else if (e.kind == 'c') {
                net.network.capacitors.push_back({e.a, e.b, e.value});
                net.capacitorLine.push_back(e.line);
            } else {
                net.network.inductors.push_back({e.a, e.b, e.value});
                net.inductorLine.push_back(e.line);
            }
        }
        net.inductorName = std::move(inductorNames_);
        net.network.mutuals = std::move(mutuals_);
        net.mutualLine = std::move(mutualLines_);
        net.mutualName = std::move(mutualNames_);
        net.network.vccs = std::move(vccs_);
        net.vccsLine = std::move(vccsLines_);
        net.warnings = std::move(warnings_);
        net.driver = 0;
        if (!opt_.driver.empty()) {
            const std::string want = lower(opt_.driver);
            int found = -1;
            for (int k = 0; k < net.pins(); ++k)
                if (lower(net.nodeNames[static_cast<size_t>(k)]) == want) found = k;
            if (found < 0) {
                std::string list;
                for (int k = 0; k < net.pins(); ++k) list += (k ? ", " : "") + net.nodeNames[static_cast<size_t>(k)];
                inputError(path_, netLine_, "-driver '" + opt_.driver + "' is not a pin of subckt '" +
                                                netName_ + "' (pins: " + list + ")", "DRIVER");
            }
            net.driver = found;
        }
        checkInductors(net);
        checkConnected(net);
        return net;
    }

    const std::string& path_;
    const ReadOptions& opt_;
    std::string want_;
    std::vector<std::string_view> words_;
    std::vector<std::pair<size_t, int>> segments_;  // logical-line offset -> physical line
    bool inSubckt_ = false, selecting_ = false, haveNet_ = false, stopped_ = false;
    std::string subcktName_, netName_;
    int subcktLine_ = 0, netLine_ = 0, lastLine_ = 0;
    int pinCount_ = 0;
    std::unordered_map<std::string, std::pair<int, bool>> subcktLines_;
    std::vector<std::string> names_;
    NodeRegistry nodes_{true};
    std::unique_ptr<ElementNames> elementNames_;
    size_t logicalOffset_ = 0, pendingOffset_ = 0;
    std::vector<PendingElement> elements_;
    std::vector<std::string> inductorNames_;             // as written, in file order
    std::unordered_map<std::string, int> inductorIndex_;  // lower-case name -> inductor
    std::vector<PendingCoupling> couplings_;
    std::vector<Mutual> mutuals_;
    std::vector<int> mutualLines_;
    std::vector<std::string> mutualNames_;
    std::vector<Vccs> vccs_;
    std::vector<int> vccsLines_;
    std::vector<InputWarning> warnings_;
};

}  // namespace

Net readSpiceNet(const std::string& path, const ReadOptions& options) {
    SpiceReader reader(path, options);
    return reader.read();
}

}  // namespace wovel

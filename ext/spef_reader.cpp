// Reader of one detailed net (*D_NET) of an IEEE 1481 SPEF file, in one pass. Names are
// case-sensitive (as the standard says), numbers are the standard's decimal floats (no scale
// suffixes, no octal or hex), a value may be a best:typical:worst triplet (the worst is read:
// sign-off is at the slow corner). Pins are the *CONN entries, the driver first, then the
// others in file order. Coupling capacitance to a node of another net is grounded (as OpenSTA
// does at factor 1); within the net it stays a capacitor. *INDUC entries are inductors between
// two nodes of the net (SPEF has no mutual inductance).
#include "reader_util.hpp"

#include <algorithm>
#include <cmath>
#include <unordered_map>

namespace wovel {

namespace {

enum class Section { Header, NameMap, Ports, NetList, Net, Conn, Cap, Res, Induc, Skip };

struct RawCap {
    int a, b;  // registry indices, b = -1 for ground
    double value;
    int line;
};

struct ConnPin {
    std::string kind;  // *I or *P
    std::string dir;
    int line;
};

class SpefReader {
public:
    SpefReader(const std::string& path, const ReadOptions& options) : path_(path), opt_(options) {}

    Net read() {
        const std::string text = loadFile(path_);
        size_t pos = 0;
        int num = 0;
        std::string cleaned;
        while (pos < text.size()) {
            size_t end = text.find('\n', pos);
            if (end == std::string::npos) end = text.size();
            std::string_view raw(text.data() + pos, end - pos);
            pos = end + 1;
            ++num;
            std::string_view line = stripComments(raw, cleaned);
            splitWords(line, words_);
            if (words_.empty()) continue;
            handle(num);
        }
        lastLine_ = num;
        return finish();
    }

private:
    // '//' to the end of the line and '/* ... */' (which may span lines) are comments.
    std::string_view stripComments(std::string_view raw, std::string& buffer) {
        if (!inBlock_ && raw.find('/') == std::string_view::npos) return raw;
        buffer.clear();
        bool quoted = false;
        for (size_t i = 0; i < raw.size(); ++i) {
            if (inBlock_) {
                if (raw[i] == '*' && i + 1 < raw.size() && raw[i + 1] == '/') {
                    inBlock_ = false;
                    ++i;
                }
                continue;
            }
            if (raw[i] == '"') quoted = !quoted;
            if (!quoted && raw[i] == '/' && i + 1 < raw.size()) {
                if (raw[i + 1] == '/') break;
                if (raw[i + 1] == '*') {
                    inBlock_ = true;
                    ++i;
                    buffer += ' ';
                    continue;
                }
            }
            buffer += raw[i];
        }
        return buffer;
    }

    std::string word(size_t k) const { return std::string(words_[k]); }

    void handle(int num) {
        const std::string_view key = words_[0];
        const bool keyword = key.size() > 1 && key[0] == '*' && !std::isdigit(static_cast<unsigned char>(key[1]));
        // Net-level keywords are recognised in every section, so that a net opened inside an
        // unfinished one is an error and not a silent merge.
        if (keyword && (key == "*D_NET" || key == "*R_NET" || key == "*D_PNET" || key == "*R_PNET"))
            return openNet(num);
        if (section_ == Section::Skip) {
            if (keyword && key == "*END") section_ = Section::NetList;
            return;
        }
        if (keyword && key == "*END") {
            if (!inNet()) inputError(path_, num, "*END outside a *D_NET");
            closeNet(num);
            return;
        }
        switch (section_) {
        case Section::Header:
        case Section::NameMap:
        case Section::Ports:
            return headerLine(num, keyword);
        case Section::NetList:
            inputError(path_, num, "unexpected '" + word(0) + "' between nets (expected *D_NET)");
        case Section::Net:
        case Section::Conn:
        case Section::Cap:
        case Section::Res:
        case Section::Induc:
            return netLine(num, keyword);
        case Section::Skip:
            return;
        }
    }

    void headerLine(int num, bool keyword) {
        const std::string_view key = words_[0];
        if (keyword) {
            if (key == "*C_UNIT") { cScale_ = unit(num, {{"PF", 1e-12}, {"FF", 1e-15}}); return; }
            if (key == "*R_UNIT") { rScale_ = unit(num, {{"OHM", 1.0}, {"KOHM", 1e3}}); return; }
            if (key == "*T_UNIT") { unit(num, {{"NS", 1e-9}, {"PS", 1e-12}}); return; }
            if (key == "*L_UNIT") {
                lScale_ = unit(num, {{"HENRY", 1.0}, {"MH", 1e-3}, {"UH", 1e-6}, {"NH", 1e-9}, {"PH", 1e-12}});
                return;
            }
            if (key == "*DELIMITER") {
                if (words_.size() != 2 || words_[1].size() != 1)
                    inputError(path_, num, "*DELIMITER takes one character");
                delim_ = words_[1][0];
                return;
            }
            if (key == "*NAME_MAP") { section_ = Section::NameMap; return; }
            if (key == "*PORTS" || key == "*PHYSICAL_PORTS") { section_ = Section::Ports; return; }
            if (key == "*SPEF" || key == "*DESIGN" || key == "*DATE" || key == "*VENDOR" ||
                key == "*PROGRAM" || key == "*VERSION" || key == "*DESIGN_FLOW" || key == "*DIVIDER" ||
                key == "*BUS_DELIMITER" || key == "*POWER_NETS" || key == "*GROUND_NETS" ||
                key == "*DEFINE" || key == "*PDEFINE" || key == "*VARIATION_PARAMETERS") {
                section_ = Section::Header;
                return;
            }
            if (key == "*CONN" || key == "*CAP" || key == "*RES" || key == "*INDUC")
                inputError(path_, num, word(0) + " outside a *D_NET");
            if (key == "*I" || key == "*P" || key == "*N")
                inputError(path_, num, word(0) + " outside a *CONN section");
            inputError(path_, num, "unknown keyword '" + word(0) + "'");
        }
        if (section_ == Section::NameMap) {
            if (words_.size() != 2 || key.size() < 2 || key[0] != '*' || !allDigits(key.substr(1)))
                inputError(path_, num, "bad *NAME_MAP entry '" + joined() + "' (expected *<integer> <name>)");
            nameMap_[std::string(key.substr(1))] = word(1);
            return;
        }
        if (section_ == Section::Ports) {
            if (words_.size() < 2 || !(words_[1] == "I" || words_[1] == "O" || words_[1] == "B"))
                inputError(path_, num, "bad *PORTS entry '" + joined() + "' (expected <port> I|O|B ...)");
            return;
        }
        inputError(path_, num, "unexpected '" + word(0) + "' in the header");
    }

    double unit(int num, std::initializer_list<std::pair<const char*, double>> table) {
        std::string known;
        for (const auto& [name, scale] : table) known += (known.empty() ? "" : ", ") + std::string(name);
        if (words_.size() != 3) inputError(path_, num, "bad unit line '" + joined() + "' (expected " + word(0) + " <number> <unit>)");
        double v = 0;
        std::string why;
        if (!parseSpefNumber(word(1), v, why))
            inputError(path_, num, word(0) + ": '" + word(1) + "' is " + why);
        if (!(v > 0)) inputError(path_, num, word(0) + " must be > 0, got '" + word(1) + "'");
        const std::string u = upper(word(2));
        for (const auto& [name, scale] : table)
            if (u == name) return v * scale;
        inputError(path_, num, "unknown unit '" + word(2) + "' in " + word(0) + " (known: " + known + ")", "UNIT");
    }

    void openNet(int num) {
        const std::string key = word(0);
        if (inNet() || section_ == Section::Skip)
            inputError(path_, num, key + " starts before the *END of net '" + openName_ + "' (line " +
                                       std::to_string(openLine_) + ")");
        if (words_.size() < 3) inputError(path_, num, "bad " + key + " line (expected " + key + " <net> <total capacitance>)");
        const std::string name = resolve(word(1), num);
        openName_ = name;
        openLine_ = num;
        found_.push_back(name);
        if (selected_ && name == selectedName_) {
            warnings_.push_back({num, "DUP_NET", "net '" + name + "' appears again (first at line " +
                                                     std::to_string(selectedLine_) + "); the first is read"});
        }
        const bool wanted = !opt_.namesOnly && !selected_ && !haveNet_ && (opt_.net.empty() || opt_.net == name);
        if (!wanted) {
            section_ = Section::Skip;
            return;
        }
        if (key != "*D_NET") {
            if (opt_.net.empty()) {  // the first detailed net is read; reduced nets are skipped
                section_ = Section::Skip;
                return;
            }
            inputError(path_, num, key + " '" + name + "' is not supported: only detailed nets (*D_NET)");
        }
        if (cScale_ <= 0 || rScale_ <= 0) inputError(path_, num, "*D_NET before *C_UNIT and *R_UNIT");
        double total = 0;
        value(words_[2], num, "total capacitance", total);
        declaredTotal_ = total;
        selected_ = true;
        selectedName_ = name;
        selectedLine_ = num;
        prefix_ = name + delim_;
        section_ = Section::Net;
    }

    void closeNet(int num) {
        (void)num;
        if (section_ != Section::Skip && selected_ && !haveNet_) haveNet_ = true;
        section_ = Section::NetList;
    }

    void netLine(int num, bool keyword) {
        const std::string_view key = words_[0];
        if (keyword) {
            if (key == "*CONN") {
                if (section_ != Section::Net) inputError(path_, num, "*CONN must come first in a *D_NET");
                section_ = Section::Conn;
                return;
            }
            if (key == "*CAP") {
                if (section_ == Section::Res) inputError(path_, num, "*CAP after *RES");
                if (section_ == Section::Induc) inputError(path_, num, "*CAP after *INDUC");
                section_ = Section::Cap;
                return;
            }
            if (key == "*RES") {
                if (section_ == Section::Induc) inputError(path_, num, "*RES after *INDUC");
                section_ = Section::Res;
                return;
            }
            if (key == "*INDUC") {
                if (lScale_ <= 0) inputError(path_, num, "*INDUC without *L_UNIT in the header");
                section_ = Section::Induc;
                return;
            }
            if (key == "*V" && section_ == Section::Net) return;
            if ((key == "*I" || key == "*P" || key == "*N") && section_ == Section::Conn) return connLine(num);
            inputError(path_, num, "unexpected '" + word(0) + "' in *D_NET '" + selectedName_ +
                                       "' (expected *CONN, *CAP, *RES, *INDUC or *END)");
        }
        if (section_ == Section::Cap) return capLine(num);
        if (section_ == Section::Res) return resLine(num);
        if (section_ == Section::Induc) return inducLine(num);
        inputError(path_, num, "unexpected '" + word(0) + "' in " +
                                   (section_ == Section::Conn ? std::string("*CONN") : std::string("*D_NET")) +
                                   " of net '" + selectedName_ + "'");
    }

    // *P port dir [attributes] / *I inst:pin dir [attributes] / *N node *C x y
    void connLine(int num) {
        size_t k = 0;
        while (k < words_.size()) {
            const std::string_view key = words_[k];
            if (key == "*N") {  // internal node coordinates: nothing to read
                k += 2;
                while (k < words_.size() && !(words_[k] == "*I" || words_[k] == "*P" || words_[k] == "*N")) ++k;
                continue;
            }
            if (!(key == "*I" || key == "*P"))
                inputError(path_, num, "bad *CONN entry '" + joined() + "'");
            if (k + 2 >= words_.size())
                inputError(path_, num, "bad *CONN entry '" + joined() + "' (expected " + std::string(key) + " <pin> I|O|B)");
            const std::string pin(resolve(words_[k + 1], num, nameBuffer_));
            const std::string dir(words_[k + 2]);
            if (dir != "I" && dir != "O" && dir != "B")
                inputError(path_, num, "bad direction '" + dir + "' for pin '" + pin + "' (expected I, O or B)");
            const size_t before = nodes_.size();
            const int id = node(words_[k + 1], num);
            if (nodes_.size() == before || id != static_cast<int>(conn_.size()))
                inputError(path_, num, "pin '" + pin + "' listed twice in *CONN");
            owned_[static_cast<size_t>(id)] = 1;
            conn_.push_back({std::string(key), dir, num});
            k += 3;
            while (k < words_.size() && !(words_[k] == "*I" || words_[k] == "*P" || words_[k] == "*N")) ++k;
        }
    }

    // Internal nodes "<net><delim><integer>" (nearly every node) are found by their integer, as
    // OpenSTA does; other names through the registry.
    int node(std::string_view token, int num) {
        const std::string_view name = resolve(token, num, nameBuffer_);
        const bool ours = name.substr(0, prefix_.size()) == prefix_;
        if (ours) {
            const std::string_view tail = name.substr(prefix_.size());
            if (!tail.empty() && tail.size() <= 9 && allDigits(tail) && (tail.size() == 1 || tail[0] != '0')) {
                size_t v = 0;
                for (char ch : tail) v = v * 10 + static_cast<size_t>(ch - '0');
                if (v < 16 * (nodes_.size() + 1024)) {
                    if (v >= internal_.size()) internal_.resize(std::max(v + 1, 2 * internal_.size()), -1);
                    int& slot = internal_[v];
                    if (slot < 0) {
                        slot = nodes_.append(name, num);
                        owned_.push_back(1);
                    }
                    return slot;
                }
            }
        }
        const size_t before = nodes_.size();
        const int id = nodes_.add(name, name, num);
        if (nodes_.size() != before) owned_.push_back(ours ? 1 : 0);
        return id;
    }

    void capLine(int num) {
        if (words_.size() != 3 && words_.size() != 4)
            inputError(path_, num, "bad *CAP entry '" + joined() + "' (expected <id> <node> [<node>] <value>)");
        checkId(num, capIds_, "*CAP");
        double v = 0;
        value(words_[words_.size() - 1], num, "capacitance", v);
        if (v < 0) inputError(path_, num, "negative capacitance " + word(words_.size() - 1));
        capSum_ += v;
        const int a = node(words_[1], num);
        const int b = words_.size() == 4 ? node(words_[2], num) : -1;
        if (a == b) inputError(path_, num, "capacitor " + word(0) + " connects '" + nodes_.names[static_cast<size_t>(a)] + "' to itself");
        caps_.push_back({a, b, v * cScale_, num});
    }

    void resLine(int num) {
        if (words_.size() != 4)
            inputError(path_, num, "bad *RES entry '" + joined() + "' (expected <id> <node> <node> <value>)");
        checkId(num, resIds_, "*RES");
        double v = 0;
        value(words_[3], num, "resistance", v);
        const int a = node(words_[1], num);
        const int b = node(words_[2], num);
        if (!(v > 0))
            inputError(path_, num, "resistor " + word(0) + " between '" + nodes_.names[static_cast<size_t>(a)] +
                                       "' and '" + nodes_.names[static_cast<size_t>(b)] + "' must be > 0 (got " +
                                       word(3) + ")");
        if (a == b) inputError(path_, num, "resistor " + word(0) + " connects '" + nodes_.names[static_cast<size_t>(a)] + "' to itself");
        for (int n : {a, b}) {
            if (owned_[static_cast<size_t>(n)]) continue;
            owned_[static_cast<size_t>(n)] = 1;
            warnings_.push_back({num, "RES_PIN_NOT_IN_CONN",
                                 "*RES " + word(0) + " connects to '" + nodes_.names[static_cast<size_t>(n)] +
                                     "', which is not in the *CONN of net '" + selectedName_ + "'"});
        }
        res_.push_back({a, b, v * rScale_});
        resLines_.push_back(num);
    }

    // Same line and node rules as *RES: an inductor between two nodes of the net.
    void inducLine(int num) {
        if (words_.size() != 4)
            inputError(path_, num, "bad *INDUC entry '" + joined() + "' (expected <id> <node> <node> <value>)");
        checkId(num, inducIds_, "*INDUC");
        double v = 0;
        value(words_[3], num, "inductance", v);
        const int a = node(words_[1], num);
        const int b = node(words_[2], num);
        if (!(v > 0))
            inputError(path_, num, "inductor " + word(0) + " between '" + nodes_.names[static_cast<size_t>(a)] +
                                       "' and '" + nodes_.names[static_cast<size_t>(b)] + "' must be > 0 (got " +
                                       word(3) + ")");
        if (a == b) inputError(path_, num, "inductor " + word(0) + " connects '" + nodes_.names[static_cast<size_t>(a)] + "' to itself");
        for (int n : {a, b}) {
            if (owned_[static_cast<size_t>(n)]) continue;
            owned_[static_cast<size_t>(n)] = 1;
            warnings_.push_back({num, "INDUC_PIN_NOT_IN_CONN",
                                 "*INDUC " + word(0) + " connects to '" + nodes_.names[static_cast<size_t>(n)] +
                                     "', which is not in the *CONN of net '" + selectedName_ + "'"});
        }
        induc_.push_back({a, b, v * lScale_});
        inducLines_.push_back(num);
        inducNames_.push_back("*INDUC " + word(0));
    }

    // Ids are mostly 1..N: a vector indexed by id, a map for the rest.
    struct IdLines {
        std::vector<int> dense;
        std::unordered_map<std::string, int> sparse;
        size_t count = 0;
    };

    void checkId(int num, IdLines& ids, const char* section) {
        const std::string_view id = words_[0];
        if (!allDigits(id))
            inputError(path_, num, std::string("bad ") + section + " entry '" + joined() + "': id '" +
                                       std::string(id) + "' is not an integer");
        ++ids.count;
        int* first = nullptr;
        if (id.size() <= 9) {
            size_t v = 0;
            for (char ch : id) v = v * 10 + static_cast<size_t>(ch - '0');
            if (v < 16 * (ids.count + 1024)) {
                if (v >= ids.dense.size()) ids.dense.resize(std::max(v + 1, 2 * ids.dense.size()), 0);
                first = &ids.dense[v];
            }
        }
        if (!first) first = &ids.sparse[std::string(id)];
        if (*first == 0) {
            *first = num;
            return;
        }
        warnings_.push_back({num, "DUP_ID", std::string(section) + " id " + std::string(id) + " is used twice in net '" +
                                                selectedName_ + "' (first at line " + std::to_string(*first) + ")"});
    }

    // A value or a best:typical:worst triplet (the worst is taken).
    void value(std::string_view text, int num, const char* what, double& out) {
        std::string why;
        if (text.find(':') == std::string_view::npos) {
            if (!parseSpefNumber(text, out, why))
                inputError(path_, num, std::string(what) + " '" + std::string(text) + "' is " + why);
            return;
        }
        size_t parts = 1;
        for (char ch : text) parts += ch == ':';
        if (parts != 3)
            inputError(path_, num, std::string(what) + " '" + std::string(text) + "' is not a number or a triplet a:b:c");
        size_t start = 0;
        for (int k = 0; k < 3; ++k) {
            const size_t stop = text.find(':', start);
            const std::string_view part = text.substr(start, stop == std::string_view::npos ? std::string_view::npos : stop - start);
            if (!parseSpefNumber(part, out, why))
                inputError(path_, num, std::string(what) + " '" + std::string(text) + "': '" + std::string(part) + "' is " + why);
            start = stop + 1;
        }
    }

    // "*12:5" -> "<name of 12>:5"; names without '*' stay as they are. The result views the
    // token or `buffer`.
    std::string_view resolve(std::string_view token, int num, std::string& buffer) const {
        if (token.empty() || token[0] != '*') return token;
        const size_t cut = token.find(delim_, 1);
        const std::string_view id = token.substr(1, cut == std::string_view::npos ? std::string_view::npos : cut - 1);
        if (!allDigits(id)) return token;
        auto it = nameMap_.find(std::string(id));
        if (it == nameMap_.end())
            inputError(path_, num, "name map has no entry *" + std::string(id) + " (in '" + std::string(token) + "')");
        buffer = it->second;
        if (cut != std::string_view::npos) buffer.append(token.substr(cut));
        return buffer;
    }
    std::string resolve(const std::string& token, int num) const {
        std::string buffer;
        return std::string(resolve(std::string_view(token), num, buffer));
    }

    static bool allDigits(std::string_view s) {
        if (s.empty()) return false;
        for (char ch : s)
            if (!std::isdigit(static_cast<unsigned char>(ch))) return false;
        return true;
    }

    static std::string upper(std::string s) {
        for (char& ch : s) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
        return s;
    }

    std::string joined() const {
        std::string s;
        for (size_t k = 0; k < words_.size(); ++k) s += (k ? " " : "") + std::string(words_[k]);
        return s;
    }

    bool inNet() const {
        return section_ == Section::Net || section_ == Section::Conn || section_ == Section::Cap ||
               section_ == Section::Res || section_ == Section::Induc;
    }

    Net finish() {
        if (inNet() || section_ == Section::Skip)
            inputError(path_, openLine_, "end of file: missing *END for net '" + openName_ + "'");
        if (opt_.namesOnly) {
            Net names;
            names.nodeNames = found_;
            return names;
        }
        if (!haveNet_) {
            if (!opt_.net.empty()) {
                std::string list;
                for (size_t k = 0; k < found_.size() && k < 20; ++k) list += (k ? ", " : "") + found_[k];
                if (found_.size() > 20) list += ", ...";
                inputError(path_, lastLine_, "end of file: no *D_NET named '" + opt_.net + "' (found: " +
                                                 (list.empty() ? "none" : list) + ")");
            }
            inputError(path_, lastLine_, "end of file: no *D_NET found");
        }
        const std::string& name = selectedName_;
        const int line = selectedLine_;
        const int pins = static_cast<int>(conn_.size());
        if (pins == 0) inputError(path_, line, "net '" + name + "' has no *CONN pins");

        // Driver: the *I pin with direction O or the *P port with direction I, unless -driver.
        int driver = -1;
        if (!opt_.driver.empty()) {
            for (int k = 0; k < pins; ++k) {
                const std::string& p = nodes_.names[static_cast<size_t>(k)];
                if (p == opt_.driver || spiceForm(p) == opt_.driver) driver = k;
            }
            if (driver < 0)
                inputError(path_, line, "-driver '" + opt_.driver + "' is not a *CONN pin of net '" + name +
                                            "' (pins: " + pinList(pins) + ")", "DRIVER");
        } else {
            std::vector<int> candidates;
            for (int k = 0; k < pins; ++k) {
                const ConnPin& c = conn_[static_cast<size_t>(k)];
                if ((c.kind == "*I" && c.dir == "O") || (c.kind == "*P" && c.dir == "I")) candidates.push_back(k);
            }
            if (candidates.size() != 1) {
                std::string list;
                for (int k : candidates)
                    list += (list.empty() ? "" : ", ") + nodes_.names[static_cast<size_t>(k)] + " (line " +
                            std::to_string(conn_[static_cast<size_t>(k)].line) + ")";
                if (candidates.empty())
                    inputError(path_, line, "net '" + name + "' has no driver: no *I pin with direction O and no *P port "
                                            "with direction I among " + pinList(pins) + "; name one with -driver", "DRIVER");
                inputError(path_, line, "net '" + name + "' has " + std::to_string(candidates.size()) +
                                            " drivers: " + list + "; name one with -driver", "DRIVER");
            }
            driver = candidates[0];
        }

        // Nodes of the net: pins, nodes on a resistor, nodes under the net's prefix. Coupling
        // to anything else is grounded.
        const int total = static_cast<int>(nodes_.names.size());
        std::vector<int> remap(static_cast<size_t>(total), -1);
        int next = 0;
        remap[static_cast<size_t>(driver)] = next++;
        for (int k = 0; k < total; ++k)
            if (k != driver && owned_[static_cast<size_t>(k)]) remap[static_cast<size_t>(k)] = next++;

        Net net;
        net.file = path_;
        net.format = "spef";
        net.name = name;
        net.line = line;
        net.network.nnodes = next;
        net.nodeNames.resize(static_cast<size_t>(next));
        net.nodeLine.resize(static_cast<size_t>(next));
        for (int k = 0; k < total; ++k) {
            const int r = remap[static_cast<size_t>(k)];
            if (r < 0) continue;
            net.nodeNames[static_cast<size_t>(r)] = std::move(nodes_.names[static_cast<size_t>(k)]);
            net.nodeLine[static_cast<size_t>(r)] = nodes_.lines[static_cast<size_t>(k)];
        }
        for (int k = 0; k < pins; ++k) net.network.ports.push_back(k);
        net.pinKind.resize(static_cast<size_t>(pins));
        net.pinDirection.resize(static_cast<size_t>(pins));
        for (int k = 0; k < pins; ++k) {
            const int r = remap[static_cast<size_t>(k)];
            net.pinKind[static_cast<size_t>(r)] = conn_[static_cast<size_t>(k)].kind;
            net.pinDirection[static_cast<size_t>(r)] = conn_[static_cast<size_t>(k)].dir;
        }
        net.driver = 0;
        net.network.resistors.reserve(res_.size());
        for (size_t k = 0; k < res_.size(); ++k) {
            net.network.resistors.push_back({remap[static_cast<size_t>(res_[k].nodeA)],
                                             remap[static_cast<size_t>(res_[k].nodeB)], res_[k].value});
        }
        net.resistorLine = std::move(resLines_);
        net.network.capacitors.reserve(caps_.size());
        for (const RawCap& c : caps_) {
            int a = c.a >= 0 ? remap[static_cast<size_t>(c.a)] : -1;
            int b = c.b >= 0 ? remap[static_cast<size_t>(c.b)] : -1;
            if (a < 0) {
                if (b < 0)
                    inputError(path_, c.line, "capacitance on node '" + nodes_.names[static_cast<size_t>(c.a)] +
                                                  "' that is not part of net '" + name + "'");
                std::swap(a, b);
            }
            if (c.value == 0.0) continue;
            net.network.capacitors.push_back({a, b, c.value});
            net.capacitorLine.push_back(c.line);
        }
        net.network.inductors.reserve(induc_.size());
        for (const Element& e : induc_)
            net.network.inductors.push_back({remap[static_cast<size_t>(e.nodeA)], remap[static_cast<size_t>(e.nodeB)], e.value});
        net.inductorLine = std::move(inducLines_);
        net.inductorName = std::move(inducNames_);
        if (net.network.resistors.empty() && net.network.capacitors.empty() && net.network.inductors.empty())
            inputError(path_, line, "net '" + name + "' has no *RES or *CAP entry");
        // The declared total against the sum of *CAP entries (both in the file's unit).
        const double diff = std::abs(declaredTotal_ - capSum_);
        if (diff > 0.01 * std::abs(capSum_) && diff > 0.0) {
            char buf[200];
            std::snprintf(buf, sizeof buf, "declares total capacitance %.6g but its *CAP entries sum to %.6g (%+.3g %%)",
                          declaredTotal_, capSum_,
                          capSum_ != 0 ? 100.0 * (declaredTotal_ - capSum_) / capSum_ : 100.0);
            warnings_.insert(warnings_.begin(), {line, "TOTAL_CAP", "*D_NET '" + name + "' " + buf});
        }
        net.warnings = std::move(warnings_);
        checkInductors(net);
        checkConnected(net);
        return net;
    }

    std::string pinList(int pins) const {
        std::string list;
        for (int k = 0; k < pins; ++k)
            list += (k ? ", " : "") + nodes_.names[static_cast<size_t>(k)] + " " + conn_[static_cast<size_t>(k)].dir;
        return list;
    }

    static std::string spiceForm(std::string s) {
        for (char& ch : s)
            if (ch == ':' || ch == '/') ch = '_';
        return s;
    }

    const std::string& path_;
    const ReadOptions& opt_;
    std::vector<std::string_view> words_;
    Section section_ = Section::Header;
    bool inBlock_ = false;
    bool haveNet_ = false;
    double cScale_ = 0, rScale_ = 0, lScale_ = 0;
    char delim_ = ':';
    std::unordered_map<std::string, std::string> nameMap_;
    std::string openName_, selectedName_, prefix_;
    bool selected_ = false;
    int openLine_ = 0, selectedLine_ = 0, lastLine_ = 0;
    double declaredTotal_ = 0, capSum_ = 0;
    std::vector<std::string> found_;
    NodeRegistry nodes_;
    std::vector<int> internal_;  // integer of "<net>:<integer>" -> node
    std::string nameBuffer_;
    std::vector<char> owned_;
    std::vector<ConnPin> conn_;
    std::vector<RawCap> caps_;
    std::vector<Element> res_;
    std::vector<int> resLines_;
    std::vector<Element> induc_;
    std::vector<int> inducLines_;
    std::vector<std::string> inducNames_;
    IdLines capIds_, resIds_, inducIds_;
    std::vector<InputWarning> warnings_;
};

}  // namespace

Net readSpefNet(const std::string& path, const ReadOptions& options) {
    SpefReader reader(path, options);
    return reader.read();
}

std::vector<std::string> spefNetNames(const std::string& path) {
    ReadOptions options;
    options.namesOnly = true;
    SpefReader reader(path, options);
    return reader.read().nodeNames;
}

}  // namespace wovel

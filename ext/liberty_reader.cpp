// Liberty reader: one recursive-descent pass over the text held in memory. A .gz file (found by
// its magic bytes, not its name) is decompressed by zlib while it is read. Selected cells are
// parsed; the other cell groups of the library are skipped by brace matching (strings and
// comments respected), which is most of a 13-17 MB library. In header-only mode the text is
// read in 1 MB blocks until the first `cell (` and parsed up to it; should that guess be wrong
// (the text matched inside a comment or a string), the whole file is read and parsed again.
#include "liberty_reader.hpp"

#include "reader_util.hpp"

#include <zlib.h>

#include <array>
#include <cerrno>
#include <cstdio>
#include <cstring>

namespace wovel {

namespace {

// The parser ran off the end of a partial text (header-only mode): read on and parse again.
struct NeedMore {};

class Source {
public:
    explicit Source(const std::string& path) : path_(path) {
        FILE* f = std::fopen(path.c_str(), "rb");
        if (!f) fileError(path, std::string("cannot read Liberty file: ") + std::strerror(errno));
        unsigned char magic[2] = {0, 0};
        const size_t got = std::fread(magic, 1, 2, f);
        std::fclose(f);
        gz_ = got == 2 && magic[0] == 0x1f && magic[1] == 0x8b;
        if (gz_) {
            gzf_ = gzopen(path.c_str(), "rb");
            if (!gzf_) fileError(path, "cannot open gzip stream");
            gzbuffer(gzf_, 1 << 17);
        } else {
            file_ = std::fopen(path.c_str(), "rb");
            if (!file_) fileError(path, std::string("cannot read Liberty file: ") + std::strerror(errno));
            if (std::fseek(file_, 0, SEEK_END) == 0) {
                const long size = std::ftell(file_);
                if (size > 0) size_ = static_cast<size_t>(size);
                std::rewind(file_);
            }
        }
    }
    ~Source() {
        if (gzf_) gzclose(gzf_);
        if (file_) std::fclose(file_);
    }
    Source(const Source&) = delete;
    Source& operator=(const Source&) = delete;

    bool eof() const { return eof_; }
    size_t size() const { return size_; }

    // Appends up to `want` bytes (all that is left when want is 0).
    void read(std::string& text, size_t want) {
        char buffer[1 << 16];
        size_t total = 0;
        while (!eof_ && (want == 0 || total < want)) {
            size_t got = 0;
            if (gz_) {
                const int n = gzread(gzf_, buffer, sizeof buffer);
                if (n < 0) {
                    int code = 0;
                    const char* msg = gzerror(gzf_, &code);
                    fileError(path_, std::string("gzip data is corrupt: ") + (msg ? msg : "unknown error"));
                }
                got = static_cast<size_t>(n);
                if (n == 0) {
                    // A truncated gzip stream ends without error from gzread; gzerror tells.
                    int code = 0;
                    const char* msg = gzerror(gzf_, &code);
                    if (code != Z_OK && code != Z_STREAM_END)
                        fileError(path_, std::string("gzip data is corrupt: ") + (msg ? msg : "unknown error"));
                }
            } else {
                got = std::fread(buffer, 1, sizeof buffer, file_);
                if (got == 0 && std::ferror(file_)) fileError(path_, "read error (is it a folder?)");
            }
            if (got == 0) {
                eof_ = true;
                break;
            }
            text.append(buffer, got);
            total += got;
        }
    }

private:
    std::string path_;
    bool gz_ = false;
    gzFile gzf_ = nullptr;
    FILE* file_ = nullptr;
    bool eof_ = false;
    size_t size_ = 0;  // plain files: the size, to reserve
};

// True when text[from..] holds a line that starts (after blanks) with `cell` and `(`.
bool findCellGroup(const std::string& text, size_t from) {
    size_t i = text.find("cell", from);
    while (i != std::string::npos) {
        size_t k = i;
        while (k > 0 && (text[k - 1] == ' ' || text[k - 1] == '\t')) --k;
        if (k == 0 || text[k - 1] == '\n') {
            size_t j = i + 4;
            while (j < text.size() && (text[j] == ' ' || text[j] == '\t')) ++j;
            if (j < text.size() && text[j] == '(') return true;
        }
        i = text.find("cell", i + 4);
    }
    return false;
}

bool isWordChar(char c) {
    switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
        return false;
    default:
        return true;
    }
}

class Parser {
public:
    Parser(const std::string& file, const std::string& text, bool complete, const LibertyReadOptions& opt)
        : file_(file), p_(text.data()), e_(text.data() + text.size()),
          complete_(complete), opt_(opt) {}

    LibertyGroup parse() {
        skipSpace(false);
        if (p_ == e_) {
            if (!complete_) throw NeedMore{};
            inputError(file_, line_, "no library group: the file holds no Liberty statement");
        }
        const int line = line_;
        const char* start = p_;
        std::string word;
        if (!readWord(word) || word != "library") {
            p_ = start;
            if (!complete_ && p_ == e_) throw NeedMore{};
            inputError(file_, line, "expected 'library (NAME) {', found '" + shown() + "'");
        }
        LibertyGroup lib;
        lib.type = word;
        lib.line = line;
        skipSpace(false);
        if (!at('(')) inputError(file_, line_, "expected '(' after 'library', found '" + shown() + "'");
        ++p_;
        readArgs(lib.args, "library", line);
        skipSpace(false);
        if (!at('{')) {
            if (!complete_ && p_ == e_) throw NeedMore{};
            inputError(file_, line_, "expected '{' to open the library group, found '" + shown() + "'");
        }
        ++p_;
        if (parseBody(lib, 1)) return lib;  // header-only stop
        skipSpace(false);
        if (p_ != e_) inputError(file_, line_, "text after the library group: '" + shown() + "'");
        return lib;
    }

private:
    bool at(char c) const { return p_ < e_ && *p_ == c; }

    // The next few characters, for messages ("end of file" at the end).
    std::string shown() const {
        if (p_ >= e_) return "end of file";
        const char* q = p_;
        std::string out;
        while (q < e_ && out.size() < 20 && *q != '\n' && *q != '\r') out += *q++;
        return out;
    }

    // Backslash, blanks, newline: a continuation. Returns its length (0 if none) at q.
    size_t continuation(const char* q) const {
        if (q >= e_ || *q != '\\') return 0;
        const char* r = q + 1;
        while (r < e_ && (*r == ' ' || *r == '\t' || *r == '\r')) ++r;
        if (r < e_ && *r == '\n') return static_cast<size_t>(r + 1 - q);
        return 0;
    }

    // Skips blanks, comments and continuations. With stopAtNewline a newline (outside a comment)
    // is left in place: it ends a simple or complex attribute written without ';'.
    void skipSpace(bool stopAtNewline) {
        while (p_ < e_) {
            const char c = *p_;
            if (c == '\n') {
                if (stopAtNewline) return;
                ++line_;
                ++p_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++p_;
            } else if (c == '/' && p_ + 1 < e_ && p_[1] == '*') {
                skipComment();
            } else if (size_t n = continuation(p_)) {
                p_ += n;
                ++line_;
            } else {
                return;
            }
        }
    }

    void skipComment() {
        const int start = line_;
        p_ += 2;
        while (p_ + 1 < e_ && !(p_[0] == '*' && p_[1] == '/')) {
            if (*p_ == '\n') ++line_;
            ++p_;
        }
        if (p_ + 1 >= e_) {
            if (!complete_) throw NeedMore{};
            inputError(file_, start, "comment '/*' is never closed");
        }
        p_ += 2;
    }

    bool readWord(std::string& out) {
        out.clear();
        while (p_ < e_ && isWordChar(*p_)) {
            if (*p_ == '/' && p_ + 1 < e_ && p_[1] == '*') break;
            if (*p_ == '\\' && continuation(p_)) break;
            out += *p_++;
        }
        return !out.empty();
    }

    // A quoted string at p_ (the opening quote), without its quotes; backslash-newline inside is
    // dropped, \" is a quote. A string may span lines.
    void readString(std::string& out) {
        const int start = line_;
        out.clear();
        ++p_;
        while (p_ < e_ && *p_ != '"') {
            if (*p_ == '\\') {
                if (size_t n = continuation(p_)) {
                    p_ += n;
                    ++line_;
                    continue;
                }
                if (p_ + 1 < e_ && p_[1] == '"') {
                    out += '"';
                    p_ += 2;
                    continue;
                }
            }
            if (*p_ == '\n') ++line_;
            out += *p_++;
        }
        if (p_ >= e_) {
            if (!complete_) throw NeedMore{};
            inputError(file_, start, "quoted string is never closed");
        }
        ++p_;
    }

    // readString without keeping the text (skipped cells).
    void skipString() {
        const int start = line_;
        ++p_;
        while (p_ < e_ && *p_ != '"') {
            if (*p_ == '\\' && p_ + 1 < e_) {
                if (p_[1] == '\n') ++line_;
                p_ += 2;  // \" or \<newline>; \<blanks><newline> counts its newline below
                continue;
            }
            if (*p_ == '\n') ++line_;
            ++p_;
        }
        if (p_ >= e_) {
            if (!complete_) throw NeedMore{};
            inputError(file_, start, "quoted string is never closed");
        }
        ++p_;
    }

    // One value: a quoted string or a word. False (nothing read) at anything else.
    bool readValue(std::string& out) {
        if (at('"')) {
            readString(out);
            return true;
        }
        return readWord(out);
    }

    // Arguments after '(' up to ')': values separated by commas (or blanks).
    void readArgs(std::vector<std::string>& args, const std::string& name, int nameLine) {
        bool needValue = false;  // after a comma
        for (;;) {
            skipSpace(false);
            if (p_ >= e_) {
                if (!complete_) throw NeedMore{};
                inputError(file_, nameLine, "'" + name + " (' is never closed by ')'");
            }
            if (*p_ == ')') {
                if (needValue) inputError(file_, line_, "'" + name + " (...)': a value is missing after ','");
                ++p_;
                return;
            }
            if (*p_ == ',') {
                if (needValue || args.empty())
                    inputError(file_, line_, "'" + name + " (...)': a value is missing before ','");
                needValue = true;
                ++p_;
                continue;
            }
            std::string v;
            if (!readValue(v))
                inputError(file_, line_, "'" + name + " (...)': unexpected '" + shown() + "'");
            args.push_back(std::move(v));
            needValue = false;
        }
    }

    // After a complete statement: ';', or a newline or '}' (left in place) where ';' is omitted.
    void endStatement(const std::string& what) {
        skipSpace(true);
        if (p_ >= e_) {
            if (!complete_) throw NeedMore{};
            return;  // the enclosing group reports the missing '}'
        }
        if (*p_ == ';') {
            ++p_;
            return;
        }
        if (*p_ == '\n' || *p_ == '}') return;
        inputError(file_, line_, what + ": expected ';', found '" + shown() + "'");
    }

    static std::string groupTitle(const LibertyGroup& g) {
        std::string s = g.type + " (";
        for (size_t k = 0; k < g.args.size(); ++k) s += (k ? ", " : "") + g.args[k];
        return s + ")";
    }

    // Skips a group's body from after '{' to after its '}'.
    void skipGroup(const LibertyGroup& g) {
        // Only newlines, quotes, '/' (a comment) and braces matter here: a table lookup finds
        // the next one, so that skipping runs near memory speed.
        static const auto special = [] {
            std::array<bool, 256> t{};
            for (unsigned char c : {'\n', '"', '/', '{', '}'}) t[c] = true;
            return t;
        }();
        int depth = 1;
        while (p_ < e_) {
            while (p_ < e_ && !special[static_cast<unsigned char>(*p_)]) ++p_;
            if (p_ >= e_) break;
            const char c = *p_;
            if (c == '\n') {
                ++line_;
                ++p_;
            } else if (c == '"') {
                skipString();
            } else if (c == '/' && p_ + 1 < e_ && p_[1] == '*') {
                skipComment();
            } else if (c == '{') {
                ++depth;
                ++p_;
            } else if (c == '}') {
                ++p_;
                if (--depth == 0) return;
            } else {
                ++p_;
            }
        }
        if (!complete_) throw NeedMore{};
        inputError(file_, line_, "end of file inside group '" + groupTitle(g) + "' opened at line " +
                                     std::to_string(g.line));
    }

    // Statements of a group up to its '}'. Returns true when header-only mode stopped at the
    // library's first cell.
    bool parseBody(LibertyGroup& g, int depth) {
        std::string name;
        for (;;) {
            skipSpace(false);
            if (p_ >= e_) {
                if (!complete_) throw NeedMore{};
                inputError(file_, line_, "end of file inside group '" + groupTitle(g) + "' opened at line " +
                                             std::to_string(g.line));
            }
            if (*p_ == '}') {
                ++p_;
                return false;
            }
            if (*p_ == ';') {  // a stray ';' (some writers double it)
                ++p_;
                continue;
            }
            const int line = line_;
            if (!readWord(name))
                inputError(file_, line, "expected an attribute or a group, found '" + shown() + "'");
            skipSpace(false);
            if (at(':')) {
                ++p_;
                skipSpace(true);
                LibertyAttribute a;
                a.name = name;
                a.line = line;
                a.values.emplace_back();
                if (!readValue(a.values.back())) {
                    if (!complete_ && p_ >= e_) throw NeedMore{};
                    inputError(file_, line_, "attribute '" + name + "' has no value");
                }
                endStatement("attribute '" + name + "'");
                g.attributes.push_back(std::move(a));
            } else if (at('(')) {
                ++p_;
                std::vector<std::string> args;
                readArgs(args, name, line);
                skipSpace(true);
                if (at('\n')) {
                    // A group's '{' may follow on the next line.
                    const char* save = p_;
                    const int saveLine = line_;
                    skipSpace(false);
                    if (!at('{')) {
                        p_ = save;
                        line_ = saveLine;
                    }
                }
                if (at('{')) {
                    ++p_;
                    LibertyGroup sub;
                    sub.type = name;
                    sub.args = std::move(args);
                    sub.line = line;
                    if (depth == 1 && name == "cell") {
                        if (opt_.headerOnly) return true;
                        if (!opt_.allCells && (sub.args.empty() || !opt_.cells.count(sub.args[0]))) {
                            skipGroup(sub);
                            continue;
                        }
                    }
                    if (parseBody(sub, depth + 1)) return true;
                    g.groups.push_back(std::move(sub));
                } else {
                    LibertyAttribute a;
                    a.name = name;
                    a.complex = true;
                    a.values = std::move(args);
                    a.line = line;
                    endStatement("attribute '" + name + " (...)'");
                    g.attributes.push_back(std::move(a));
                }
            } else {
                if (!complete_ && p_ >= e_) throw NeedMore{};
                inputError(file_, line_, "'" + name + "': expected ':' or '(', found '" + shown() + "'");
            }
        }
    }

    const std::string& file_;
    const char* p_;
    const char* e_;
    int line_ = 1;
    bool complete_;
    const LibertyReadOptions& opt_;
};

}  // namespace

LibertyGroup readLiberty(const std::string& path, const LibertyReadOptions& options) {
    Source src(path);
    std::string text;
    if (options.headerOnly) {
        size_t scanned = 0;
        while (!src.eof()) {
            src.read(text, 1 << 20);
            if (findCellGroup(text, scanned)) break;
            scanned = text.size() > 16 ? text.size() - 16 : 0;
        }
        try {
            return Parser(path, text, src.eof(), options).parse();
        } catch (const NeedMore&) {
            // fall through: read everything and parse again
        }
    }
    text.reserve(src.size());
    src.read(text, 0);
    return Parser(path, text, true, options).parse();
}

}  // namespace wovel

// Common prelude for every wovelkern translation unit.  It must be included
// before any other Eigen header: Eigen reads eigen_assert at its first
// inclusion.  A failed Eigen assertion aborted tclsh (and with -DNDEBUG a size
// mismatch silently gave a wrong value), so an assertion
// becomes a KernelError that the glue turns into a Tcl error.
#pragma once

#include <stdexcept>
#include <string>

namespace wovel {

// Error carrying the short upper-case id that the glue puts into
// -errorcode {WOVELKERN <id>}.
class KernelError : public std::runtime_error {
public:
    // plain: the message is complete as it stands ("FILE:LINE: ..."), so the glue does not
    // put the command's name in front of it.
    KernelError(std::string id, const std::string& message, bool plain = false)
        : std::runtime_error(message), id_(std::move(id)), plain_(plain) {}
    const std::string& id() const { return id_; }
    bool plain() const { return plain_; }

private:
    std::string id_;
    bool plain_;
};

[[noreturn]] void throwEigenAssert(const char* expression, const char* file, int line);

}  // namespace wovel

#define eigen_assert(x)                                                  \
    do {                                                                 \
        if (!static_cast<bool>(x))                                       \
            ::wovel::throwEigenAssert(#x, __FILE__, __LINE__);           \
    } while (false)

#include <Eigen/Dense>
#include <Eigen/Sparse>

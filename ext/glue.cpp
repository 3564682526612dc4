// Tcl glue for wovelkern: converts Tcl_Obj <-> Network / Eigen, registers the
// ::wovelkern:: commands.  The only translation unit that includes tcl.h.
#include "kernels.hpp"

#include <tcl.h>

#include <cmath>
#include <new>
#include <string>
#include <vector>

#if TCL_MAJOR_VERSION < 9
typedef int Tcl_Size;
#endif

namespace {

using wovel::KernelError;

// --- Tcl_Obj -> C++ ----------------------------------------------------------

std::vector<Tcl_Obj*> listElements(Tcl_Interp* interp, Tcl_Obj* obj, const std::string& what) {
    Tcl_Size count = 0;
    Tcl_Obj** items = nullptr;
    if (Tcl_ListObjGetElements(interp, obj, &count, &items) != TCL_OK) {
        Tcl_ResetResult(interp);
        throw KernelError("BADARG", what + " is not a well-formed Tcl list");
    }
    return std::vector<Tcl_Obj*>(items, items + count);
}

double toDouble(Tcl_Interp* interp, Tcl_Obj* obj, const std::string& what) {
    double v = 0.0;
    if (Tcl_GetDoubleFromObj(interp, obj, &v) != TCL_OK) {
        Tcl_ResetResult(interp);
        throw KernelError("BADARG", what + ": expected a number, got \"" + Tcl_GetString(obj) + "\"");
    }
    return v;
}

int toInt(Tcl_Interp* interp, Tcl_Obj* obj, const std::string& what) {
    int v = 0;
    if (Tcl_GetIntFromObj(interp, obj, &v) != TCL_OK) {
        Tcl_ResetResult(interp);
        throw KernelError("BADARG", what + ": expected an integer, got \"" + Tcl_GetString(obj) + "\"");
    }
    return v;
}

// Element list: either nested {{i j v} ...} or flat {i j v i j v ...}.
std::vector<wovel::Element> toElements(Tcl_Interp* interp, Tcl_Obj* obj, const std::string& what) {
    const std::vector<Tcl_Obj*> items = listElements(interp, obj, what);
    std::vector<wovel::Element> out;
    bool nested = !items.empty();
    for (Tcl_Obj* item : items) {
        Tcl_Size len = 0;
        if (Tcl_ListObjLength(nullptr, item, &len) != TCL_OK || len != 3) {
            nested = false;
            break;
        }
    }
    auto makeElement = [&](Tcl_Obj* a, Tcl_Obj* b, Tcl_Obj* v, size_t index) {
        const std::string where = what + " entry " + std::to_string(index);
        return wovel::Element{toInt(interp, a, where + " node"), toInt(interp, b, where + " node"),
                              toDouble(interp, v, where + " value")};
    };
    if (!nested) {
        // A flat list holds only single words; a multi-word entry is a broken triple.
        for (size_t k = 0; k < items.size(); ++k) {
            Tcl_Size len = 0;
            if (Tcl_ListObjLength(nullptr, items[k], &len) != TCL_OK || len != 1)
                throw KernelError("BADARG", what + " entry " + std::to_string(k) +
                                                ": expected a triple {i j value}, got \"" +
                                                Tcl_GetString(items[k]) + "\"");
        }
    }
    if (nested) {
        for (size_t k = 0; k < items.size(); ++k) {
            const std::vector<Tcl_Obj*> t = listElements(interp, items[k], what);
            out.push_back(makeElement(t[0], t[1], t[2], k));
        }
    } else {
        if (items.size() % 3 != 0)
            throw KernelError("BADARG", what + ": expected triples {i j value}, got " +
                                            std::to_string(items.size()) + " words");
        for (size_t k = 0; k < items.size(); k += 3)
            out.push_back(makeElement(items[k], items[k + 1], items[k + 2], k / 3));
    }
    return out;
}

wovel::Network toNetwork(Tcl_Interp* interp, Tcl_Obj* const objv[]) {
    wovel::Network net;
    net.nnodes = toInt(interp, objv[0], "nnodes");
    net.resistors = toElements(interp, objv[1], "Rlist");
    net.capacitors = toElements(interp, objv[2], "Clist");
    for (Tcl_Obj* p : listElements(interp, objv[3], "ports")) net.ports.push_back(toInt(interp, p, "port"));
    return net;
}

Eigen::MatrixXd toMatrix(Tcl_Interp* interp, Tcl_Obj* obj, const std::string& what) {
    const std::vector<Tcl_Obj*> rows = listElements(interp, obj, what);
    Eigen::MatrixXd m;
    for (size_t i = 0; i < rows.size(); ++i) {
        const std::vector<Tcl_Obj*> cols = listElements(interp, rows[i], what + " row");
        if (i == 0) m.resize(static_cast<Eigen::Index>(rows.size()), static_cast<Eigen::Index>(cols.size()));
        if (static_cast<Eigen::Index>(cols.size()) != m.cols())
            throw KernelError("SIZE", what + ": row " + std::to_string(i) + " has " +
                                          std::to_string(cols.size()) + " entries, row 0 has " +
                                          std::to_string(m.cols()));
        for (size_t j = 0; j < cols.size(); ++j)
            m(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) = toDouble(interp, cols[j], what);
    }
    return m;
}

// --- C++ -> Tcl_Obj ----------------------------------------------------------

Tcl_Obj* matrixObj(const Eigen::MatrixXd& m) {
    Tcl_Obj* rows = Tcl_NewListObj(0, nullptr);
    for (Eigen::Index i = 0; i < m.rows(); ++i) {
        Tcl_Obj* row = Tcl_NewListObj(0, nullptr);
        for (Eigen::Index j = 0; j < m.cols(); ++j)
            Tcl_ListObjAppendElement(nullptr, row, Tcl_NewDoubleObj(m(i, j)));
        Tcl_ListObjAppendElement(nullptr, rows, row);
    }
    return rows;
}

void put(Tcl_Obj* dict, const char* key, Tcl_Obj* value) {
    Tcl_DictObjPut(nullptr, dict, Tcl_NewStringObj(key, -1), value);
}
void put(Tcl_Obj* dict, const char* key, double value) { put(dict, key, Tcl_NewDoubleObj(value)); }
void putInt(Tcl_Obj* dict, const char* key, int value) { put(dict, key, Tcl_NewIntObj(value)); }

// --- command plumbing ----------------------------------------------------------

// Every command body runs inside this wrapper: an escaping C++ exception ended
// tclsh with exit 134 (tcl-extension.md).
template <typename Body>
int guarded(Tcl_Interp* interp, const char* command, Body&& body) {
    std::string id, message;
    try {
        Tcl_SetObjResult(interp, body());
        return TCL_OK;
    } catch (const KernelError& e) {
        id = e.id();
        message = e.what();
    } catch (const std::bad_alloc&) {
        id = "NOMEM";
        message = "out of memory";
    } catch (const std::exception& e) {
        id = "INTERNAL";
        message = e.what();
    } catch (...) {
        id = "INTERNAL";
        message = "unknown C++ exception";
    }
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s: %s", command, message.c_str()));
    Tcl_SetErrorCode(interp, "WOVELKERN", id.c_str(), static_cast<char*>(nullptr));
    return TCL_ERROR;
}

void requireArgs(int objc, int minArgs, int maxArgs, const char* usage) {
    if (objc - 1 < minArgs || (maxArgs >= 0 && objc - 1 > maxArgs))
        throw KernelError("BADARG", std::string("wrong # args: should be \"") + usage + "\"");
}

// Parses "-name value" pairs after the fixed arguments.
template <typename Handler>
void parseOptions(Tcl_Interp* interp, int first, int objc, Tcl_Obj* const objv[], const char* usage,
                  Handler&& handle) {
    if ((objc - first) % 2 != 0)
        throw KernelError("BADARG", std::string("option without value: should be \"") + usage + "\"");
    for (int k = first; k < objc; k += 2)
        if (!handle(std::string(Tcl_GetString(objv[k])), objv[k + 1]))
            throw KernelError("BADARG", std::string("unknown option \"") + Tcl_GetString(objv[k]) +
                                            "\": should be \"" + usage + "\"");
    (void)interp;
}

Tcl_Obj* passivityDict(const wovel::PassivityReport& r) {
    Tcl_Obj* d = Tcl_NewDictObj();
    put(d, "re_y_ratio", r.reRatio);
    put(d, "re_y_omega", r.reOmega);
    put(d, "re_y_lambda_min", r.reLambdaMin);
    put(d, "re_y_lambda_max", r.reLambdaMax);
    put(d, "re_y_omega_max", r.reOmegaMax);
    putInt(d, "crossings", r.crossings);
    put(d, "band_ratio", r.bandRatio);
    put(d, "g_sym_min_eig", r.gSymMinEig);
    put(d, "c_min_eig", r.cMinEig);
    Tcl_Obj* omegas = Tcl_NewListObj(0, nullptr);
    for (double w : r.crossingOmegas) Tcl_ListObjAppendElement(nullptr, omegas, Tcl_NewDoubleObj(w));
    put(d, "crossing_omegas", omegas);
    putInt(d, "candidates", r.candidates);
    putInt(d, "grid_points", r.gridPoints);
    return d;
}

// --- commands ----------------------------------------------------------------

int MnaCheckCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::mna_check nnodes Rlist Clist ports";
    return guarded(interp, "mna_check", [&]() {
        requireArgs(objc, 4, 4, usage);
        const wovel::MnaCheck r = wovel::mnaCheck(toNetwork(interp, objv + 1));
        Tcl_Obj* d = Tcl_NewDictObj();
        put(d, "g_sym_min_eig", r.gSymMinEig);
        put(d, "g_sym_max_eig", r.gSymMaxEig);
        put(d, "c_min_eig", r.cMinEig);
        put(d, "c_max_eig", r.cMaxEig);
        put(d, "g_asym", r.gAsym);
        put(d, "c_asym", r.cAsym);
        return d;
    });
}

int MomentsCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::moments nnodes Rlist Clist ports driver rdrive K";
    return guarded(interp, "moments", [&]() {
        requireArgs(objc, 7, 7, usage);
        const wovel::Network net = toNetwork(interp, objv + 1);
        const auto moments = wovel::portMoments(net, toInt(interp, objv[5], "driver"),
                                                toDouble(interp, objv[6], "rdrive"),
                                                toInt(interp, objv[7], "K"));
        Tcl_Obj* out = Tcl_NewListObj(0, nullptr);
        for (const auto& port : moments) {
            Tcl_Obj* row = Tcl_NewListObj(0, nullptr);
            for (double v : port) Tcl_ListObjAppendElement(nullptr, row, Tcl_NewDoubleObj(v));
            Tcl_ListObjAppendElement(nullptr, out, row);
        }
        return out;
    });
}

int ReduceCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage =
        "::wovelkern::reduce nnodes Rlist Clist ports q ?-max_blocks N? ?-swap_ports {a b}?";
    return guarded(interp, "reduce", [&]() {
        requireArgs(objc, 5, -1, usage);
        const wovel::Network net = toNetwork(interp, objv + 1);
        wovel::ReduceOptions opt;
        opt.q = toInt(interp, objv[5], "q");
        parseOptions(interp, 6, objc, objv, usage, [&](const std::string& name, Tcl_Obj* value) {
            if (name == "-max_blocks") {
                opt.maxBlocks = toInt(interp, value, "-max_blocks");
                if (opt.maxBlocks < 1) throw KernelError("BADARG", "-max_blocks must be >= 1");
            } else if (name == "-swap_ports") {
                const auto pair = listElements(interp, value, "-swap_ports");
                if (pair.size() != 2) throw KernelError("BADARG", "-swap_ports needs two port indices");
                opt.swapPorts = true;
                opt.swapA = toInt(interp, pair[0], "-swap_ports");
                opt.swapB = toInt(interp, pair[1], "-swap_ports");
            } else {
                return false;
            }
            return true;
        });
        const wovel::ReducedModel r = wovel::reducePrima(net, opt);
        Tcl_Obj* d = Tcl_NewDictObj();
        put(d, "G", matrixObj(r.G));
        put(d, "C", matrixObj(r.C));
        putInt(d, "size", static_cast<int>(r.G.rows()));
        putInt(d, "ports", r.ports);
        putInt(d, "q", r.q);
        putInt(d, "blocks", r.blocks);
        putInt(d, "deflated", r.deflated);
        put(d, "orth_error", r.orthError);
        putInt(d, "laplacian", r.laplacian ? 1 : 0);
        put(d, "max_row_sum", r.maxRowSum);
        return d;
    });
}

int PassivityCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::passivity nnodes Rlist Clist ports ?-points_per_decade N?";
    return guarded(interp, "passivity", [&]() {
        requireArgs(objc, 4, 6, usage);
        const wovel::Network net = toNetwork(interp, objv + 1);
        int ppd = 20;
        parseOptions(interp, 5, objc, objv, usage, [&](const std::string& name, Tcl_Obj* value) {
            if (name != "-points_per_decade") return false;
            ppd = toInt(interp, value, name);
            return true;
        });
        return passivityDict(wovel::netPassivity(net, ppd));
    });
}

int DescriptorPassivityCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::descriptor_passivity G C B L D ?-points_per_decade N?";
    return guarded(interp, "descriptor_passivity", [&]() {
        requireArgs(objc, 5, 7, usage);
        int ppd = 20;
        parseOptions(interp, 6, objc, objv, usage, [&](const std::string& name, Tcl_Obj* value) {
            if (name != "-points_per_decade") return false;
            ppd = toInt(interp, value, name);
            return true;
        });
        return passivityDict(wovel::descriptorPassivity(
            toMatrix(interp, objv[1], "G"), toMatrix(interp, objv[2], "C"), toMatrix(interp, objv[3], "B"),
            toMatrix(interp, objv[4], "L"), toMatrix(interp, objv[5], "D"), ppd));
    });
}

// Test hook only: `selftest eigen_size` trips an Eigen size assertion, `selftest
// std_exception` throws a plain std::exception; both must come back as Tcl errors.
int SelftestCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::selftest eigen_size|std_exception";
    return guarded(interp, "selftest", [&]() -> Tcl_Obj* {
        requireArgs(objc, 1, 1, usage);
        const std::string what = Tcl_GetString(objv[1]);
        if (what == "eigen_size") return Tcl_NewDoubleObj(wovel::selftestEigenSizeMismatch());
        if (what == "std_exception") throw std::runtime_error("deliberate std::runtime_error");
        throw KernelError("BADARG", std::string("wrong # args: should be \"") + usage + "\"");
    });
}

}  // namespace

extern "C" int Wovelkern_Init(Tcl_Interp* interp) {
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr) return TCL_ERROR;
    if (Tcl_CreateNamespace(interp, "::wovelkern", nullptr, nullptr) == nullptr &&
        Tcl_FindNamespace(interp, "::wovelkern", nullptr, 0) == nullptr)
        return TCL_ERROR;
    Tcl_CreateObjCommand(interp, "::wovelkern::mna_check", MnaCheckCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::moments", MomentsCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::reduce", ReduceCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::passivity", PassivityCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::descriptor_passivity", DescriptorPassivityCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::selftest", SelftestCmd, nullptr, nullptr);
    return Tcl_PkgProvide(interp, "wovelkern", "0.1");
}

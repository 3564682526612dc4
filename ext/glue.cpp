// Tcl glue for wovelkern: converts Tcl_Obj <-> Network / Eigen, registers the
// ::wovelkern:: commands.  The only translation unit that includes tcl.h.
#include "kernels.hpp"
#include "liberty_reader.hpp"
#include "net.hpp"
#include "rlc.hpp"

#include <tcl.h>

#include <cmath>
#include <malloc.h>
#include <memory>
#include <new>
#include <string>
#include <unordered_map>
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

// --- net handles ---------------------------------------------------------------
// A net read by the C++ readers stays in C++; Tcl holds its name ("wovelnet<N>").

std::unordered_map<std::string, std::unique_ptr<wovel::Net>>& netStore() {
    static std::unordered_map<std::string, std::unique_ptr<wovel::Net>> store;
    return store;
}

wovel::Net* findNet(Tcl_Obj* obj) {
    auto it = netStore().find(Tcl_GetString(obj));
    return it == netStore().end() ? nullptr : it->second.get();
}

wovel::Net& netArg(Tcl_Obj* obj) {
    wovel::Net* net = findNet(obj);
    if (!net) throw KernelError("BADARG", std::string("no net handle \"") + Tcl_GetString(obj) + "\"");
    return *net;
}

std::string storeNet(wovel::Net net) {
    static long counter = 0;
    const std::string name = "wovelnet" + std::to_string(++counter);
    netStore()[name] = std::make_unique<wovel::Net>(std::move(net));
    return name;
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
// tclsh with exit 134.
template <typename Body>
int guarded(Tcl_Interp* interp, const char* command, Body&& body) {
    std::string id, message;
    try {
        Tcl_SetObjResult(interp, body());
        return TCL_OK;
    } catch (const KernelError& e) {
        if (e.plain()) {
            // Input errors read "FILE:LINE: message" as they stand.
            Tcl_SetObjResult(interp, Tcl_NewStringObj(e.what(), -1));
            Tcl_SetErrorCode(interp, "WOVELKERN", e.id().c_str(), static_cast<char*>(nullptr));
            return TCL_ERROR;
        }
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

// Net arguments: a handle from read_spice/read_spef, or the four lists "nnodes Rlist Clist
// ports". Returns the number of arguments used (1 or 4); `owned` holds a list-built network.
int netArgs(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[], int first, wovel::Network& owned,
            const wovel::Network*& net, wovel::Net** handle = nullptr) {
    if (objc > first) {
        if (wovel::Net* h = findNet(objv[first])) {
            net = &h->network;
            if (handle) *handle = h;
            return 1;
        }
    }
    if (objc < first + 4) throw KernelError("BADARG", "expected a net handle or nnodes Rlist Clist ports");
    owned = toNetwork(interp, objv + first);
    net = &owned;
    return 4;
}

Tcl_Obj* doubleList(const std::vector<double>& v) {
    Tcl_Obj* out = Tcl_NewListObj(0, nullptr);
    for (double x : v) Tcl_ListObjAppendElement(nullptr, out, Tcl_NewDoubleObj(x));
    return out;
}

Tcl_Obj* rowsList(const std::vector<std::vector<double>>& rows) {
    Tcl_Obj* out = Tcl_NewListObj(0, nullptr);
    for (const auto& r : rows) Tcl_ListObjAppendElement(nullptr, out, doubleList(r));
    return out;
}

int MnaCheckCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::mna_check NET|{nnodes Rlist Clist ports}";
    return guarded(interp, "mna_check", [&]() {
        wovel::Network owned;
        const wovel::Network* net = nullptr;
        const int used = netArgs(interp, objc, objv, 1, owned, net);
        requireArgs(objc, used, used, usage);
        const wovel::MnaCheck r = wovel::mnaCheck(*net);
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

// moments NET rdrive K (driver: the net's) | moments nnodes Rlist Clist ports driver rdrive K
int MomentsCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage =
        "::wovelkern::moments NET rdrive K ?-hold PORTS? | ::wovelkern::moments nnodes Rlist Clist ports driver rdrive K";
    return guarded(interp, "moments", [&]() {
        wovel::Network owned;
        const wovel::Network* net = nullptr;
        wovel::Net* handle = nullptr;
        const int used = netArgs(interp, objc, objv, 1, owned, net, &handle);
        int k = 1 + used;
        int driver = 0;
        std::vector<int> held;
        if (handle) {
            if (objc == 6 && std::string(Tcl_GetString(objv[4])) == "-hold") {
                for (Tcl_Obj* h : listElements(interp, objv[5], "-hold")) {
                    const int p = toInt(interp, h, "-hold port");
                    if (p < 0 || p >= handle->pins()) throw KernelError("BADARG", "-hold: port index out of range");
                    held.push_back(handle->network.ports[static_cast<size_t>(p)]);
                }
            } else {
                requireArgs(objc, 3, 3, usage);
            }
            driver = handle->network.ports[static_cast<size_t>(handle->driver)];
        } else {
            requireArgs(objc, 7, 7, usage);
            driver = toInt(interp, objv[k++], "driver");
        }
        const double rdrive = toDouble(interp, objv[k], "rdrive");
        const int order = toInt(interp, objv[k + 1], "K");
        // Nets with inductors or controlled sources, or with quiet lines held, go through the
        // MNA with inductor currents; RC nets keep the resistor-only factorisation.
        if (net->hasRlc() || !held.empty())
            return rowsList(wovel::mnaPortMoments(*net, driver, rdrive, held, order));
        return rowsList(wovel::portMoments(*net, driver, rdrive, order));
    });
}

Tcl_Obj* stepsObj(const std::vector<wovel::OrderStep>& steps) {
    Tcl_Obj* out = Tcl_NewListObj(0, nullptr);
    for (const wovel::OrderStep& st : steps) {
        Tcl_Obj* e = Tcl_NewDictObj();
        putInt(e, "q", st.q);
        putInt(e, "size", st.size);
        put(e, "delay_change", st.delayChange);
        put(e, "slew_change", st.slewChange);
        Tcl_ListObjAppendElement(nullptr, out, e);
    }
    return out;
}

// An RLC net through reduceRlc: the same keys as an RC result (G and C are the realization's
// symmetric stamp matrices), plus the inductors {node henries}, VCCS {i j siemens} (current
// g v_j leaving node i), the held ports and the claimed moment count.
Tcl_Obj* rlcResult(const wovel::Network& net, const wovel::ReduceOptions& ro, const std::string& method) {
    wovel::RlcOptions opt;
    opt.method = method;
    opt.q = ro.q;
    opt.tol = ro.tol;
    opt.maxQ = ro.maxQ;
    opt.driver = ro.driver;
    opt.rdrive = ro.rdrive;
    const wovel::RlcModel r = wovel::reduceRlc(net, opt);
    Tcl_Obj* d = Tcl_NewDictObj();
    put(d, "G", matrixObj(r.R));
    put(d, "C", matrixObj(r.Cn));
    Tcl_Obj* ind = Tcl_NewListObj(0, nullptr);
    for (size_t j = 0; j < r.inductance.size(); ++j) {
        Tcl_Obj* e[2] = {Tcl_NewIntObj(r.inductorNode[j]), Tcl_NewDoubleObj(r.inductance[j])};
        Tcl_ListObjAppendElement(nullptr, ind, Tcl_NewListObj(2, e));
    }
    put(d, "inductors", ind);
    Tcl_Obj* vccs = Tcl_NewListObj(0, nullptr);
    for (Eigen::Index i = 0; i < r.S.rows(); ++i)
        for (Eigen::Index j = 0; j < r.S.cols(); ++j)
            if (i != j && r.S(i, j) != 0.0) {
                Tcl_Obj* e[3] = {Tcl_NewIntObj(static_cast<int>(i)), Tcl_NewIntObj(static_cast<int>(j)), Tcl_NewDoubleObj(r.S(i, j))};
                Tcl_ListObjAppendElement(nullptr, vccs, Tcl_NewListObj(3, e));
            }
    put(d, "vccs", vccs);
    putInt(d, "size", static_cast<int>(r.R.rows()));
    putInt(d, "ports", r.ports);
    putInt(d, "q", r.q);
    putInt(d, "blocks", r.blocks);
    putInt(d, "deflated", r.deflated);
    putInt(d, "laplacian", 0);  // every node's row sum is written as an element to ground
    put(d, "basis", Tcl_NewStringObj(r.basis.c_str(), -1));
    putInt(d, "automatic", r.automatic ? 1 : 0);
    put(d, "steps", stepsObj(r.steps));
    put(d, "last_change", r.lastChange);
    put(d, "delay", doubleList(r.metrics.delay));
    put(d, "slew", doubleList(r.metrics.slew));
    put(d, "peak", doubleList(r.metrics.peak));
    put(d, "moments", rowsList(r.originalMoments));
    put(d, "method", Tcl_NewStringObj(r.method.c_str(), -1));
    putInt(d, "claimed", r.claimed);
    putInt(d, "null_fixes", r.nullFixes);
    Tcl_Obj* held = Tcl_NewListObj(0, nullptr);
    for (int h : r.held) Tcl_ListObjAppendElement(nullptr, held, Tcl_NewIntObj(h));
    put(d, "held", held);
    put(d, "ghat", matrixObj(r.Ghat));
    put(d, "chat", matrixObj(r.Chat));
    putInt(d, "node_states", r.nodeStates);
    return d;
}

// reduce NET ?options? | reduce nnodes Rlist Clist ports q ?options?
int ReduceCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage =
        "::wovelkern::reduce NET ?-q N? ?-tol T? ?-max_q N? ?-rdrive OHMS? ?-method sct|prima? "
        "| ::wovelkern::reduce nnodes Rlist Clist ports q ?-driver PORT? ?options?";
    return guarded(interp, "reduce", [&]() {
        wovel::Network owned;
        const wovel::Network* net = nullptr;
        wovel::Net* handle = nullptr;
        const int used = netArgs(interp, objc, objv, 1, owned, net, &handle);
        wovel::ReduceOptions opt;
        std::string method;
        int first = 1 + used;
        if (handle) {
            opt.driver = handle->driver;
        } else {
            if (objc <= first) throw KernelError("BADARG", std::string("wrong # args: should be \"") + usage + "\"");
            opt.q = toInt(interp, objv[first++], "q");
            if (opt.q < 1) throw KernelError("ORDER", "q must be >= 1, got " + std::to_string(opt.q));
        }
        parseOptions(interp, first, objc, objv, usage, [&](const std::string& name, Tcl_Obj* value) {
            if (name == "-q") {
                opt.q = toInt(interp, value, "-q");
                if (opt.q < 0) throw KernelError("ORDER", "-q must be >= 0 (0: automatic)");
            } else if (name == "-tol") {
                opt.tol = toDouble(interp, value, "-tol");
            } else if (name == "-max_q") {
                opt.maxQ = toInt(interp, value, "-max_q");
            } else if (name == "-rdrive") {
                opt.rdrive = toDouble(interp, value, "-rdrive");
            } else if (name == "-driver" && !handle) {
                opt.driver = toInt(interp, value, "-driver");
            } else if (name == "-method") {
                method = Tcl_GetString(value);
                if (method != "sct" && method != "prima")
                    throw KernelError("BADARG", "-method must be sct or prima, got \"" + method + "\"");
            } else {
                return false;
            }
            return true;
        });
        if (net->hasRlc()) return rlcResult(*net, opt, method.empty() ? "sct" : method);
        const wovel::ReducedModel r = wovel::reducePrima(*net, opt);
        Tcl_Obj* d = Tcl_NewDictObj();
        // On an RC net the split has no current block: SCT is this same congruence.
        put(d, "method", Tcl_NewStringObj(method.empty() ? "prima" : method.c_str(), -1));
        putInt(d, "claimed", 2 * r.q);
        put(d, "held", Tcl_NewListObj(0, nullptr));
        put(d, "inductors", Tcl_NewListObj(0, nullptr));
        put(d, "vccs", Tcl_NewListObj(0, nullptr));
        put(d, "G", matrixObj(r.G));
        put(d, "C", matrixObj(r.C));
        putInt(d, "size", static_cast<int>(r.G.rows()));
        putInt(d, "ports", r.ports);
        putInt(d, "q", r.q);
        putInt(d, "blocks", r.blocks);
        putInt(d, "deflated", r.deflated);
        put(d, "orth_error", r.orthError);
        putInt(d, "laplacian", r.laplacian ? 1 : 0);
        put(d, "basis", Tcl_NewStringObj(r.basis.c_str(), -1));
        put(d, "max_row_sum", r.maxRowSum);
        putInt(d, "automatic", r.automatic ? 1 : 0);
        put(d, "steps", stepsObj(r.steps));
        put(d, "last_change", r.lastChange);
        put(d, "delay", doubleList(r.metrics.delay));
        put(d, "slew", doubleList(r.metrics.slew));
        put(d, "moments", rowsList(r.originalMoments));
        return d;
    });
}

// step_metrics G C ports driver rdrive: 50 % delay and 20-80 % slew per port of a dense model.
int StepMetricsCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::step_metrics G C ports driver rdrive";
    return guarded(interp, "step_metrics", [&]() {
        requireArgs(objc, 5, 5, usage);
        const wovel::StepMetrics m =
            wovel::stepMetrics(toMatrix(interp, objv[1], "G"), toMatrix(interp, objv[2], "C"),
                               toInt(interp, objv[3], "ports"), toInt(interp, objv[4], "driver"),
                               toDouble(interp, objv[5], "rdrive"));
        Tcl_Obj* d = Tcl_NewDictObj();
        put(d, "delay", doubleList(m.delay));
        put(d, "slew", doubleList(m.slew));
        return d;
    });
}

int PassivityCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::passivity NET|{nnodes Rlist Clist ports} ?-points_per_decade N?";
    return guarded(interp, "passivity", [&]() {
        wovel::Network owned;
        const wovel::Network* net = nullptr;
        const int used = netArgs(interp, objc, objv, 1, owned, net);
        int ppd = 20;
        parseOptions(interp, 1 + used, objc, objv, usage, [&](const std::string& name, Tcl_Obj* value) {
            if (name != "-points_per_decade") return false;
            ppd = toInt(interp, value, name);
            return true;
        });
        return passivityDict(wovel::netPassivity(*net, ppd));
    });
}

// read_spice PATH ?-net NAME? ?-driver PIN? ?-allow_negative 0|1? / read_spef PATH ?-net? ?-driver?
template <bool Spice>
int ReadNetCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = Spice ? "::wovelkern::read_spice PATH ?-net NAME? ?-driver PIN? ?-allow_negative 0|1?"
                                     : "::wovelkern::read_spef PATH ?-net NAME? ?-driver PIN?";
    return guarded(interp, Spice ? "read_spice" : "read_spef", [&]() {
        requireArgs(objc, 1, 7, usage);
        wovel::ReadOptions opt;
        parseOptions(interp, 2, objc, objv, usage, [&](const std::string& name, Tcl_Obj* value) {
            if (name == "-net") opt.net = Tcl_GetString(value);
            else if (name == "-driver") opt.driver = Tcl_GetString(value);
            else if (Spice && name == "-allow_negative") opt.allowNegative = toInt(interp, value, name) != 0;
            else return false;
            return true;
        });
        const std::string path = Tcl_GetString(objv[1]);
        wovel::Net net = Spice ? wovel::readSpiceNet(path, opt) : wovel::readSpefNet(path, opt);
        return Tcl_NewStringObj(storeNet(std::move(net)).c_str(), -1);
    });
}

Tcl_Obj* stringList(const std::vector<std::string>& v, size_t count) {
    Tcl_Obj* out = Tcl_NewListObj(0, nullptr);
    for (size_t k = 0; k < count && k < v.size(); ++k)
        Tcl_ListObjAppendElement(nullptr, out, Tcl_NewStringObj(v[k].c_str(), -1));
    return out;
}

int NetInfoCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::net_info NET";
    return guarded(interp, "net_info", [&]() {
        requireArgs(objc, 1, 1, usage);
        const wovel::Net& net = netArg(objv[1]);
        Tcl_Obj* d = Tcl_NewDictObj();
        put(d, "name", Tcl_NewStringObj(net.name.c_str(), -1));
        put(d, "file", Tcl_NewStringObj(net.file.c_str(), -1));
        put(d, "format", Tcl_NewStringObj(net.format.c_str(), -1));
        putInt(d, "line", net.line);
        const size_t pins = static_cast<size_t>(net.pins());
        put(d, "pins", stringList(net.nodeNames, pins));
        put(d, "driver", Tcl_NewStringObj(net.nodeNames[static_cast<size_t>(net.driver)].c_str(), -1));
        put(d, "pin_directions", stringList(net.pinDirection, pins));
        put(d, "pin_kinds", stringList(net.pinKind, pins));
        Tcl_Obj* pinLines = Tcl_NewListObj(0, nullptr);
        for (size_t k = 0; k < pins; ++k) Tcl_ListObjAppendElement(nullptr, pinLines, Tcl_NewIntObj(net.nodeLine[k]));
        put(d, "pin_lines", pinLines);
        putInt(d, "nnodes", net.network.nnodes);
        putInt(d, "nres", static_cast<int>(net.network.resistors.size()));
        putInt(d, "ncap", static_cast<int>(net.network.capacitors.size()));
        putInt(d, "nind", static_cast<int>(net.network.inductors.size()));
        putInt(d, "nmut", static_cast<int>(net.network.mutuals.size()));
        putInt(d, "nvccs", static_cast<int>(net.network.vccs.size()));
        double rsum = 0, csum = 0, lsum = 0;
        for (const auto& e : net.network.resistors) rsum += std::abs(e.value);
        for (const auto& e : net.network.capacitors) csum += std::abs(e.value);
        for (const auto& e : net.network.inductors) lsum += e.value;
        put(d, "total_r", rsum);
        put(d, "total_c", csum);
        put(d, "total_l", lsum);
        Tcl_Obj* warnings = Tcl_NewListObj(0, nullptr);
        for (const wovel::InputWarning& w : net.warnings) {
            Tcl_Obj* e = Tcl_NewDictObj();
            putInt(e, "line", w.line);
            put(e, "kind", Tcl_NewStringObj(w.kind.c_str(), -1));
            put(e, "message", Tcl_NewStringObj(w.message.c_str(), -1));
            Tcl_ListObjAppendElement(nullptr, warnings, e);
        }
        put(d, "warnings", warnings);
        return d;
    });
}

// Elements by node name (ground "0"), each list in file order: {R|C|L nodeA nodeB value line}
// (ohms, farads, henries), then {K idxA idxB k line} (indices into the L entries), then
// {G outP outN ctlP ctlN siemens line}. For small nets (tests, and the writer of a net kept as
// it was).
int NetElementsCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::net_elements NET";
    return guarded(interp, "net_elements", [&]() {
        requireArgs(objc, 1, 1, usage);
        const wovel::Net& net = netArg(objv[1]);
        Tcl_Obj* out = Tcl_NewListObj(0, nullptr);
        auto name = [&](int node) {
            return Tcl_NewStringObj(node < 0 ? "0" : net.nodeNames[static_cast<size_t>(node)].c_str(), -1);
        };
        auto add = [&](const char* kind, const std::vector<wovel::Element>& list, const std::vector<int>& lines) {
            for (size_t k = 0; k < list.size(); ++k) {
                Tcl_Obj* e[5] = {Tcl_NewStringObj(kind, -1), name(list[k].nodeA), name(list[k].nodeB),
                                 Tcl_NewDoubleObj(list[k].value), Tcl_NewIntObj(k < lines.size() ? lines[k] : 0)};
                Tcl_ListObjAppendElement(nullptr, out, Tcl_NewListObj(5, e));
            }
        };
        add("R", net.network.resistors, net.resistorLine);
        add("C", net.network.capacitors, net.capacitorLine);
        add("L", net.network.inductors, net.inductorLine);
        const std::vector<wovel::Mutual>& mutuals = net.network.mutuals;
        for (size_t k = 0; k < mutuals.size(); ++k) {
            Tcl_Obj* e[5] = {Tcl_NewStringObj("K", -1), Tcl_NewIntObj(mutuals[k].a), Tcl_NewIntObj(mutuals[k].b),
                             Tcl_NewDoubleObj(mutuals[k].k),
                             Tcl_NewIntObj(k < net.mutualLine.size() ? net.mutualLine[k] : 0)};
            Tcl_ListObjAppendElement(nullptr, out, Tcl_NewListObj(5, e));
        }
        const std::vector<wovel::Vccs>& sources = net.network.vccs;
        for (size_t k = 0; k < sources.size(); ++k) {
            const wovel::Vccs& g = sources[k];
            Tcl_Obj* e[7] = {Tcl_NewStringObj("G", -1), name(g.outP), name(g.outN), name(g.ctlP), name(g.ctlN),
                             Tcl_NewDoubleObj(g.g), Tcl_NewIntObj(k < net.vccsLine.size() ? net.vccsLine[k] : 0)};
            Tcl_ListObjAppendElement(nullptr, out, Tcl_NewListObj(7, e));
        }
        return out;
    });
}

int NetDeleteCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::net_delete NET";
    return guarded(interp, "net_delete", [&]() {
        requireArgs(objc, 1, 1, usage);
        netArg(objv[1]);
        netStore().erase(Tcl_GetString(objv[1]));
        return Tcl_NewObj();
    });
}

// tree_moments NET K rdrive: moments per pin by the O(n) tree walk (no MNA, no solver).
int TreeMomentsCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::tree_moments NET K rdrive";
    return guarded(interp, "tree_moments", [&]() {
        requireArgs(objc, 3, 3, usage);
        const wovel::Net& net = netArg(objv[1]);
        return rowsList(wovel::treeMoments(net, toInt(interp, objv[2], "K"), toDouble(interp, objv[3], "rdrive")));
    });
}

// spef_nets PATH: the names of every *D_NET, in file order.
int SpefNetsCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::spef_nets PATH";
    return guarded(interp, "spef_nets", [&]() {
        requireArgs(objc, 1, 1, usage);
        const std::vector<std::string> names = wovel::spefNetNames(Tcl_GetString(objv[1]));
        return stringList(names, names.size());
    });
}

// parse_number spice|spef TEXT: the readers' number rules (tests).
int ParseNumberCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::parse_number spice|spef TEXT";
    return guarded(interp, "parse_number", [&]() {
        requireArgs(objc, 2, 2, usage);
        const std::string kind = Tcl_GetString(objv[1]), text = Tcl_GetString(objv[2]);
        double v = 0;
        std::string why;
        bool ok = false;
        if (kind == "spice") ok = wovel::parseSpiceNumber(text, v, why);
        else if (kind == "spef") ok = wovel::parseSpefNumber(text, v, why);
        else throw KernelError("BADARG", std::string("wrong # args: should be \"") + usage + "\"");
        if (!ok) throw KernelError("NUMBER", "'" + text + "': " + why);
        return Tcl_NewDoubleObj(v);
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
// port_admittance NET omega: {Re Im} of the voltage-driven Y(j omega) at the pins (MNA, any net).
int PortAdmittanceCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::port_admittance NET omega";
    return guarded(interp, "port_admittance", [&]() {
        requireArgs(objc, 2, 2, usage);
        const wovel::Net& net = netArg(objv[1]);
        const Eigen::MatrixXcd y = wovel::portAdmittance(net.network, toDouble(interp, objv[2], "omega"));
        Tcl_Obj* e[2] = {matrixObj(y.real()), matrixObj(y.imag())};
        return Tcl_NewListObj(2, e);
    });
}

// quiet_ports NET: port indices held at 0 V while the net's driver switches (rlc.hpp).
int QuietPortsCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::quiet_ports NET";
    return guarded(interp, "quiet_ports", [&]() {
        requireArgs(objc, 1, 1, usage);
        const wovel::Net& net = netArg(objv[1]);
        Tcl_Obj* out = Tcl_NewListObj(0, nullptr);
        for (int h : wovel::quietPorts(net.network, net.driver)) Tcl_ListObjAppendElement(nullptr, out, Tcl_NewIntObj(h));
        return out;
    });
}

// read_liberty PATH ?-cells NAMES? ?-header 0|1?: the library group as nested dicts
// {type T args {..} line N attributes {{NAME simple|complex {VALUES} LINE} ..} groups {GROUP ..}}.
Tcl_Obj* libertyGroupObj(const wovel::LibertyGroup& g) {
    Tcl_Obj* d = Tcl_NewDictObj();
    put(d, "type", Tcl_NewStringObj(g.type.c_str(), static_cast<Tcl_Size>(g.type.size())));
    Tcl_Obj* args = Tcl_NewListObj(0, nullptr);
    for (const std::string& a : g.args)
        Tcl_ListObjAppendElement(nullptr, args, Tcl_NewStringObj(a.c_str(), static_cast<Tcl_Size>(a.size())));
    put(d, "args", args);
    putInt(d, "line", g.line);
    Tcl_Obj* attrs = Tcl_NewListObj(0, nullptr);
    for (const wovel::LibertyAttribute& a : g.attributes) {
        Tcl_Obj* values = Tcl_NewListObj(0, nullptr);
        for (const std::string& v : a.values)
            Tcl_ListObjAppendElement(nullptr, values, Tcl_NewStringObj(v.c_str(), static_cast<Tcl_Size>(v.size())));
        Tcl_Obj* item[4] = {Tcl_NewStringObj(a.name.c_str(), static_cast<Tcl_Size>(a.name.size())),
                            Tcl_NewStringObj(a.complex ? "complex" : "simple", -1), values,
                            Tcl_NewIntObj(a.line)};
        Tcl_ListObjAppendElement(nullptr, attrs, Tcl_NewListObj(4, item));
    }
    put(d, "attributes", attrs);
    Tcl_Obj* groups = Tcl_NewListObj(0, nullptr);
    for (const wovel::LibertyGroup& sub : g.groups) Tcl_ListObjAppendElement(nullptr, groups, libertyGroupObj(sub));
    put(d, "groups", groups);
    return d;
}

int ReadLibertyCmd(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    static const char* usage = "::wovelkern::read_liberty PATH ?-cells NAMES? ?-header 0|1?";
    return guarded(interp, "read_liberty", [&]() {
        requireArgs(objc, 1, 5, usage);
        wovel::LibertyReadOptions opt;
        parseOptions(interp, 2, objc, objv, usage, [&](const std::string& name, Tcl_Obj* value) {
            if (name == "-cells") {
                opt.allCells = false;
                for (Tcl_Obj* c : listElements(interp, value, "-cells")) opt.cells.insert(Tcl_GetString(c));
            } else if (name == "-header") {
                opt.headerOnly = toInt(interp, value, name) != 0;
            } else {
                return false;
            }
            return true;
        });
        return libertyGroupObj(wovel::readLiberty(Tcl_GetString(objv[1]), opt));
    });
}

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
    // Vectors of a large net (8 MB each at 1e6 nodes) are made and freed many times; from
    // mmap each one cost its page faults again (18 % of a 1e6-node run). From the heap, and
    // kept there, they are reused.
    mallopt(M_MMAP_THRESHOLD, 256 * 1024 * 1024);
    mallopt(M_TRIM_THRESHOLD, 512 * 1024 * 1024);
    if (Tcl_CreateNamespace(interp, "::wovelkern", nullptr, nullptr) == nullptr &&
        Tcl_FindNamespace(interp, "::wovelkern", nullptr, 0) == nullptr)
        return TCL_ERROR;
    Tcl_CreateObjCommand(interp, "::wovelkern::mna_check", MnaCheckCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::moments", MomentsCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::reduce", ReduceCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::passivity", PassivityCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::descriptor_passivity", DescriptorPassivityCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::selftest", SelftestCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::step_metrics", StepMetricsCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::read_spice", ReadNetCmd<true>, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::read_spef", ReadNetCmd<false>, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::net_info", NetInfoCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::net_elements", NetElementsCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::net_delete", NetDeleteCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::tree_moments", TreeMomentsCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::parse_number", ParseNumberCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::spef_nets", SpefNetsCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::read_liberty", ReadLibertyCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::port_admittance", PortAdmittanceCmd, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::wovelkern::quiet_ports", QuietPortsCmd, nullptr, nullptr);
    return Tcl_PkgProvide(interp, "wovelkern", "0.1");
}

# Plain make build of the wovelkern Tcl extension (stubs-linked so the same
# .so loads in tclsh and in sta).  Never add -march=native (gcc 12 miscompiles
# on some hosts).  Use `make -j2` at most on the shared machine.
CXX      ?= g++
CXXFLAGS ?= -O2
CXXFLAGS += -std=c++17 -fPIC -Wall -Wextra -DUSE_TCL_STUBS \
            -I/usr/include/tcl8.6 -isystem /usr/include/eigen3
LDLIBS   = -ltclstub8.6 -lz

OBJS = kernels.o reduce.o rlc.o reader_util.o spice_reader.o spef_reader.o liberty_reader.o treewalk.o glue.o
LIB  = libwovelkern.so

all: $(LIB)

$(LIB): $(OBJS)
	$(CXX) -shared -o $@ $(OBJS) $(LDLIBS)

HDRS = liberty_reader.hpp rlc.hpp kernels.hpp kernel_util.hpp net.hpp reader_util.hpp wovel_eigen.hpp
$(OBJS): $(HDRS)

%.o: %.cpp
	$(CXX) $(CXXFLAGS) -c -o $@ $<

clean:
	rm -f $(OBJS) $(LIB)

.PHONY: all clean

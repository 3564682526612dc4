# The product's own sign-off configuration. Tests compare it with ../shared/spec/signoff.tcl;
# the product never reads that file. Paths are relative to $PDK_ROOT. Times in ns, capacitance
# in pF, voltage in V (the Liberty headers' units); kernels get SI values.
namespace eval ::wovel::config {
    variable corner [dict create \
        name        ss_n40C_1v44 \
        models      {sky130A/libs.tech/combined/sky130.lib.spice ss} \
        temperature -40 \
        vdd         1.44]

    # Per driver family: Liberty of the corner and the transistor netlist the benches simulate.
    # hd ships SPICE; hdll ships CDL only (M lines mapped to sky130_fd_pr X devices).
    variable library [dict create \
        hd   [dict create prefix sky130_fd_sc_hd__ \
                  liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib \
                  netlist sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
                  netlist_kind spice \
                  lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef] \
        hdll [dict create prefix sky130_fd_sc_hdll__ \
                  liberty sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz \
                  netlist sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl \
                  netlist_kind cdl \
                  lef sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef]]
    variable families {hd hdll}

    # Driver cells of the stage benches (in both families) and the cells a written library also
    # needs so that Yosys/ABC can map logic (2-input NAND and NOR); the pair check's default set.
    variable drivers {inv_2 buf_8 nand3_1 o21ai_1 xor2_1 mux2_1 clkbuf_4}
    variable mapping_cells {nand2_1 nor2_1}

    # Device corner -> interconnect corner (tech LEF for R and C per layer, OpenRCX rules).
    variable rc_pair [dict create \
        ss_n40C_1v44 {techlef sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef rcx sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre} \
        tt_025C_1v80 {techlef sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef rcx sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre} \
        ff_100C_1v95 {techlef sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef rcx sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre}]

    # SDC of every stage bench (library units).
    variable sdc [dict create input_transitions {0.05 0.2 0.8} receiver inv_2 analysis max]
    variable driver_cell inv_2

    # Gate limits: relative fraction and absolute floor in ns, whichever is larger.
    variable limit [dict create \
        reduced_vs_full   {rel 0.05 abs 0.002} \
        sta_wire_vs_spice {rel 0.10 abs 0.002} \
        moments           {rel 0.01} \
        passivity_ratio   -1e-9 \
        table_vs_direct   {rel 0.05 abs 0.002} \
        timed_path        {rel 0.10} \
        shipped_median_plain {rel 0.25} \
        widening_max      2.0 \
        noise             {rel 0.05 abs_mv 10} \
        overshoot         {rel 0.05 abs_mv 10} \
        history           0.001 \
        ci_minutes        60]
    # Issue 8: a written library's tables against direct runs at points the fit never saw
    # (table_vs_direct), whole timed paths against ngspice (timed_path), the medians against the
    # kit's tables of its plain netlists (shipped_median_plain); a wider bound may be at most
    # widening_max times the limit, with a measured reason.
    # history: a characterised edge against the same edge from a settled (DC) start; every edge
    # of the characterisation and of the direct runs starts from its DC operating point
    # (decks/char_arc.sp.tmpl, decks/direct_edge.sp.tmpl), so the difference is 0 by
    # construction (tests/char.test checks the decks' stimuli). ci_minutes: .ci/run fails when it
    # takes longer.
    # noise (peak |v - rest| at a quiet line's far end) and overshoot (past the rail at the
    # driven line's far end), full vs reduced: issue 6 sets max(5 %, 10 mV) for both. The shared
    # spec (signoff.tcl) does not name them, so tests/spec.test has nothing to compare them with.
}

proc ::wovel::config::pdk_path {rel} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {WOVEL NOKIT} "PDK_ROOT is not set: no process kit"
    }
    set p [file join $::env(PDK_ROOT) $rel]
    if {![file exists $p]} {
        return -code error -errorcode {WOVEL NOKIT} "kit file missing: $p"
    }
    return $p
}

* Wovel characterisation deck: @TITLE@
* Written by ::wovel::char from decks/char_arc.sp.tmpl. SI units (s, V, F).
*
* One arc of one cell at one input transition, one instance per output load (the points share
* nothing but the supply: each has its own input source, its own cell and its own load).
* Arc: @ARC@. The ramp goes on the arc's pin; every other input is tied to the rail the arc
* says; VPB to VPWR and VNB to VGND.
* Conventions from the Liberty header (@LIBERTY@):
*   Liberty input transition @TRANSITION_NS@ ns, slew_derate_from_library @DERATE@: ramp 0-100 % =
*   t * derate / ((slew_upper - slew_lower) / 100) = @RAMP@ s, so its slew_lower..slew_upper time is
*   t * derate. The input rises at @E1@ s and falls at @E2@ s.
*   dly_<k>_<edge>: input crossing input_threshold_pct -> output crossing output_threshold_pct;
*   slw_<k>_<edge>: output slew_lower..slew_upper interval (Tcl divides by the derate);
*   <edge> is the OUTPUT's transition (the arc's sense maps input edges to output edges).
*   end_<k>_<in edge>: output level when the next input edge starts (the Tcl side requires it
*   within 1 % of a rail: which way the output moved, and that it settled).
*   q_<k>_<in edge>: charge drawn through the pin's source over that input edge, ramp and
*   settling (the Tcl side divides by the supply for the pin capacitance).
* Time-step cap: @TMAX_RULE@
@MODEL_INCLUDE@
.temp @TEMP@
@CELL@

Vdd vpwr 0 @VDD@
@POINTS@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
.control
save @SAVE@
run
@MEASURES@
echo WOVEL_END
.endc
.end

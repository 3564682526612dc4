* Wovel characterisation deck: @TITLE@
* Written by ::wovel::char from decks/char_arc.sp.tmpl. SI units (s, V, F).
*
* One arc of one cell at one input transition, two instances per output load, each edge from its
* own DC operating point: in r<k> rises from 0 V, in f<k> falls from the supply (every instance
* has its own input source, its own cell and its own load).
* Arc: @ARC@. The ramp goes on the arc's pin; every other input is tied to the rail the arc
* says; VPB to VPWR and VNB to VGND.
* Conventions from the Liberty header (@LIBERTY@):
*   Liberty input transition @TRANSITION_NS@ ns, slew_derate_from_library @DERATE@: ramp 0-100 % =
*   t * derate / ((slew_upper - slew_lower) / 100) = @RAMP@ s, so its slew_lower..slew_upper time is
*   t * derate. Both ramps start at @E1@ s.
*   dly_<k>_<edge>: input crossing input_threshold_pct -> output crossing output_threshold_pct;
*   slw_<k>_<edge>: output slew_lower..slew_upper interval (Tcl divides by the derate);
*   <edge> is the OUTPUT's transition (the arc's sense maps input edges to output edges).
*   end_<k>_<in edge>: output level at @END@ s (the Tcl side requires it within 1 % of a rail:
*   the edge is complete).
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

* Wovel timed path: @TITLE@
* Written by ::wovel::paths from decks/path.sp.tmpl. SI units (s, V, F).
*
* The path sta timed (@LIBERTY@): @PATH_DESC@
* Every cell of the path is the kit's transistor netlist; each one's other inputs are tied to
* the rails at the values that sensitise the arc sta timed (from the project's DC truth tables,
* ::wovel::arcs). Every other input pin on a path net is a real kit cell too (its own other
* inputs sensitise that pin, its output open), so each path net carries the load sta saw. An
* output port on a path net carries the SDC load as real cells: @PORT_LOAD_DESC@.
* Conventions from the Liberty header: input transition @TRANSITION_NS@ ns,
*   slew_derate_from_library @DERATE@; the input port makes one linear ramp whose
*   slew_lower..slew_upper time is transition * derate (0-100 % in @RAMP@ s).
*   d_<k>: input port crossing input_threshold_pct -> path node k crossing output_threshold_pct
*   (its edge as sta timed it); the last node is the output port. e_<k>: node k's level at the
*   end (the Tcl side requires it within 1 % of the rail of its edge).
* Time-step cap: @TMAX_RULE@
* Nodes: @NODE_MAP@
@MODEL_INCLUDE@
.temp @TEMP@
@CELLS@

Vdd vpwr 0 @VDD@
Vin in 0 PWL(@PWL@)
* Path cells
@PATH_CELLS@
* Other fanout of the path nets
@LOADS@
* Output port loads
@PORT_LOADS@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
.control
save @SAVE@
run
* A failed meas leaves its vector undefined; print then prints nothing for it and the Tcl side
* names the stage (ngspice -b still exits 0).
@MEASURES@
echo WOVEL_END
.endc
.end

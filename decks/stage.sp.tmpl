* Wovel stage bench: @TITLE@
* Written by ::wovel::bench::stage_deck from decks/stage.sp.tmpl. SI units (s, V, ohm, F).
*
* Stage: @DRIVER_DESC@ -> net @SUBCKT@ (@NET_FILE@)
*        -> @RECEIVER_DESC@ at every sink.
* Conventions, all taken from the Liberty header at run time (@LIBERTY@):
*   Liberty input transition @TRANSITION_NS@ ns, slew_derate_from_library @DERATE@.
*   The input makes one rising, then one falling linear ramp. Ramp 0-100 % time =
*   t * derate / ((slew_upper - slew_lower) / 100): @RAMP_RISE@ s rising, @RAMP_FALL@ s falling,
*   so its slew_lower..slew_upper time is t * derate, as the library's tables assume.
*   Edges are named by the transition of the measured node (driver output or sink), not of
*   the input: with an inverting driver a rising input makes the sinks fall.
*   dly_<node>_<edge>: input crossing input_threshold_pct -> node crossing output_threshold_pct.
*   slw_<node>_<edge>: slew_lower..slew_upper crossing interval of the node, NOT yet divided
*   by the derate (the Tcl side divides, giving Liberty transition units).
*   end_<node>_<edge>: node voltage when the next edge starts (or at the stop time); the Tcl
*   side requires it within 1 % of the rail, so an edge that has not settled is a failed run.
*   pk_<node>_<edge>: a switching sink's extreme over the edge (MAX rising, MIN falling): the
*   overshoot past the rail. hi_/lo_<node>_<edge>: MAX and MIN of a quiet line's far end while
*   the switching sinks make that edge: its peak noise from rest.
* Time-step cap (the .tran max step): accuracy is set by the cap, not by reltol; with
*   error control alone (1 ns cap) delay moved 1.6 % and slew up to 10 %. Rule: @TMAX_RULE@
* Nodes: @NODE_MAP@
@MODEL_INCLUDE@
.temp @TEMP@
@CELLS@
.include "@NET_FILE@"

Vdd vpwr 0 @VDD@
Vin in 0 PWL(@PWL@)
@DRIVER@
@QUIET@
Xnet @NET_NODES@ @SUBCKT@
@RECEIVERS@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
.control
* Keeping only the probed nodes keeps memory flat on large nets.
save @SAVE@
run
write @RAW@
* A failed meas leaves its vector undefined; print then prints nothing for it and the Tcl
* side reports the measurement as failed (ngspice -b still exits 0).
@MEASURES@
echo WOVEL_END
.endc
.end

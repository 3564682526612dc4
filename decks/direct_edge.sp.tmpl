* Wovel direct run: @TITLE@
* Written by ::wovel::direct from decks/direct_edge.sp.tmpl: the reference the checks of a written
* library compare its tables with. SI units (s, V, F).
*
* One point of one arc (@ARC@): the ramp on the arc's pin, every other input tied to the rail the
* arc says, VPB to VPWR and VNB to VGND, one load capacitor on the output.
* Two instances, each edge from its own DC operating point: input a rises from 0 V, input b falls
* from the supply; both ramps start at @LEAD@ s.
* Conventions of the library under check (its header): input transition @X@ time units is
* @SLEW@ s between the @SLEW_LO@ % and @SLEW_HI@ % thresholds (slew_derate_from_library @DERATE@),
* so the linear ramp takes @RAMP@ s from rail to rail; load @LOAD@ F.
* Nothing is measured here: the waveforms go to the data file below, and the Tcl side finds each
* threshold crossing between the computed time points, checks the input's threshold interval
* against the ramp it asked for, the output's settling at the stop and its time step against the
* output's own edge.
* Window @WINDOW@ s after the ramps, time-step cap @TMAX@ s.
@MODEL_INCLUDE@
.temp @TEMP@
@CELL@

Vdd vpwr 0 @VDD@
@INSTANCES@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
.control
set wr_singlescale
set wr_vecnames
set numdgt=7
save v(ina) v(oa) v(inb) v(ob)
run
wrdata @DATA@ v(ina) v(oa) v(inb) v(ob)
echo WOVEL_END
.endc
.end

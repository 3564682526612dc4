* Wovel pin deck: @TITLE@
* Written by ::wovel::libcheck from decks/pin_cap.sp.tmpl. SI units (s, V, ohm, F).
*
* Check 3 of a written Liberty library (issue 8), two things per instance of the cell:
* 1. Input pin capacitance by a second method (the characterisation uses the charge the pin
*    draws): an ideal step (@EDGE@ s linear edges) drives the pin through @R@ ohm; the same step
*    through the same resistor charges each reference capacitor (@REFS@ fF). A linear RC has a
*    50 % delay of R C ln 2, so the pin's 50 % delay placed between the references' gives the
*    capacitance the pin shows over that half swing, per edge (rise: 0 -> 50 %, fall: 100 -> 50 %).
* 2. timing_sense and when: the pin rises at @E1@ s and falls at @E2@ s under the timing group's
*    side inputs (tied to the rails); the output level before the first edge (init), at the end of
*    the rising phase (@E2@ s) and at the end of the falling phase (@E3@ s) says which way the
*    output moved. The output carries the group's middle load. VPB on VPWR, VNB on VGND.
* t50_<node>_<edge>: step crossing 50 % -> node crossing 50 % on that edge.
* lvl_<k>_<phase>: output of instance k at that time.
@MODEL_INCLUDE@
.temp @TEMP@
@CELL@

Vdd vpwr 0 @VDD@
Vs vs 0 PWL(@PWL@)
@LINES@

.tran @TMAX@ @TSTOP@ 0 @TMAX@
.control
save @SAVE@
run
@MEASURES@
echo WOVEL_END
.endc
.end

* Wovel DC truth table: @TITLE@
* Written by ::wovel::arcs from decks/dc_truth.sp.tmpl. SI units (V).
*
* One instance of @CELL@ per input combination (@NROWS@ instances), each with its inputs tied
* to the rails (1 = node vpwr at @VDD@ V, 0 = ground), its output unloaded, one `.op`. The
* corner is the sign-off corner: @MODELS_SOURCE@ section `@SECTION@`, @TEMP@ C, @VDD@ V.
* Inputs in subckt pin order: @INPUTS@; output: @OUTPUT@ (the one non-supply pin that reaches a
* transistor drain or source and no gate).
* Row r: pin k (k = 0 first) is bit (n-1-k) of r, so the first pin is the most significant
* bit; the instance of row r is X<bits> and its output node o_<bits> (bits in pin order).
* Supplies: VPWR and the n-well tie VPB on vpwr, VGND and the p-substrate tie VNB on ground
* (a floating body tie corrupts the cell).
* The Tcl side classifies each printed level against the supply: >= 90 % -> 1, <= 10 % -> 0,
* anything between, or a level that is not printed, fails the run (ngspice -b exits 0 when a
* vector is missing). The model include is generated into the run folder at run time.
@MODEL_INCLUDE@
.temp @TEMP@
@CELLS@

Vdd vpwr 0 @VDD@
@INSTANCES@

.control
op
* One line per row: "v(o_<bits>) = <volts>".
@PRINTS@
echo WOVEL_END
.endc
.end

/* Hand-written fixture: hd inv_2 with pin A's direction flipped to output (the pair check must
   name pin A). Not kit data: two pins, no tables. */
library ("flipped") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VNB") { pg_type : "pwell"; }
        pg_pin ("VPB") { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") {
            direction : "output";
            capacitance : 0.0042;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}

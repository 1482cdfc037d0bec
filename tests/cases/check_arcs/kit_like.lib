library ("testkit_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    default_operating_conditions : "testkit_tt";
    operating_conditions ("testkit_tt") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    cell ("test_xor2") {
        area : 8.5;
        pin ("A") { direction : "input"; capacitance : 0.004; }
        pin ("B") { direction : "input"; capacitance : 0.004; }
        pin ("X") {
            direction : "output";
            function : "(A^B)";
            timing () {
                related_pin : "A B";
                timing_sense : "non_unate";
                cell_rise ("scalar") { values ("0.2"); }
            }
        }
    }
    cell ("test_mux2i") {
        area : 10;
        pin ("A0") { direction : "input"; capacitance : 0.003; }
        pin ("A1") { direction : "input"; capacitance : 0.003; }
        pin ("S") { direction : "input"; capacitance : 0.0055; }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                timing_type : "combinational";
                timing_sense : "non_unate";
                related_pin : "S";
                cell_rise ("scalar") { values ("0.3"); }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("scalar") { values ("0.1"); }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("scalar") { values ("0.1"); }
            }
        }
    }
    cell ("test_inv") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.0023; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("scalar") { values ("0.04"); }
            }
        }
    }
    cell ("test_ebufn") {
        area : 11.25;
        pin ("TE_B") { direction : "input"; capacitance : 0.004; }
        pin ("A") { direction : "input"; capacitance : 0.0018; }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("scalar") { values ("0.08"); }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("scalar") { values ("0.2"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("scalar") { values ("0.25"); }
            }
        }
    }
    cell ("test_nand2") {
        area : 3.75;
        pin ("B") { direction : "input"; capacitance : 0.0024; }
        pin ("A") { direction : "input"; capacitance : 0.0023; }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("scalar") { values ("0.06"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("scalar") { values ("0.05"); }
            }
        }
    }
}

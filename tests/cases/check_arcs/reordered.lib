library ("reordered_tt") {
    delay_model : "table_lookup";
    default_operating_conditions : "tt";
    operating_conditions ("tt") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    cell ("test_nand2") {
        pin ("Y") {
            direction : "output";
            timing () {
                timing_type : "combinational";
                timing_sense : "negative_unate";
                related_pin : "B";
            }
            timing () {
                timing_sense : "negative_unate";
                related_pin : "A";
            }
        }
    }
    cell ("test_mux2i") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
            }
            timing () {
                related_pin : "A1 A0";
                timing_sense : "negative_unate";
            }
            timing () {
                when : "A0 & !A1";
                related_pin : "S";
                timing_sense : "negative_unate";
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                when : "A0&S";
            }
            timing () {
                related_pin : "A0";
                when : "!A1 & !S";
                timing_sense : "negative_unate";
            }
            timing () {
                timing_sense : "positive_unate";
                related_pin : "S";
                when : "!A0&A1";
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                when : "A1&!S";
            }
            timing () {
                related_pin : "A1";
                when : "!A0 & S";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("test_ebufn") {
        pin ("Z") {
            direction : "output";
            timing () {
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                related_pin : "TE_B";
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
            }
            timing () {
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                related_pin : "TE_B";
            }
            timing () {
                when : "!A";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                related_pin : "TE_B";
            }
            timing () {
                timing_type : "three_state_enable";
                when : "A";
                related_pin : "TE_B";
                timing_sense : "negative_unate";
            }
            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                when : "A";
            }
            timing () {
                timing_sense : "negative_unate";
                when : "!A";
                timing_type : "three_state_enable";
                related_pin : "TE_B";
            }
        }
    }
}

library ("kit_like") {
    cell ("test_ebufn") {
        pin ("A") {
            capacitance : 0.0018;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0030000000;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0035000000, 0.1000000000");
                    values("0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.1000000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0035000000, 0.1000000000");
                    values("0.0450000000, 0.0500000000", \
                        "-0.1200000000, -0.0800000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0035000000, 0.1000000000");
                    values("0.0500000000, 0.0500000000", \
                        "0.1000000000, 0.1250000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("test_einvp") {
        pin ("A") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0025000000;
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0035000000, 0.1000000000");
                    values("0.0400000000, 0.0500000000", \
                        "0.0800000000, 0.1000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0035000000, 0.1000000000");
                    values("0.0500000000, 0.0400000000", \
                        "0.1000000000, 0.0800000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE";
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}

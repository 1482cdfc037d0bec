library ("tie_test") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("test_nand4") {
        area : 12.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.0041;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0042;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0043;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0044;
        }
        pin ("Y") {
            direction : "output";
            function : "!A | !B | !C | !D";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0113, 0.0126", \
                            "0.0139, 0.0152");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0165, 0.0178", \
                            "0.0191, 0.0204");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0217, 0.0230", \
                            "0.0243, 0.0256");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0269, 0.0282", \
                            "0.0295, 0.0308");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0321, 0.0334", \
                            "0.0347, 0.0360");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0373, 0.0386", \
                            "0.0399, 0.0412");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0425, 0.0438", \
                            "0.0451, 0.0464");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0477, 0.0490", \
                            "0.0503, 0.0516");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0529, 0.0542", \
                            "0.0555, 0.0568");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0581, 0.0594", \
                            "0.0607, 0.0620");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0633, 0.0646", \
                            "0.0659, 0.0672");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0685, 0.0698", \
                            "0.0711, 0.0724");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0737, 0.0750", \
                            "0.0763, 0.0776");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0789, 0.0802", \
                            "0.0815, 0.0828");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0841, 0.0854", \
                            "0.0867, 0.0880");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0893, 0.0906", \
                            "0.0919, 0.0932");
                }
            }
        }
    }
    cell ("test_mux2i") {
        area : 10;
        pin ("S") {
            direction : "input";
            capacitance : 0.0055;
        }
        pin ("A0") {
            direction : "input";
            capacitance : 0.0031;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0032;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            max_capacitance : 0.15;
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0945, 0.0958", \
                            "0.0971, 0.0984");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.0997, 0.1010", \
                            "0.1023, 0.1036");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1049, 0.1062", \
                            "0.1075, 0.1088");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1101, 0.1114", \
                            "0.1127, 0.1140");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1153, 0.1166", \
                            "0.1179, 0.1192");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1205, 0.1218", \
                            "0.1231, 0.1244");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1257, 0.1270", \
                            "0.1283, 0.1296");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1309, 0.1322", \
                            "0.1335, 0.1348");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1361, 0.1374", \
                            "0.1387, 0.1400");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1413, 0.1426", \
                            "0.1439, 0.1452");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1465, 0.1478", \
                            "0.1491, 0.1504");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1517, 0.1530", \
                            "0.1543, 0.1556");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1569, 0.1582", \
                            "0.1595, 0.1608");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1621, 0.1634", \
                            "0.1647, 0.1660");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1673, 0.1686", \
                            "0.1699, 0.1712");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1725, 0.1738", \
                            "0.1751, 0.1764");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1777, 0.1790", \
                            "0.1803, 0.1816");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.1829, 0.1842", \
                            "0.1855, 0.1868");
                }
            }
        }
    }
}

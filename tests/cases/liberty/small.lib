/* times in ps and loads in fF, unlike the kit's ns and pF */
library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit (1, "ff");
    lu_table_template ("delay_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
    lu_table_template ("slew_2") {
        variable_1 : "input_net_transition";
        index_1 ("10, 40");
    }
    lu_table_template ("flop_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("10, 100");
        index_2 ("2, 8");
    }
    lu_table_template ("check_2") {
        variable_1 : "related_pin_transition";
        index_1 ("10, 100");
    }
    cell ("small_buf_2") {
        pin ("X") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x2") {
                    index_1 ("10, 40, 100");
                    index_2 ("2, 4");
                    values ("124, 130", "127, 133", "135, 141");
                }
            }
        }
    }
    cell ("small_buf") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0015;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x2") {
                    index_1 ("10, 40, 100");
                    index_2 ("2, 4");
                    values ("24, 30", \
                            "27, 33", \
                            "35, 41");
                }
                rise_transition ("delay_3x2") {
                    index_1 ("10, 40, 100");
                    index_2 ("2, 4");
                    values ("11, 12", \
                            "13, 15", \
                            "17, 20");
                }
                cell_fall ("delay_3x2") {
                    index_1 ("10, 40, 100");
                    index_2 ("2, 4");
                    values ("21, 26", \
                            "23, 28", \
                            "31, 36");
                }
                fall_transition ("delay_3x2") {
                    index_1 ("10, 40, 100");
                    index_2 ("2, 4");
                    values ("8, 10", \
                            "9, 11", \
                            "14, 16");
                }
            }
        }
    }
    cell ("small_flop") {
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_2") {
                    values ("50, 70");
                }
            }
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("flop_2x2") {
                    values ("300, 340", "320, 365");
                }
                rise_transition ("slew_2") {
                    values ("60, 66");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("flop_2x2") {
                    index_1 ("20, 200");
                    index_2 ("3, 9");
                    values ("250, 280", "290, 330");
                }
                fall_transition ("scalar") {
                    values ("45");
                }
            }
        }
    }
}

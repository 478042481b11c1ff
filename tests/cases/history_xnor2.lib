/* history_xnor2.lib : the B delay tables of xnor2_1, for tests/test_history.py */
library ("history_xnor2") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("oprix_dcvsl__xnor2_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "B";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.112, 0.4", \
                            "0.3, 0.6");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.3178, 0.9", \
                            "0.5, 1.2");
                }
            }
            timing () {
                related_pin : "B_N";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.112, 0.4", \
                            "0.3, 0.6");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.3178, 0.9", \
                            "0.5, 1.2");
                }
            }
        }
        pin ("Y_N") {
            direction : "output";
            timing () {
                related_pin : "B";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.112, 0.4", \
                            "0.3, 0.6");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.3211, 0.9", \
                            "0.5, 1.2");
                }
            }
            timing () {
                related_pin : "B_N";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.112, 0.4", \
                            "0.3, 0.6");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.3211, 0.9", \
                            "0.5, 1.2");
                }
            }
        }
    }
}

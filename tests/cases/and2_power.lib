/* and2_power.lib : internal_power groups of and2_1 for the datasheet energy tests */
library ("oprix_dcvsl__tt_027C_1v80") {
    technology ("cmos");
    delay_model          : "table_lookup";
    time_unit            : "1ns";
    voltage_unit         : "1V";
    current_unit         : "1mA";
    leakage_power_unit   : "1nW";
    capacitive_load_unit (1, "pf");
    nom_voltage          : 1.8;

    cell ("oprix_dcvsl__and2_1") {
        area : 15.0144;
        pin ("A") {
            direction   : "input";
            capacitance : 0.001;
        }
        pin ("A_N") {
            direction   : "input";
            capacitance : 0.001;
        }
        pin ("B") {
            direction   : "input";
            capacitance : 0.001;
        }
        pin ("B_N") {
            direction   : "input";
            capacitance : 0.001;
        }
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X.A.rise@);
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X.A.fall@);
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X.A_N.rise@);
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X.A_N.fall@);
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X.B.rise@);
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X.B.fall@);
                }
            }
            internal_power () {
                related_pin : "B_N";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X.B_N.rise@);
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X.B_N.fall@);
                }
            }
        }
        pin ("X_N") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X_N.A.rise@);
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X_N.A.fall@);
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X_N.A_N.rise@);
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X_N.A_N.fall@);
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X_N.B.rise@);
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X_N.B.fall@);
                }
            }
            internal_power () {
                related_pin : "B_N";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X_N.B_N.rise@);
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001209136, 0.002924018, 0.007071068, 0.01709976, 0.04135186, 0.1");
                    values (@X_N.B_N.fall@);
                }
            }
        }
    }
}

/* header in the shape of the kit's, with units the kit does not use */
library ("case_small") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "ff");
    default_max_transition : 1500.0;
    default_operating_conditions : "case_typical";
    operating_conditions ("case_typical") {
        voltage : 1.2;
        process : 1.0;
        temperature : 40.0;
    }
    lu_table_template ("grid_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("10, 100");
        index_2("20, 200");
    }
    voltage_map("VDD", 1.2);
    voltage_map("VSS", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 40.0;
    nom_voltage : 1.2;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 30.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_upper_threshold_pct_rise : 90.0;

    cell ("case_dff") {
        /* a stray } in a comment */
        cell_footprint : "dff {scan}";
        ff ("IQ","IQ_N") {
            clocked_on : "CK";
            next_state : "D";
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pin ("CK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("grid_2_2") {
                    values("1.0, 2.0", \
                        "3.0, 4.0");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}

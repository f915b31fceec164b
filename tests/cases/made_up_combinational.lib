library ("ke12__tt_025C_1v80") {
    /* keslice VERSION */
    /* models: sky130A libs.tech/combined/continuous/parameters_fet_tt.spice */
    /* corner: tt_025C_1v80 (tt process, 1.8 V, 25 C, typ resistance, typ capacitance) */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50.00000000;
    output_threshold_pct_rise : 50.00000000;
    slew_lower_threshold_pct_rise : 20.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    input_threshold_pct_fall : 50.00000000;
    output_threshold_pct_fall : 50.00000000;
    slew_lower_threshold_pct_fall : 20.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_derate_from_library : 1.000000000;
    nom_process : 1.000000000;
    nom_temperature : 25.00000000;
    nom_voltage : 1.800000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.000000000;
        temperature : 25.00000000;
        voltage : 1.800000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    default_max_transition : 1.500000000;
    voltage_map ("VPWR", 1.800000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.800000000);
    voltage_map ("VNB", 0.0000000000);
    lu_table_template ("del_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01000000000, 0.1200000000, 1.500000000");
        index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
    }
    power_lut_template ("power_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01000000000, 0.1200000000, 1.500000000");
        index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01000000000, 0.1200000000, 1.500000000");
        index_2 ("0.0000000000, 0.5000000000, 1.000000000");
        values ("0.0000000000, 0.008333333333, 0.01666666667", \
            "0.0000000000, 0.1000000000, 0.2000000000", \
            "0.0000000000, 1.250000000, 2.500000000");
    }

    cell ("ke12_inv_1") {
        area : 7.507200000;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        cell_leakage_power : 0.005600000000;
        leakage_power () {
            when : "A";
            value : 0.01100000000;
        }
        leakage_power () {
            when : "!A";
            value : 0.0002000000000;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002400000000;
            rise_capacitance : 0.002496000000;
            fall_capacitance : 0.002304000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.02600000000, 0.07100000000, 0.6230000000", \
                        "0.05900000000, 0.1040000000, 0.6560000000", \
                        "0.4730000000, 0.5180000000, 1.070000000");
                }
                rise_transition ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.02100000000, 0.08100000000, 0.8170000000", \
                        "0.04300000000, 0.1030000000, 0.8390000000", \
                        "0.3190000000, 0.3790000000, 1.115000000");
                }
                cell_fall ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.01950000000, 0.04950000000, 0.4175000000", \
                        "0.04700000000, 0.07700000000, 0.4450000000", \
                        "0.3920000000, 0.4220000000, 0.7900000000");
                }
                fall_transition ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.01450000000, 0.05950000000, 0.6115000000", \
                        "0.03100000000, 0.07600000000, 0.6280000000", \
                        "0.2380000000, 0.2830000000, 0.8350000000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.004015000000, 0.004090000000, 0.005010000000", \
                        "0.004125000000, 0.004200000000, 0.005120000000", \
                        "0.005505000000, 0.005580000000, 0.006500000000");
                }
                fall_power ("power_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("-0.001995000000, -0.002070000000, -0.002990000000", \
                        "-0.001885000000, -0.001960000000, -0.002880000000", \
                        "-0.0005050000000, -0.0005800000000, -0.001500000000");
                }
            }
        }
    }

    cell ("ke12_dlytrim_1") {
        area : 15.01440000;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        cell_leakage_power : 0.02000000000;
        leakage_power () {
            when : "!A&!T0&!T1";
            value : 0.02000000000;
        }
        leakage_power () {
            when : "!A&!T0&T1";
            value : 0.02000000000;
        }
        leakage_power () {
            when : "!A&T0&!T1";
            value : 0.02000000000;
        }
        leakage_power () {
            when : "!A&T0&T1";
            value : 0.02000000000;
        }
        leakage_power () {
            when : "A&!T0&!T1";
            value : 0.02000000000;
        }
        leakage_power () {
            when : "A&!T0&T1";
            value : 0.02000000000;
        }
        leakage_power () {
            when : "A&T0&!T1";
            value : 0.02000000000;
        }
        leakage_power () {
            when : "A&T0&T1";
            value : 0.02000000000;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003000000000;
            rise_capacitance : 0.003120000000;
            fall_capacitance : 0.002880000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("T0") {
            direction : "input";
            capacitance : 0.001500000000;
            rise_capacitance : 0.001560000000;
            fall_capacitance : 0.001440000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("T1") {
            direction : "input";
            capacitance : 0.001500000000;
            rise_capacitance : 0.001560000000;
            fall_capacitance : 0.001440000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!T0&!T1";
                sdf_cond : "!T0 && !T1";
                cell_rise ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.02600000000, 0.07100000000, 0.6230000000", \
                        "0.05900000000, 0.1040000000, 0.6560000000", \
                        "0.4730000000, 0.5180000000, 1.070000000");
                }
                rise_transition ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.02100000000, 0.08100000000, 0.8170000000", \
                        "0.04300000000, 0.1030000000, 0.8390000000", \
                        "0.3190000000, 0.3790000000, 1.115000000");
                }
                cell_fall ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.01950000000, 0.04950000000, 0.4175000000", \
                        "0.04700000000, 0.07700000000, 0.4450000000", \
                        "0.3920000000, 0.4220000000, 0.7900000000");
                }
                fall_transition ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.01450000000, 0.05950000000, 0.6115000000", \
                        "0.03100000000, 0.07600000000, 0.6280000000", \
                        "0.2380000000, 0.2830000000, 0.8350000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "T0&!T1";
                sdf_cond : "T0 && !T1";
                cell_rise ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.03750000000, 0.1050000000, 0.9330000000", \
                        "0.07050000000, 0.1380000000, 0.9660000000", \
                        "0.4845000000, 0.5520000000, 1.380000000");
                }
                rise_transition ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.02300000000, 0.1130000000, 1.217000000", \
                        "0.04500000000, 0.1350000000, 1.239000000", \
                        "0.3210000000, 0.4110000000, 1.515000000");
                }
                cell_fall ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.02800000000, 0.07300000000, 0.6250000000", \
                        "0.05550000000, 0.1005000000, 0.6525000000", \
                        "0.4005000000, 0.4455000000, 0.9975000000");
                }
                fall_transition ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.01600000000, 0.08350000000, 0.9115000000", \
                        "0.03250000000, 0.1000000000, 0.9280000000", \
                        "0.2395000000, 0.3070000000, 1.135000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.04900000000, 0.1390000000, 1.243000000", \
                        "0.08200000000, 0.1720000000, 1.276000000", \
                        "0.4960000000, 0.5860000000, 1.690000000");
                }
                rise_transition ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.02500000000, 0.1450000000, 1.617000000", \
                        "0.04700000000, 0.1670000000, 1.639000000", \
                        "0.3230000000, 0.4430000000, 1.915000000");
                }
                cell_fall ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.03650000000, 0.09650000000, 0.8325000000", \
                        "0.06400000000, 0.1240000000, 0.8600000000", \
                        "0.4090000000, 0.4690000000, 1.205000000");
                }
                fall_transition ("del_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.01750000000, 0.1075000000, 1.211500000", \
                        "0.03400000000, 0.1240000000, 1.228000000", \
                        "0.2410000000, 0.3310000000, 1.435000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!T0&!T1";
                rise_power ("power_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.004015000000, 0.004090000000, 0.005010000000", \
                        "0.004125000000, 0.004200000000, 0.005120000000", \
                        "0.005505000000, 0.005580000000, 0.006500000000");
                }
                fall_power ("power_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("-0.001995000000, -0.002070000000, -0.002990000000", \
                        "-0.001885000000, -0.001960000000, -0.002880000000", \
                        "-0.0005050000000, -0.0005800000000, -0.001500000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "T0&!T1";
                rise_power ("power_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.004015000000, 0.004090000000, 0.005010000000", \
                        "0.004125000000, 0.004200000000, 0.005120000000", \
                        "0.005505000000, 0.005580000000, 0.006500000000");
                }
                fall_power ("power_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("-0.001995000000, -0.002070000000, -0.002990000000", \
                        "-0.001885000000, -0.001960000000, -0.002880000000", \
                        "-0.0005050000000, -0.0005800000000, -0.001500000000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("0.004015000000, 0.004090000000, 0.005010000000", \
                        "0.004125000000, 0.004200000000, 0.005120000000", \
                        "0.005505000000, 0.005580000000, 0.006500000000");
                }
                fall_power ("power_1") {
                    index_1 ("0.01000000000, 0.1200000000, 1.500000000");
                    index_2 ("0.0005000000000, 0.008000000000, 0.1000000000");
                    values ("-0.001995000000, -0.002070000000, -0.002990000000", \
                        "-0.001885000000, -0.001960000000, -0.002880000000", \
                        "-0.0005050000000, -0.0005800000000, -0.001500000000");
                }
            }
        }
    }
}

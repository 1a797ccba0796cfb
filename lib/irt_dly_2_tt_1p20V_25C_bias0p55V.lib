library (irt_dly_2_tt_1p20V_25C_bias0p55V) {
  comment : "irtick char: irt_dly_2 at BIAS 0.550 V, mos_tt, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_dly_2 at that BIAS: docs/irt_dly_2.md, At the BIAS irt_rbias holds)";
  delay_model : table_lookup;
  define (irt_intrinsic_capacitance, pin, float);
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (irt_dly_2_tt_1p20V_25C_bias0p55V) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irt_dly_2_tt_1p20V_25C_bias0p55V;
  lu_table_template (irt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (irt_dly_2) {
    area : 21.7728;
    cell_leakage_power : 283.099;
    leakage_power () {
      value : 313.523;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 252.676;
      when : "A";
      related_pg_pin : VDD;
    }
    /* BIAS capacitance: the greatest over the states, 3.186 fF (each state, fF: !A 3.186, A 3.186) */
    /* Y own capacitance: the greatest over the states, 3.673 fF (each state, fF: !A 3.217, A 3.673) */
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00438593;
      rise_capacitance : 0.00440312;
      fall_capacitance : 0.00436873;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00318614;
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.6;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00367283;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.981667, 1.05207, 1.09249, 1.15905, 1.27027, 1.45566, 1.76422", \
            "0.923508, 0.993909, 1.03433, 1.10088, 1.21213, 1.39737, 1.70604", \
            "0.92563, 0.996039, 1.03647, 1.10302, 1.21428, 1.39955, 1.70813", \
            "0.953541, 1.02395, 1.06434, 1.13093, 1.24209, 1.42751, 1.73613", \
            "1.02832, 1.09874, 1.13916, 1.20571, 1.31697, 1.50223, 1.81096", \
            "1.18737, 1.2581, 1.29851, 1.36504, 1.47636, 1.66172, 1.9703", \
            "1.4462, 1.51753, 1.55794, 1.62447, 1.73573, 1.92095, 2.22968" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.989239, 1.09504, 1.13883, 1.20617, 1.31686, 1.50109, 1.80823", \
            "0.975937, 1.0818, 1.12554, 1.19286, 1.30348, 1.48783, 1.79488", \
            "0.973737, 1.07951, 1.12327, 1.19059, 1.30135, 1.48546, 1.79263", \
            "0.97597, 1.08166, 1.12544, 1.19281, 1.30349, 1.4877, 1.79492", \
            "0.979398, 1.08518, 1.129, 1.1963, 1.30706, 1.49121, 1.79836", \
            "0.968339, 1.07416, 1.11798, 1.1853, 1.29596, 1.48018, 1.78727", \
            "0.904541, 1.01044, 1.05425, 1.1216, 1.23232, 1.41648, 1.72364" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0251805, 0.0993269, 0.156393, 0.252355, 0.413688, 0.682902, 1.13059", \
            "0.0251594, 0.0993372, 0.156259, 0.252366, 0.414002, 0.682588, 1.13055", \
            "0.0251678, 0.0993256, 0.156265, 0.25234, 0.413985, 0.682488, 1.13063", \
            "0.0251937, 0.0993275, 0.156436, 0.252372, 0.413932, 0.682879, 1.13067", \
            "0.0251785, 0.0993373, 0.156302, 0.252373, 0.413996, 0.682806, 1.13089", \
            "0.0257447, 0.0994026, 0.156476, 0.252472, 0.413573, 0.682774, 1.13095", \
            "0.0265687, 0.0997057, 0.156501, 0.252118, 0.414002, 0.682532, 1.1309" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0588203, 0.123984, 0.168003, 0.248906, 0.393574, 0.641054, 1.05648", \
            "0.0590087, 0.124035, 0.16802, 0.248904, 0.39356, 0.64116, 1.05666", \
            "0.0589861, 0.124053, 0.168044, 0.248917, 0.393528, 0.641184, 1.05649", \
            "0.0591121, 0.123983, 0.168022, 0.248908, 0.393538, 0.641216, 1.05666", \
            "0.0591091, 0.124054, 0.168041, 0.248935, 0.393566, 0.641216, 1.05655", \
            "0.0588235, 0.124086, 0.168077, 0.248932, 0.393578, 0.64122, 1.05676", \
            "0.0590797, 0.124148, 0.168114, 0.248948, 0.393549, 0.641221, 1.05678" \
          );
        }
      }
    }
  }
}

library (irt_dly_2_ss_1p08V_125C) {
  comment : "irtick char: irt_dly_2 at BIAS 0.700 V, mos_ss, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_dly_2 at that BIAS: docs/irt_dly_2.md, At the BIAS irt_rbias holds)";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (irt_dly_2_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : irt_dly_2_ss_1p08V_125C;
  lu_table_template (irt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (irt_dly_2) {
    area : 21.7728;
    cell_leakage_power : 1543.47;
    leakage_power () {
      value : 1744.03;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1342.92;
      when : "A";
      related_pg_pin : VDD;
    }
    /* BIAS capacitance: the greatest over the states, 3.238 fF (each state, fF: !A 3.238, A 3.238) */
    /* Y own capacitance: the greatest over the states, 3.712 fF (each state, fF: !A 3.267, A 3.712) */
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
      capacitance : 0.0042445;
      rise_capacitance : 0.00427213;
      fall_capacitance : 0.00421686;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00323791;
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.6;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00371157;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.424215, 0.527347, 0.590787, 0.695176, 0.869761, 1.16016, 1.64426", \
            "0.424208, 0.527339, 0.590771, 0.695181, 0.869759, 1.16016, 1.64425", \
            "0.438883, 0.541995, 0.60542, 0.709874, 0.884337, 1.17479, 1.65893", \
            "0.474863, 0.577992, 0.641447, 0.745835, 0.92031, 1.21086, 1.69491", \
            "0.53912, 0.642309, 0.705731, 0.810107, 0.984651, 1.27509, 1.75925", \
            "0.649974, 0.753227, 0.816667, 0.921084, 1.09546, 1.38609, 1.87017", \
            "0.829661, 0.933195, 0.99662, 1.10107, 1.27569, 1.56614, 2.05014" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.412209, 0.528479, 0.596427, 0.707725, 0.893571, 1.20317, 1.71894", \
            "0.43903, 0.555299, 0.623231, 0.734562, 0.92047, 1.23001, 1.74574", \
            "0.46058, 0.576866, 0.644814, 0.756152, 0.942075, 1.25156, 1.76732", \
            "0.492729, 0.609002, 0.676961, 0.788279, 0.974125, 1.2837, 1.79943", \
            "0.535289, 0.651564, 0.719504, 0.830809, 1.01674, 1.32628, 1.842", \
            "0.586206, 0.702517, 0.770534, 0.881789, 1.0676, 1.37722, 1.89294", \
            "0.636854, 0.753324, 0.821212, 0.932537, 1.11839, 1.428, 1.94378" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0265373, 0.151287, 0.240879, 0.390276, 0.639336, 1.05548, 1.74868", \
            "0.02654, 0.151288, 0.240935, 0.390269, 0.639377, 1.05551, 1.74868", \
            "0.0265336, 0.151325, 0.241016, 0.389876, 0.63999, 1.05539, 1.74861", \
            "0.0266148, 0.151299, 0.240844, 0.390272, 0.639996, 1.05558, 1.74865", \
            "0.0267167, 0.151339, 0.241035, 0.390192, 0.639854, 1.05522, 1.74865", \
            "0.0270695, 0.151331, 0.240925, 0.390235, 0.639831, 1.05554, 1.74858", \
            "0.0279431, 0.151441, 0.241182, 0.390099, 0.639675, 1.05539, 1.74865" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0346324, 0.155847, 0.244299, 0.39261, 0.642192, 1.05871, 1.75271", \
            "0.0346012, 0.155875, 0.24427, 0.392621, 0.642167, 1.05848, 1.75264", \
            "0.0346327, 0.155862, 0.244276, 0.392639, 0.6421, 1.05871, 1.7527", \
            "0.0346328, 0.155846, 0.244296, 0.392628, 0.64217, 1.05868, 1.7526", \
            "0.0346073, 0.155874, 0.244338, 0.392528, 0.642223, 1.05857, 1.75257", \
            "0.0346679, 0.155902, 0.244318, 0.392619, 0.642216, 1.05865, 1.7526", \
            "0.034897, 0.15597, 0.244378, 0.392572, 0.642193, 1.05847, 1.75273" \
          );
        }
      }
    }
  }
}

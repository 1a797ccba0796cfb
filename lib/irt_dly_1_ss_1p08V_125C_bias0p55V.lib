library (irt_dly_1_ss_1p08V_125C_bias0p55V) {
  comment : "irtick char: irt_dly_1 at BIAS 0.550 V, mos_ss, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, leakage from VDD";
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
  operating_conditions (irt_dly_1_ss_1p08V_125C_bias0p55V) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : irt_dly_1_ss_1p08V_125C_bias0p55V;
  lu_table_template (irt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (irt_dly_1) {
    area : 19.9584;
    cell_leakage_power : 1234.49;
    leakage_power () {
      value : 1236.46;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.53;
      when : "A";
      related_pg_pin : VDD;
    }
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
      capacitance : 0.00425081;
      rise_capacitance : 0.00421391;
      fall_capacitance : 0.00428772;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00300778;
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00219195;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.10496, 1.20264, 1.2659, 1.37025, 1.54475, 1.83513, 2.31924", \
            "1.04243, 1.1401, 1.20332, 1.30769, 1.48221, 1.77256, 2.25671", \
            "1.03845, 1.13611, 1.19935, 1.30372, 1.47823, 1.76858, 2.25273", \
            "1.05858, 1.15625, 1.21952, 1.32387, 1.49836, 1.78875, 2.27285", \
            "1.12275, 1.22042, 1.2837, 1.38807, 1.56244, 1.85291, 2.337", \
            "1.26728, 1.36505, 1.42835, 1.53273, 1.70722, 1.99765, 2.48166", \
            "1.49285, 1.59108, 1.65438, 1.75874, 1.93322, 2.22362, 2.70771" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.05283, 1.18442, 1.25294, 1.36451, 1.55079, 1.86039, 2.37567", \
            "1.05708, 1.18865, 1.25718, 1.36885, 1.55505, 1.86462, 2.37988", \
            "1.06194, 1.19351, 1.26202, 1.37363, 1.55988, 1.86956, 2.38474", \
            "1.07706, 1.2086, 1.27705, 1.38873, 1.57495, 1.8846, 2.39979", \
            "1.10269, 1.23421, 1.30273, 1.41432, 1.60063, 1.91019, 2.42547", \
            "1.13145, 1.26306, 1.33156, 1.44314, 1.62942, 1.93907, 2.45435", \
            "1.14185, 1.27349, 1.34201, 1.45362, 1.63986, 1.94944, 2.46474" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319869, 0.151258, 0.240988, 0.389979, 0.639618, 1.05493, 1.74836", \
            "0.0318731, 0.15124, 0.240997, 0.389995, 0.639621, 1.05495, 1.74838", \
            "0.0318716, 0.151269, 0.240999, 0.38999, 0.639619, 1.05496, 1.74838", \
            "0.0319963, 0.151268, 0.240988, 0.389973, 0.639618, 1.05494, 1.74836", \
            "0.0320694, 0.151355, 0.240952, 0.389838, 0.639692, 1.05492, 1.74834", \
            "0.0324425, 0.151472, 0.240817, 0.389633, 0.639547, 1.05519, 1.74827", \
            "0.0335422, 0.151659, 0.240833, 0.389835, 0.639465, 1.05514, 1.74818" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0668028, 0.170012, 0.252913, 0.397865, 0.645457, 1.06024, 1.75256", \
            "0.0666435, 0.170026, 0.252904, 0.397899, 0.645467, 1.06023, 1.75256", \
            "0.0668723, 0.170024, 0.252913, 0.397891, 0.645457, 1.06006, 1.75249", \
            "0.066998, 0.170018, 0.252922, 0.397848, 0.64548, 1.06024, 1.75244", \
            "0.067018, 0.170026, 0.252922, 0.397854, 0.645502, 1.06024, 1.75255", \
            "0.0672855, 0.170073, 0.252957, 0.397886, 0.645538, 1.06024, 1.75256", \
            "0.0667128, 0.170059, 0.25293, 0.397898, 0.645503, 1.06004, 1.75255" \
          );
        }
      }
    }
  }
}

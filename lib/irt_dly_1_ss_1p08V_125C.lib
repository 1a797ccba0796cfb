library (irt_dly_1_ss_1p08V_125C) {
  comment : "irtick char: irt_dly_1 at BIAS 0.700 V, mos_ss, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_dly_1 at that BIAS: docs/irt_dly_1.md, At the BIAS irt_rbias holds)";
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
  operating_conditions (irt_dly_1_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : irt_dly_1_ss_1p08V_125C;
  lu_table_template (irt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (irt_dly_1) {
    area : 19.9584;
    cell_leakage_power : 1234.48;
    leakage_power () {
      value : 1236.45;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.52;
      when : "A";
      related_pg_pin : VDD;
    }
    /* BIAS capacitance: the greatest over the states, 3.190 fF (each state, fF: !A 3.190, A 3.190) */
    /* Y own capacitance: the greatest over the states, 2.317 fF (each state, fF: !A 2.068, A 2.317) */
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
      capacitance : 0.00424636;
      rise_capacitance : 0.00427144;
      fall_capacitance : 0.00422129;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00318953;
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00231744;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.409942, 0.505249, 0.568516, 0.672807, 0.847363, 1.13773, 1.62171", \
            "0.409938, 0.505246, 0.568518, 0.672788, 0.847357, 1.13772, 1.62171", \
            "0.424623, 0.519966, 0.583248, 0.687529, 0.862035, 1.15243, 1.63645", \
            "0.460594, 0.555907, 0.619199, 0.723497, 0.897976, 1.18836, 1.67239", \
            "0.524814, 0.62016, 0.683439, 0.787822, 0.962163, 1.25267, 1.73672", \
            "0.635538, 0.730954, 0.794223, 0.898509, 1.0729, 1.36345, 1.84755", \
            "0.814767, 0.910422, 0.973732, 1.07809, 1.25261, 1.54304, 2.02704" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.39034, 0.497165, 0.564932, 0.67618, 0.862015, 1.17145, 1.68716", \
            "0.417188, 0.523998, 0.591742, 0.703041, 0.888816, 1.19832, 1.71399", \
            "0.438778, 0.545588, 0.613361, 0.724608, 0.910409, 1.21989, 1.73559", \
            "0.470915, 0.577758, 0.645505, 0.756715, 0.942535, 1.25202, 1.76774", \
            "0.513509, 0.620314, 0.688137, 0.799266, 0.985128, 1.29457, 1.81031", \
            "0.564464, 0.671307, 0.739079, 0.850291, 1.03617, 1.3456, 1.86131", \
            "0.615171, 0.722051, 0.789867, 0.901108, 1.08691, 1.39637, 1.9121" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252273, 0.150504, 0.240555, 0.389902, 0.639336, 1.05517, 1.74831", \
            "0.0251981, 0.150504, 0.240542, 0.389889, 0.639376, 1.05515, 1.74832", \
            "0.0251805, 0.150433, 0.240538, 0.389878, 0.639024, 1.05526, 1.74829", \
            "0.0252712, 0.150501, 0.240455, 0.389545, 0.639553, 1.05508, 1.74835", \
            "0.0253924, 0.150532, 0.240639, 0.389741, 0.639576, 1.05523, 1.74831", \
            "0.0257281, 0.150521, 0.240643, 0.389815, 0.639616, 1.05513, 1.74834", \
            "0.0266319, 0.150588, 0.240523, 0.38938, 0.639093, 1.05491, 1.74842" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329474, 0.153729, 0.242732, 0.391211, 0.640722, 1.05708, 1.75131", \
            "0.0330251, 0.153722, 0.242726, 0.391225, 0.640782, 1.05706, 1.75117", \
            "0.0329287, 0.153756, 0.242721, 0.391167, 0.640787, 1.05709, 1.75128", \
            "0.0330373, 0.153711, 0.242725, 0.391105, 0.640783, 1.0571, 1.75128", \
            "0.0330012, 0.153713, 0.24276, 0.391183, 0.640778, 1.05729, 1.75115", \
            "0.0329788, 0.153773, 0.242733, 0.391129, 0.640678, 1.05726, 1.75128", \
            "0.0333178, 0.153794, 0.242802, 0.39124, 0.640634, 1.05711, 1.75121" \
          );
        }
      }
    }
  }
}

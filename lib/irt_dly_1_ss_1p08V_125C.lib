library (irt_dly_1_ss_1p08V_125C) {
  comment : "irtick char: irt_dly_1 at BIAS 0.700 V, mos_ss, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, leakage from VDD";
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
      capacitance : 0.00424183;
      rise_capacitance : 0.00427066;
      fall_capacitance : 0.00421301;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319026;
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
            "0.409571, 0.504871, 0.568142, 0.672421, 0.846983, 1.13735, 1.62133", \
            "0.409574, 0.504876, 0.568151, 0.672408, 0.846984, 1.13735, 1.62134", \
            "0.424264, 0.519599, 0.582881, 0.687177, 0.86167, 1.15206, 1.63608", \
            "0.460244, 0.555566, 0.618867, 0.723198, 0.897522, 1.18804, 1.67208", \
            "0.52443, 0.619787, 0.683029, 0.787423, 0.961871, 1.25231, 1.73631", \
            "0.63512, 0.730531, 0.793796, 0.898083, 1.07247, 1.36303, 1.84712", \
            "0.814278, 0.909926, 0.973235, 1.0776, 1.25211, 1.54255, 2.02654" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.389974, 0.496774, 0.564541, 0.675706, 0.861636, 1.17106, 1.68677", \
            "0.416809, 0.523617, 0.591391, 0.702641, 0.888384, 1.19792, 1.71362", \
            "0.438393, 0.545197, 0.612984, 0.724213, 0.91, 1.21948, 1.73519", \
            "0.470522, 0.577345, 0.64511, 0.756335, 0.942082, 1.25163, 1.76733", \
            "0.513078, 0.619861, 0.687648, 0.798876, 0.984695, 1.29418, 1.80986", \
            "0.563988, 0.670811, 0.73865, 0.849828, 1.03566, 1.34506, 1.86081", \
            "0.614596, 0.721497, 0.789286, 0.900536, 1.08634, 1.39584, 1.91152" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252447, 0.150496, 0.240537, 0.38989, 0.639346, 1.05515, 1.74831", \
            "0.0251885, 0.150496, 0.240522, 0.389874, 0.639384, 1.05514, 1.74832", \
            "0.0251708, 0.150454, 0.24055, 0.389879, 0.63904, 1.05525, 1.74825", \
            "0.0251967, 0.150431, 0.240396, 0.389619, 0.639558, 1.05523, 1.74835", \
            "0.0253841, 0.150488, 0.240602, 0.389818, 0.639231, 1.05526, 1.74817", \
            "0.0257132, 0.150509, 0.240634, 0.389868, 0.639611, 1.05515, 1.74832", \
            "0.0266217, 0.150581, 0.240519, 0.389385, 0.639096, 1.05493, 1.7484" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328926, 0.153698, 0.242709, 0.391153, 0.640675, 1.05707, 1.75129", \
            "0.0330131, 0.153699, 0.242753, 0.391208, 0.640756, 1.05708, 1.75121", \
            "0.0329135, 0.15374, 0.242746, 0.391157, 0.640776, 1.05707, 1.75127", \
            "0.0329469, 0.153716, 0.242722, 0.391157, 0.640745, 1.05707, 1.75127", \
            "0.0330764, 0.153715, 0.242735, 0.391129, 0.64078, 1.05706, 1.75119", \
            "0.0329293, 0.153758, 0.242762, 0.391122, 0.640724, 1.05728, 1.75126", \
            "0.0331942, 0.153775, 0.242779, 0.391233, 0.640775, 1.05707, 1.75122" \
          );
        }
      }
    }
  }
}

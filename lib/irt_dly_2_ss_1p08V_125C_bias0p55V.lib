library (irt_dly_2_ss_1p08V_125C_bias0p55V) {
  comment : "irtick char: irt_dly_2 at BIAS 0.550 V, mos_ss, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_dly_2 at that BIAS: docs/irt_dly_2.md, At the BIAS irt_rbias holds)";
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
  operating_conditions (irt_dly_2_ss_1p08V_125C_bias0p55V) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : irt_dly_2_ss_1p08V_125C_bias0p55V;
  lu_table_template (irt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (irt_dly_2) {
    area : 21.7728;
    cell_leakage_power : 1543.48;
    leakage_power () {
      value : 1744.04;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1342.93;
      when : "A";
      related_pg_pin : VDD;
    }
    /* BIAS capacitance: the greatest over the states, 3.055 fF (each state, fF: !A 3.055, A 3.055) */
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
      capacitance : 0.00426339;
      rise_capacitance : 0.00421456;
      fall_capacitance : 0.00431221;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00305542;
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
            "1.12418, 1.23023, 1.29364, 1.39806, 1.57246, 1.86304, 2.34715", \
            "1.06159, 1.16767, 1.23104, 1.33543, 1.50989, 1.80055, 2.2846", \
            "1.0576, 1.16368, 1.22709, 1.33139, 1.50609, 1.79656, 2.28057", \
            "1.07771, 1.18378, 1.24719, 1.35161, 1.52602, 1.81669, 2.30068", \
            "1.14187, 1.24796, 1.31137, 1.4158, 1.59029, 1.88084, 2.36486", \
            "1.2866, 1.39282, 1.45621, 1.56062, 1.73522, 2.02573, 2.50979", \
            "1.51314, 1.61998, 1.68332, 1.7878, 1.96236, 2.25275, 2.73689" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "1.10087, 1.24839, 1.31732, 1.42859, 1.61439, 1.92338, 2.43818", \
            "1.1049, 1.25246, 1.32142, 1.4328, 1.61846, 1.92749, 2.44233", \
            "1.1098, 1.25732, 1.32633, 1.4376, 1.62328, 1.9323, 2.44707", \
            "1.12481, 1.2723, 1.34133, 1.45276, 1.63827, 1.94731, 2.46212", \
            "1.15049, 1.29798, 1.36692, 1.47829, 1.66391, 1.97295, 2.48778", \
            "1.17925, 1.32683, 1.3958, 1.50715, 1.69286, 2.00188, 2.51673", \
            "1.1896, 1.3372, 1.40616, 1.51748, 1.70313, 2.01221, 2.52702" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0332982, 0.152312, 0.241459, 0.390035, 0.640049, 1.0554, 1.74866", \
            "0.0332831, 0.152285, 0.241405, 0.390221, 0.640053, 1.05559, 1.74871", \
            "0.0332757, 0.152211, 0.241223, 0.390328, 0.639372, 1.05558, 1.74859", \
            "0.0333337, 0.152316, 0.241455, 0.390032, 0.64004, 1.0556, 1.74862", \
            "0.0333499, 0.152289, 0.24131, 0.390068, 0.639817, 1.0556, 1.74868", \
            "0.0336742, 0.152297, 0.241411, 0.390178, 0.639627, 1.05561, 1.7487", \
            "0.034643, 0.152504, 0.241563, 0.389961, 0.639926, 1.0553, 1.74856" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0728364, 0.178131, 0.258553, 0.401245, 0.647375, 1.06139, 1.7538", \
            "0.0732365, 0.178071, 0.258627, 0.401267, 0.64732, 1.06159, 1.7537", \
            "0.0733004, 0.178071, 0.258621, 0.401265, 0.647361, 1.06136, 1.75381", \
            "0.0732521, 0.178073, 0.258587, 0.401261, 0.647464, 1.06152, 1.75365", \
            "0.073298, 0.178126, 0.258622, 0.401246, 0.64734, 1.06159, 1.75382", \
            "0.0730783, 0.178153, 0.25866, 0.40122, 0.647348, 1.06152, 1.75384", \
            "0.0734111, 0.178089, 0.25865, 0.401259, 0.647368, 1.0616, 1.75383" \
          );
        }
      }
    }
  }
}

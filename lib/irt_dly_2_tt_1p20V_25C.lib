library (irt_dly_2_tt_1p20V_25C) {
  comment : "irtick char: irt_dly_2 at BIAS 0.700 V, mos_tt, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_dly_2 at that BIAS: docs/irt_dly_2.md, At the BIAS irt_rbias holds)";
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
  operating_conditions (irt_dly_2_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irt_dly_2_tt_1p20V_25C;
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
    /* BIAS capacitance: the greatest over the states, 3.363 fF (each state, fF: !A 3.363, A 3.363) */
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
      capacitance : 0.00440231;
      rise_capacitance : 0.00440273;
      fall_capacitance : 0.00440188;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00336299;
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
            "0.326816, 0.392982, 0.433451, 0.50006, 0.611407, 0.796741, 1.10536", \
            "0.326385, 0.392543, 0.433028, 0.499627, 0.610903, 0.796237, 1.10493", \
            "0.339464, 0.405624, 0.44608, 0.512696, 0.624008, 0.809326, 1.11801", \
            "0.369101, 0.435277, 0.475768, 0.54235, 0.653716, 0.838986, 1.14767", \
            "0.415844, 0.482053, 0.522503, 0.589148, 0.70047, 0.88583, 1.19446", \
            "0.507839, 0.574105, 0.614605, 0.681274, 0.792484, 0.977948, 1.28655", \
            "0.668657, 0.735265, 0.775767, 0.842362, 0.953674, 1.13904, 1.44771" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.326146, 0.399686, 0.44048, 0.507024, 0.617877, 0.802463, 1.10993", \
            "0.3448, 0.418323, 0.459136, 0.525673, 0.63651, 0.821047, 1.12856", \
            "0.358144, 0.431693, 0.472507, 0.539009, 0.649876, 0.83446, 1.14191", \
            "0.37644, 0.449979, 0.490788, 0.557321, 0.668166, 0.852741, 1.16021", \
            "0.397429, 0.470993, 0.511781, 0.578316, 0.689189, 0.873744, 1.18121", \
            "0.415534, 0.48911, 0.529929, 0.596419, 0.707334, 0.89188, 1.19933", \
            "0.414006, 0.487736, 0.528518, 0.595055, 0.705915, 0.890499, 1.19799" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0174267, 0.0976575, 0.15566, 0.252227, 0.413877, 0.682424, 1.13083", \
            "0.0174272, 0.0976712, 0.155621, 0.252042, 0.413941, 0.682374, 1.13085", \
            "0.0174378, 0.0976677, 0.155735, 0.252057, 0.413949, 0.682351, 1.13086", \
            "0.0175091, 0.0976825, 0.155572, 0.252224, 0.413666, 0.682839, 1.13093", \
            "0.0176207, 0.0976089, 0.155622, 0.252231, 0.413878, 0.682485, 1.13089", \
            "0.0179176, 0.0977998, 0.155786, 0.252077, 0.413717, 0.682365, 1.13091", \
            "0.0187192, 0.0978345, 0.155758, 0.252081, 0.41389, 0.682238, 1.13054" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0254885, 0.096287, 0.148622, 0.237076, 0.386711, 0.636781, 1.05421", \
            "0.0254722, 0.0962921, 0.14863, 0.237094, 0.386702, 0.636947, 1.05427", \
            "0.025489, 0.0962824, 0.14862, 0.237078, 0.386713, 0.636782, 1.05426", \
            "0.0254791, 0.0962994, 0.148624, 0.23706, 0.386712, 0.636746, 1.05427", \
            "0.0255064, 0.0963016, 0.148605, 0.23708, 0.386715, 0.636783, 1.05425", \
            "0.0255233, 0.0963112, 0.148638, 0.237106, 0.386719, 0.636871, 1.05424", \
            "0.025771, 0.0964046, 0.14869, 0.237154, 0.386732, 0.636779, 1.05405" \
          );
        }
      }
    }
  }
}

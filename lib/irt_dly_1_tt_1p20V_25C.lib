library (irt_dly_1_tt_1p20V_25C) {
  comment : "irtick char: irt_dly_1 at BIAS 0.700 V, mos_tt, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_dly_1 at that BIAS: docs/irt_dly_1.md, At the BIAS irt_rbias holds)";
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
  operating_conditions (irt_dly_1_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irt_dly_1_tt_1p20V_25C;
  lu_table_template (irt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (irt_dly_1) {
    area : 19.9584;
    cell_leakage_power : 224.345;
    leakage_power () {
      value : 235.015;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 213.676;
      when : "A";
      related_pg_pin : VDD;
    }
    /* BIAS capacitance: the greatest over the states, 3.315 fF (each state, fF: !A 3.315, A 3.315) */
    /* Y own capacitance: the greatest over the states, 2.252 fF (each state, fF: !A 2.001, A 2.252) */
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
      capacitance : 0.00440236;
      rise_capacitance : 0.00440284;
      fall_capacitance : 0.00440188;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00331461;
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00225177;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.317673, 0.378819, 0.419212, 0.485709, 0.597034, 0.782373, 1.09093", \
            "0.317239, 0.37838, 0.418777, 0.485315, 0.596533, 0.781937, 1.09048", \
            "0.330322, 0.391458, 0.431848, 0.498388, 0.60961, 0.795014, 1.10356", \
            "0.359934, 0.421075, 0.461477, 0.528014, 0.639307, 0.824654, 1.13321", \
            "0.40661, 0.467796, 0.508169, 0.574717, 0.686034, 0.871287, 1.17992", \
            "0.498417, 0.55968, 0.600049, 0.666631, 0.777945, 0.963259, 1.27173", \
            "0.658683, 0.720205, 0.760616, 0.827162, 0.938412, 1.12372, 1.43243" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.308456, 0.375077, 0.415825, 0.482353, 0.593158, 0.777703, 1.08518", \
            "0.327148, 0.393758, 0.434485, 0.50103, 0.611858, 0.796319, 1.10384", \
            "0.340501, 0.407125, 0.447853, 0.514393, 0.625221, 0.809773, 1.11723", \
            "0.358805, 0.425421, 0.466139, 0.532695, 0.643521, 0.827961, 1.1355", \
            "0.37983, 0.44646, 0.4872, 0.5537, 0.664507, 0.849098, 1.15652", \
            "0.397984, 0.464614, 0.505379, 0.57192, 0.682706, 0.867178, 1.17467", \
            "0.396505, 0.463295, 0.504004, 0.570538, 0.681374, 0.865852, 1.17336" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166196, 0.0971338, 0.155353, 0.251984, 0.413428, 0.682498, 1.13072", \
            "0.0166375, 0.0970133, 0.155348, 0.25189, 0.413246, 0.682608, 1.1307", \
            "0.0166743, 0.097003, 0.155208, 0.251933, 0.413252, 0.682616, 1.1307", \
            "0.0166946, 0.0971749, 0.155409, 0.251625, 0.413265, 0.682543, 1.13071", \
            "0.0168257, 0.0971631, 0.155325, 0.251534, 0.413578, 0.682641, 1.13069", \
            "0.0171314, 0.097187, 0.155334, 0.251975, 0.413477, 0.682514, 1.13037", \
            "0.0179752, 0.0972788, 0.155299, 0.251989, 0.413222, 0.682181, 1.13048" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237489, 0.0941053, 0.147182, 0.236024, 0.385551, 0.635686, 1.05304", \
            "0.0237755, 0.0941114, 0.147159, 0.236024, 0.385569, 0.635784, 1.05309", \
            "0.0237551, 0.0941109, 0.147154, 0.236025, 0.385569, 0.635616, 1.053", \
            "0.0237078, 0.0940779, 0.147157, 0.236032, 0.385564, 0.635771, 1.05314", \
            "0.0237782, 0.0940778, 0.147178, 0.236029, 0.385556, 0.63579, 1.0532", \
            "0.0238271, 0.0940998, 0.147192, 0.236048, 0.385544, 0.635787, 1.05319", \
            "0.0240351, 0.0941666, 0.147229, 0.236056, 0.385635, 0.63575, 1.05312" \
          );
        }
      }
    }
  }
}

library (irt_dly_1_tt_1p20V_25C) {
  comment : "irtick char: irt_dly_1 at BIAS 0.700 V, mos_tt, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, leakage from VDD";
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
      capacitance : 0.00440116;
      rise_capacitance : 0.00440204;
      fall_capacitance : 0.00440028;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00331534;
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00212555;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.317387, 0.378527, 0.418916, 0.485412, 0.596735, 0.782077, 1.09064", \
            "0.316963, 0.3781, 0.418489, 0.485033, 0.596254, 0.781656, 1.0902", \
            "0.330045, 0.391182, 0.431572, 0.498109, 0.609334, 0.794737, 1.10328", \
            "0.359655, 0.420804, 0.461198, 0.527759, 0.638955, 0.824369, 1.13294", \
            "0.406319, 0.467499, 0.507845, 0.574464, 0.685697, 0.871026, 1.17964", \
            "0.498108, 0.559366, 0.599736, 0.666316, 0.777571, 0.962951, 1.2714", \
            "0.658332, 0.719854, 0.760261, 0.826796, 0.938065, 1.12332, 1.43206" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.308166, 0.374781, 0.415519, 0.482047, 0.592872, 0.777414, 1.08485", \
            "0.326854, 0.393445, 0.434185, 0.500694, 0.611553, 0.796069, 1.10353", \
            "0.340198, 0.406806, 0.44755, 0.514076, 0.624917, 0.809456, 1.11692", \
            "0.358482, 0.425095, 0.465818, 0.532348, 0.643204, 0.827732, 1.13518", \
            "0.379485, 0.446106, 0.486844, 0.553349, 0.664152, 0.848767, 1.15617", \
            "0.397603, 0.464242, 0.504993, 0.571505, 0.682326, 0.866793, 1.17428", \
            "0.396097, 0.46281, 0.503573, 0.570115, 0.680873, 0.865394, 1.17294" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166087, 0.09714, 0.155396, 0.251975, 0.413624, 0.682444, 1.13072", \
            "0.0166309, 0.0970014, 0.155199, 0.251902, 0.413227, 0.682604, 1.13069", \
            "0.0166228, 0.0969935, 0.155207, 0.251942, 0.413244, 0.682615, 1.13069", \
            "0.0166855, 0.0969963, 0.155239, 0.25181, 0.4133, 0.682603, 1.13071", \
            "0.0168148, 0.09716, 0.155279, 0.251742, 0.413685, 0.682664, 1.1307", \
            "0.0171196, 0.0971838, 0.155323, 0.251972, 0.412994, 0.682438, 1.13044", \
            "0.0179641, 0.0972428, 0.155327, 0.251979, 0.413079, 0.682533, 1.13043" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023741, 0.0940991, 0.147178, 0.236025, 0.385562, 0.635641, 1.05309", \
            "0.0237427, 0.0940995, 0.147156, 0.235974, 0.385587, 0.635669, 1.05308", \
            "0.023743, 0.094088, 0.147182, 0.236018, 0.385587, 0.6356, 1.05291", \
            "0.0237204, 0.0941048, 0.147144, 0.236003, 0.385586, 0.635633, 1.05309", \
            "0.0237575, 0.0940812, 0.147136, 0.235966, 0.385552, 0.63579, 1.05319", \
            "0.0238005, 0.094095, 0.147184, 0.236015, 0.385532, 0.635767, 1.05319", \
            "0.0239299, 0.0941541, 0.147227, 0.236052, 0.385573, 0.635756, 1.05312" \
          );
        }
      }
    }
  }
}

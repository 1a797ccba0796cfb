library (irt_dly_1_tt_1p20V_25C_bias0p55V) {
  comment : "irtick char: irt_dly_1 at BIAS 0.550 V, mos_tt, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, leakage from VDD";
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
  operating_conditions (irt_dly_1_tt_1p20V_25C_bias0p55V) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irt_dly_1_tt_1p20V_25C_bias0p55V;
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
      capacitance : 0.00439607;
      rise_capacitance : 0.00440242;
      fall_capacitance : 0.00438971;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0031385;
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
            "0.966514, 1.03087, 1.0713, 1.13783, 1.249, 1.4344, 1.74295", \
            "0.908398, 0.972752, 1.01318, 1.07972, 1.19093, 1.37618, 1.68486", \
            "0.910533, 0.97491, 1.01533, 1.08185, 1.19308, 1.37834, 1.68698", \
            "0.938463, 1.00283, 1.04325, 1.10973, 1.22106, 1.40636, 1.71485", \
            "1.01324, 1.07762, 1.11803, 1.18452, 1.29585, 1.48111, 1.78967", \
            "1.17192, 1.23656, 1.27699, 1.34348, 1.45479, 1.64007, 1.94859", \
            "1.43003, 1.49508, 1.53551, 1.60201, 1.7133, 1.89864, 2.20709" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.951895, 1.04791, 1.09135, 1.15901, 1.27023, 1.45505, 1.7627", \
            "0.93869, 1.03477, 1.07821, 1.14585, 1.2571, 1.44185, 1.74954", \
            "0.936495, 1.03261, 1.076, 1.14363, 1.25488, 1.43967, 1.74732", \
            "0.938782, 1.03475, 1.07825, 1.14579, 1.25712, 1.44192, 1.7495", \
            "0.942216, 1.03829, 1.0817, 1.14938, 1.26061, 1.44539, 1.75306", \
            "0.931175, 1.02729, 1.0707, 1.13835, 1.24964, 1.43434, 1.74198", \
            "0.867396, 0.963561, 1.007, 1.07467, 1.18592, 1.37071, 1.67835" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024121, 0.0983872, 0.155938, 0.251898, 0.413647, 0.682107, 1.13053", \
            "0.0241175, 0.0984467, 0.155985, 0.252024, 0.41346, 0.682313, 1.13059", \
            "0.0241559, 0.0984772, 0.155897, 0.252227, 0.413392, 0.682559, 1.13033", \
            "0.0240813, 0.098421, 0.155894, 0.252223, 0.4137, 0.682677, 1.13039", \
            "0.0241112, 0.0984324, 0.156018, 0.25223, 0.413224, 0.68265, 1.1303", \
            "0.0246413, 0.0986181, 0.155898, 0.252274, 0.413247, 0.682672, 1.13037", \
            "0.0255098, 0.0987052, 0.156096, 0.252105, 0.413197, 0.682175, 1.13042" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053651, 0.117041, 0.162717, 0.245433, 0.391326, 0.639515, 1.05537", \
            "0.0537082, 0.117042, 0.162706, 0.245444, 0.391324, 0.639677, 1.05532", \
            "0.0537483, 0.117031, 0.162711, 0.245432, 0.391411, 0.639676, 1.05549", \
            "0.0536942, 0.117, 0.162721, 0.245433, 0.391391, 0.639668, 1.05535", \
            "0.0536856, 0.117045, 0.162724, 0.245444, 0.39141, 0.639677, 1.05534", \
            "0.053674, 0.117007, 0.16272, 0.245446, 0.391442, 0.639641, 1.05553", \
            "0.0537249, 0.117055, 0.162788, 0.245485, 0.391397, 0.639669, 1.05543" \
          );
        }
      }
    }
  }
}

library (irt_dly_1_tt_1p20V_25C_bias0p55V) {
  comment : "irtick char: irt_dly_1 at BIAS 0.550 V, mos_tt, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_dly_1 at that BIAS: docs/irt_dly_1.md, At the BIAS irt_rbias holds)";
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
    /* BIAS capacitance: the greatest over the states, 3.138 fF (each state, fF: !A 3.138, A 3.138) */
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
      capacitance : 0.00439717;
      rise_capacitance : 0.00440322;
      fall_capacitance : 0.00439113;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00313777;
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
            "0.967408, 1.03178, 1.0722, 1.13872, 1.25, 1.43534, 1.74384", \
            "0.909249, 0.973615, 1.01404, 1.08058, 1.1918, 1.37705, 1.68572", \
            "0.911367, 0.975756, 1.01618, 1.0827, 1.19392, 1.37919, 1.68783", \
            "0.939266, 1.00366, 1.04408, 1.11057, 1.22186, 1.40712, 1.71572", \
            "1.01405, 1.07843, 1.11885, 1.18534, 1.29667, 1.48193, 1.79048", \
            "1.17275, 1.2374, 1.27781, 1.34436, 1.4556, 1.64098, 1.94946", \
            "1.43091, 1.49598, 1.53641, 1.60291, 1.7142, 1.89954, 2.20803" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.95286, 1.04893, 1.09238, 1.16005, 1.27131, 1.45606, 1.76371", \
            "0.93963, 1.03579, 1.0792, 1.14686, 1.25817, 1.4429, 1.75063", \
            "0.937422, 1.03364, 1.07702, 1.14477, 1.25589, 1.44072, 1.74837", \
            "0.939661, 1.0358, 1.07922, 1.14692, 1.25821, 1.44281, 1.75055", \
            "0.943207, 1.03932, 1.08281, 1.15042, 1.26169, 1.44653, 1.75411", \
            "0.932219, 1.02837, 1.0718, 1.13948, 1.25076, 1.43551, 1.7431", \
            "0.86848, 0.964705, 1.00814, 1.07582, 1.1871, 1.37179, 1.67956" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241078, 0.0983893, 0.155917, 0.251877, 0.413752, 0.682689, 1.1305", \
            "0.0241491, 0.0984626, 0.156036, 0.252056, 0.413413, 0.682319, 1.13061", \
            "0.0241814, 0.0984929, 0.155885, 0.252225, 0.413444, 0.68256, 1.13034", \
            "0.0241596, 0.0984501, 0.155976, 0.252245, 0.413147, 0.682619, 1.13031", \
            "0.0241224, 0.0984395, 0.156031, 0.252235, 0.413253, 0.682659, 1.13032", \
            "0.0248266, 0.0986425, 0.156145, 0.251989, 0.413776, 0.682675, 1.1305", \
            "0.0255281, 0.0987237, 0.156089, 0.252148, 0.413175, 0.682139, 1.13052" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0538038, 0.117101, 0.162799, 0.245466, 0.391339, 0.63969, 1.05541", \
            "0.0537326, 0.117074, 0.162777, 0.245512, 0.391394, 0.63969, 1.05536", \
            "0.0537802, 0.117142, 0.162777, 0.245467, 0.391398, 0.639689, 1.05548", \
            "0.0537966, 0.117061, 0.16278, 0.24547, 0.391381, 0.639635, 1.05538", \
            "0.0537514, 0.117107, 0.162776, 0.245513, 0.39143, 0.639668, 1.05541", \
            "0.0537437, 0.117088, 0.162766, 0.245476, 0.39137, 0.639579, 1.05551", \
            "0.0537779, 0.11711, 0.162815, 0.245515, 0.391436, 0.639682, 1.05538" \
          );
        }
      }
    }
  }
}

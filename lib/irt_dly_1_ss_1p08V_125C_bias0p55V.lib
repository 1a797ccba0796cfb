library (irt_dly_1_ss_1p08V_125C_bias0p55V) {
  comment : "irtick char: irt_dly_1 at BIAS 0.550 V, mos_ss, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_dly_1 at that BIAS: docs/irt_dly_1.md, At the BIAS irt_rbias holds)";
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
    /* BIAS capacitance: the greatest over the states, 3.007 fF (each state, fF: !A 3.007, A 3.007) */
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
      capacitance : 0.00424234;
      rise_capacitance : 0.0042147;
      fall_capacitance : 0.00426997;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00300706;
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
            "1.10599, 1.20368, 1.26691, 1.3713, 1.54579, 1.83618, 2.32027", \
            "1.04343, 1.14111, 1.20434, 1.30872, 1.48322, 1.77358, 2.25772", \
            "1.03943, 1.13711, 1.20033, 1.30471, 1.47922, 1.76958, 2.25373", \
            "1.05954, 1.15723, 1.22049, 1.32484, 1.49934, 1.78973, 2.27383", \
            "1.1237, 1.22137, 1.28466, 1.38903, 1.56341, 1.85387, 2.33796", \
            "1.26825, 1.36602, 1.42934, 1.5337, 1.70813, 1.99857, 2.48265", \
            "1.4939, 1.59214, 1.65544, 1.7598, 1.93428, 2.22466, 2.70877" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.05391, 1.18556, 1.25407, 1.36565, 1.5519, 1.86154, 2.37681", \
            "1.05816, 1.18977, 1.2584, 1.36991, 1.5562, 1.86578, 2.38114", \
            "1.06302, 1.19467, 1.26319, 1.37481, 1.561, 1.87067, 2.38586", \
            "1.07812, 1.20974, 1.27827, 1.3899, 1.57608, 1.88577, 2.40101", \
            "1.1038, 1.2354, 1.30392, 1.41552, 1.60178, 1.91138, 2.42665", \
            "1.13258, 1.26429, 1.33282, 1.44437, 1.6307, 1.94032, 2.45559", \
            "1.14307, 1.27478, 1.3433, 1.45493, 1.64116, 1.95077, 2.46604" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0320222, 0.151292, 0.240986, 0.389966, 0.639628, 1.05496, 1.74837", \
            "0.0319243, 0.151334, 0.240996, 0.389998, 0.639637, 1.05498, 1.74838", \
            "0.0319092, 0.151224, 0.241004, 0.390002, 0.639631, 1.05495, 1.74838", \
            "0.0320162, 0.151272, 0.240997, 0.389987, 0.639623, 1.05495, 1.74837", \
            "0.0320985, 0.15137, 0.240955, 0.389832, 0.639698, 1.05493, 1.74834", \
            "0.0324616, 0.151484, 0.24095, 0.389839, 0.639681, 1.05501, 1.74837", \
            "0.0335718, 0.151672, 0.240837, 0.389807, 0.639315, 1.05509, 1.74824" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0671983, 0.170071, 0.252959, 0.397887, 0.645491, 1.0602, 1.75258", \
            "0.0667943, 0.170088, 0.25296, 0.397912, 0.645477, 1.06025, 1.75258", \
            "0.0669166, 0.170081, 0.252956, 0.397912, 0.645498, 1.0602, 1.75241", \
            "0.066781, 0.170073, 0.252946, 0.397888, 0.645627, 1.0602, 1.75258", \
            "0.0670345, 0.170066, 0.252975, 0.397909, 0.64565, 1.06021, 1.75254", \
            "0.0673653, 0.170117, 0.252978, 0.397903, 0.645484, 1.06, 1.75259", \
            "0.066768, 0.170114, 0.252963, 0.397927, 0.645483, 1.05999, 1.75257" \
          );
        }
      }
    }
  }
}

library (irt_sati_1_ss_1p08V_125C) {
  comment : "irtick char: irt_sati_1 at BIAS 0.700 V, mos_ss, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_sati_1 at that BIAS: docs/irt_sati_1.md, At the BIAS irt_rbias holds)";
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
  operating_conditions (irt_sati_1_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : irt_sati_1_ss_1p08V_125C;
  lu_table_template (irt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (irt_sati_1) {
    area : 10.8864;
    cell_leakage_power : 616.259;
    leakage_power () {
      value : 618.22;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 614.299;
      when : "A";
      related_pg_pin : VDD;
    }
    /* BIAS capacitance: the greatest over the states, 1.619 fF (each state, fF: !A 1.619, A 1.619) */
    /* Y own capacitance: the greatest over the states, 2.318 fF (each state, fF: !A 2.068, A 2.318) */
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
      capacitance : 0.00419542;
      rise_capacitance : 0.00419729;
      fall_capacitance : 0.00419356;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00161913;
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00231758;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.280303, 0.418395, 0.484817, 0.58998, 0.764601, 1.05503, 1.53908", \
            "0.27995, 0.417639, 0.483957, 0.589144, 0.763555, 1.05416, 1.53822", \
            "0.294416, 0.432026, 0.498352, 0.603527, 0.778108, 1.06863, 1.55269", \
            "0.330131, 0.467777, 0.534083, 0.639245, 0.813708, 1.10432, 1.58847", \
            "0.390212, 0.53361, 0.601378, 0.706573, 0.881089, 1.17143, 1.65546", \
            "0.492515, 0.643093, 0.711491, 0.818514, 0.995488, 1.28738, 1.77107", \
            "0.654631, 0.829026, 0.899883, 1.007, 1.1826, 1.47476, 1.96195" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0767348, 0.178919, 0.246257, 0.357321, 0.54303, 0.852388, 1.36813", \
            "0.110351, 0.21278, 0.280236, 0.391467, 0.57723, 0.88669, 1.40242", \
            "0.139184, 0.24238, 0.310003, 0.4213, 0.607194, 0.91665, 1.43238", \
            "0.179263, 0.285725, 0.353294, 0.464601, 0.650491, 0.959992, 1.47573", \
            "0.23041, 0.341582, 0.409748, 0.521764, 0.707532, 1.0169, 1.53255", \
            "0.287638, 0.410736, 0.478563, 0.590013, 0.776477, 1.08664, 1.60177", \
            "0.338395, 0.486664, 0.555839, 0.667318, 0.853481, 1.16315, 1.67916" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0687455, 0.180405, 0.261236, 0.403643, 0.649831, 1.06472, 1.75769", \
            "0.0687629, 0.18055, 0.261117, 0.403531, 0.650074, 1.06466, 1.75753", \
            "0.0688457, 0.180643, 0.261057, 0.403145, 0.649908, 1.06478, 1.75767", \
            "0.0700553, 0.181018, 0.26153, 0.403677, 0.650085, 1.06461, 1.75769", \
            "0.0783194, 0.188501, 0.266904, 0.406206, 0.650207, 1.06481, 1.7577", \
            "0.0936331, 0.195432, 0.273689, 0.414099, 0.658206, 1.06996, 1.75928", \
            "0.119812, 0.218708, 0.288901, 0.421842, 0.662199, 1.0762, 1.76667" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238585, 0.151167, 0.241356, 0.39062, 0.640646, 1.05724, 1.75129", \
            "0.0241329, 0.151205, 0.241289, 0.390623, 0.640502, 1.05725, 1.75127", \
            "0.0269366, 0.151283, 0.241367, 0.390623, 0.640454, 1.05724, 1.7512", \
            "0.0329725, 0.153351, 0.242344, 0.390771, 0.640475, 1.05708, 1.75126", \
            "0.0443832, 0.15703, 0.245658, 0.393414, 0.642117, 1.05742, 1.7513", \
            "0.0631868, 0.164836, 0.249799, 0.3965, 0.645513, 1.06011, 1.75262", \
            "0.093021, 0.186432, 0.263451, 0.404468, 0.650117, 1.06437, 1.75641" \
          );
        }
      }
    }
  }
}

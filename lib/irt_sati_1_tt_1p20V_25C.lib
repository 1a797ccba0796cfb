library (irt_sati_1_tt_1p20V_25C) {
  comment : "irtick char: irt_sati_1 at BIAS 0.700 V, mos_tt, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, the greatest over A low and A high (each in a note of the cell), leakage from VDD; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_sati_1 at that BIAS: docs/irt_sati_1.md, At the BIAS irt_rbias holds)";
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
  operating_conditions (irt_sati_1_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irt_sati_1_tt_1p20V_25C;
  lu_table_template (irt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (irt_sati_1) {
    area : 10.8864;
    cell_leakage_power : 106.838;
    leakage_power () {
      value : 117.508;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 96.1679;
      when : "A";
      related_pg_pin : VDD;
    }
    /* BIAS capacitance: the greatest over the states, 1.682 fF (each state, fF: !A 1.682, A 1.682) */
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
      capacitance : 0.004413;
      rise_capacitance : 0.00440842;
      fall_capacitance : 0.00441758;
      max_transition : 2.5074;
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00168166;
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00225192;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.227902, 0.33123, 0.376207, 0.444051, 0.555209, 0.740226, 1.04858", \
            "0.226811, 0.329928, 0.374844, 0.442637, 0.553712, 0.738827, 1.04717", \
            "0.239753, 0.342795, 0.387704, 0.455477, 0.566622, 0.751612, 1.06004", \
            "0.26732, 0.3724, 0.417438, 0.48517, 0.596171, 0.781173, 1.08965", \
            "0.313097, 0.417942, 0.464416, 0.534046, 0.645848, 0.830793, 1.13897", \
            "0.399587, 0.509399, 0.555776, 0.624845, 0.73715, 0.924109, 1.23426", \
            "0.549246, 0.675831, 0.725592, 0.796406, 0.908819, 1.09471, 1.40459" \
          );
        }
        cell_fall (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511179, 0.112786, 0.15295, 0.219188, 0.329934, 0.514599, 0.822033", \
            "0.0811126, 0.143278, 0.183617, 0.249994, 0.360873, 0.545459, 0.852892", \
            "0.100466, 0.164528, 0.204876, 0.27121, 0.382085, 0.566686, 0.874233", \
            "0.125384, 0.191872, 0.232659, 0.299459, 0.410239, 0.594873, 0.902295", \
            "0.153077, 0.225273, 0.265854, 0.332503, 0.44393, 0.628762, 0.936036", \
            "0.175666, 0.260369, 0.301532, 0.368155, 0.479287, 0.664101, 0.972034", \
            "0.175013, 0.281857, 0.32645, 0.394661, 0.507162, 0.693, 1.00081" \
          );
        }
        rise_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0558204, 0.131223, 0.179226, 0.266641, 0.422407, 0.689938, 1.13733", \
            "0.0557741, 0.13128, 0.179311, 0.266594, 0.422919, 0.689615, 1.13729", \
            "0.0557176, 0.13143, 0.179454, 0.266683, 0.422666, 0.68982, 1.13733", \
            "0.0602605, 0.133303, 0.180506, 0.266851, 0.423061, 0.689573, 1.13734", \
            "0.063707, 0.137775, 0.186509, 0.272517, 0.42591, 0.691083, 1.13741", \
            "0.0735161, 0.142619, 0.188972, 0.274461, 0.429611, 0.696405, 1.14221", \
            "0.0934611, 0.163882, 0.205717, 0.285283, 0.435219, 0.698523, 1.14616" \
          );
        }
        fall_transition (irt_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014712, 0.0909763, 0.145146, 0.234872, 0.385108, 0.635625, 1.05286", \
            "0.0163003, 0.0910388, 0.145149, 0.234904, 0.385151, 0.63572, 1.05316", \
            "0.0192971, 0.0920864, 0.145596, 0.23486, 0.385099, 0.635675, 1.05316", \
            "0.0249415, 0.0942158, 0.147442, 0.23629, 0.385737, 0.635603, 1.05295", \
            "0.0345335, 0.0978051, 0.149505, 0.238071, 0.387747, 0.637123, 1.0537", \
            "0.0495123, 0.108023, 0.155912, 0.241591, 0.389929, 0.639418, 1.0557", \
            "0.0721597, 0.132081, 0.17413, 0.25447, 0.399073, 0.645625, 1.0599" \
          );
        }
      }
    }
  }
}

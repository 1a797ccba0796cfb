library (irt_tdctap_1_tt_1p20V_25C) {
  comment : "irtick char: irt_tdctap_1 at BIAS 0.700 V, mos_tt, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew); setup, hold and minimum pulse width by bisection (irtick.char.seqchar); A and CLK capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, each the greatest over the states of the other inputs and the stored Q (each in a note of the cell); leakage from VDD by state of A, CLK and the stored Q; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_tdctap_1 at that BIAS: docs/irt_tdctap_1.md, At the BIAS irt_rbias holds)";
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
  operating_conditions (irt_tdctap_1_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irt_tdctap_1_tt_1p20V_25C;
  lu_table_template (irt_delay_4x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (irt_delay_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (irt_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408, 2.5074");
    index_2 ("0.0186, 0.174, 0.3294");
  }
  lu_table_template (irt_mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.174, 0.3294");
  }
  cell (irt_tdctap_1) {
    area : 32.6592;
    cell_leakage_power : 6090.91;
    leakage_power () {
      value : 4608.9;
      when : "!A&!CLK&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5541.01;
      when : "!A&!CLK&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 414.541;
      when : "!A&CLK&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 10359.2;
      when : "!A&CLK&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9251.92;
      when : "A&!CLK&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6030.62;
      when : "A&!CLK&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4875.43;
      when : "A&CLK&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7645.68;
      when : "A&CLK&Q";
      related_pg_pin : VDD;
    }
    /* ff: the flop samples the internal node D, the stage A->N1 and the inverter N1->D after A (A to D does not invert), so next_state names A, the pin the user drives */
    /* setup_rising and hold_rising sit on A for the same reason: D cannot be named in Liberty, and the stage delay A->D lies inside each constraint */
    /* setup/hold: least passing separation of a bisection (irtick.char.seqchar); pass: Q within 10% of its rail from 1 ns after the CLK edge to the end of a clock phase of 20 ns (the longest this cell allows: Q may still change ns after an edge near the window) and, where Q changes, CLK->Q within 10% of a long setup */
    /* min_pulse_width: least width that still stores the new value, the greater of new value 0 and 1; Q judged as for setup and hold over the phase after the pulse */
    /* hold_rising rise_constraint: the greater of two bisections, after a stored opposite value (Q changes at the edge) and after the same value (Q kept); rows by A slew, CLK slew across, ns: changed -0.3240 -0.2684 -0.2373 / -0.4164 -0.3612 -0.3301 / -0.6887 -0.6334 -0.6032; kept -0.3588 -0.3166 -0.2953 / -0.4528 -0.4100 -0.3887 / -0.7305 -0.6856 -0.6646 */
    /* hold_rising fall_constraint: the greater of two bisections, after a stored opposite value (Q changes at the edge) and after the same value (Q kept); rows by A slew, CLK slew across, ns: changed -0.1091 -0.1335 -0.1332 / -0.2556 -0.2800 -0.2791 / -0.3517 -0.3771 -0.3768; kept -0.1085 -0.1299 -0.1281 / -0.2553 -0.2764 -0.2742 / -0.3514 -0.3743 -0.3725 */
    /* A rise_capacitance: the greatest over the states, 4.384 fF (each state, fF: !CLK 4.384, CLK 4.377) */
    /* A fall_capacitance: the greatest over the states, 4.431 fF (each state, fF: !CLK 4.431, CLK 4.430) */
    /* CLK rise_capacitance: the greatest over the states, 7.767 fF (each state, fF: !A&!Q 7.767, !A&Q 7.523, A&!Q 6.511, A&Q 5.777) */
    /* CLK fall_capacitance: the greatest over the states, 7.816 fF (each state, fF: !A&!Q 7.816, !A&Q 7.719, A&!Q 6.605, A&Q 5.502) */
    /* BIAS capacitance: the greatest over the states, 2.241 fF (each state, fF: !A&!CLK 2.241, !A&CLK 2.241, A&!CLK 2.241, A&CLK 2.241) */
    /* Y own capacitance: the greatest over the states, 2.325 fF (each state, fF: !A&!CLK 2.074, !A&CLK 2.074, A&!CLK 2.325, A&CLK 2.325) */
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "A";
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
      capacitance : 0.00440745;
      rise_capacitance : 0.00438393;
      fall_capacitance : 0.00443097;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (irt_constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294");
          values ( \
            "0.391115, 0.361817, 0.351747", \
            "0.485413, 0.455811, 0.445436", \
            "0.76648, 0.734131, 0.723146" \
          );
        }
        fall_constraint (irt_constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294");
          values ( \
            "0.131104, 0.174439, 0.195191", \
            "0.279724, 0.321838, 0.342592", \
            "0.382569, 0.421936, 0.442688" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (irt_constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294");
          values ( \
            "-0.323974, -0.268433, -0.237305", \
            "-0.416444, -0.361207, -0.330078", \
            "-0.68866, -0.633423, -0.603211" \
          );
        }
        fall_constraint (irt_constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294");
          values ( \
            "-0.10852, -0.129883, -0.128053", \
            "-0.255311, -0.276367, -0.274231", \
            "-0.351442, -0.37433, -0.372498" \
          );
        }
      }
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00224127;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0077917;
      clock : true;
      rise_capacitance : 0.00776721;
      fall_capacitance : 0.00781618;
      max_transition : 0.3294;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (irt_mpw_3) {
          index_1 ("0.0186, 0.174, 0.3294");
          values ( \
            "0.066875, 0.149688, 0.200938" \
          );
        }
        fall_constraint (irt_mpw_3) {
          index_1 ("0.0186, 0.174, 0.3294");
          values ( \
            "0.0353125, 0.0975, 0.10875" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (irt_delay_4x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0722798, 0.138723, 0.179423, 0.246152, 0.35755, 0.542944, 0.851629", \
            "0.104289, 0.171445, 0.212202, 0.278995, 0.390498, 0.575923, 0.884796", \
            "0.12672, 0.194898, 0.235683, 0.302487, 0.413875, 0.599484, 0.908213", \
            "0.156403, 0.227555, 0.268582, 0.335441, 0.44679, 0.63228, 0.940915" \
          );
        }
        cell_fall (irt_delay_4x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104133, 0.16665, 0.206923, 0.273214, 0.384077, 0.568701, 0.876155", \
            "0.137612, 0.200146, 0.240405, 0.306666, 0.417456, 0.601977, 0.909524", \
            "0.16257, 0.225253, 0.265516, 0.331771, 0.442537, 0.627168, 0.93463", \
            "0.19871, 0.261725, 0.302033, 0.368322, 0.479162, 0.663716, 0.971228" \
          );
        }
        rise_transition (irt_delay_4x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215149, 0.100782, 0.158212, 0.254725, 0.415661, 0.684795, 1.13327", \
            "0.0229141, 0.101325, 0.158934, 0.255123, 0.416163, 0.685286, 1.13402", \
            "0.025323, 0.101762, 0.158713, 0.254669, 0.416678, 0.685311, 1.13365", \
            "0.0295286, 0.103869, 0.16007, 0.255364, 0.416642, 0.685458, 1.13335" \
          );
        }
        fall_transition (irt_delay_4x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160549, 0.0912942, 0.145271, 0.23492, 0.385213, 0.635641, 1.05302", \
            "0.0162276, 0.0913544, 0.145279, 0.234928, 0.385172, 0.635693, 1.05315", \
            "0.0165527, 0.0913789, 0.145274, 0.234904, 0.385114, 0.635725, 1.05316", \
            "0.0171426, 0.0915555, 0.145382, 0.234948, 0.385214, 0.635585, 1.05296" \
          );
        }
      }
    }
    /* Y: irt_intrinsic_capacitance is the cell's own capacitance at the pin, included in the tables; not added to the load */
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      irt_intrinsic_capacitance : 0.00232506;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.322615, 0.476032, 0.532206, 0.606781, 0.719809, 0.904688, 1.21286", \
            "0.319055, 0.472323, 0.528454, 0.602995, 0.71605, 0.900987, 1.20903", \
            "0.329908, 0.483159, 0.539261, 0.613791, 0.726825, 0.911754, 1.21978", \
            "0.359328, 0.512339, 0.56842, 0.642971, 0.755996, 0.940965, 1.24901", \
            "0.413038, 0.572131, 0.629253, 0.704191, 0.817196, 1.00201, 1.31002", \
            "0.508357, 0.673092, 0.731074, 0.807559, 0.922292, 1.10892, 1.41698", \
            "0.676962, 0.861975, 0.923606, 1.00222, 1.11738, 1.30309, 1.61263" \
          );
        }
        cell_fall (irt_delay_7x7_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0651783, 0.133318, 0.173746, 0.240123, 0.350916, 0.535486, 0.843012", \
            "0.0975488, 0.165649, 0.206216, 0.272716, 0.383616, 0.568173, 0.875705", \
            "0.123167, 0.193033, 0.233638, 0.300161, 0.411071, 0.595754, 0.903266", \
            "0.157543, 0.232865, 0.273946, 0.340494, 0.451458, 0.636104, 0.943599", \
            "0.19906, 0.284816, 0.326074, 0.392841, 0.504195, 0.688897, 0.996315", \
            "0.241549, 0.347062, 0.389663, 0.456349, 0.567325, 0.752166, 1.06013", \
            "0.269426, 0.407408, 0.455126, 0.523773, 0.635258, 0.820201, 1.12778" \
          );
        }
        rise_transition (irt_delay_7x7_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0830285, 0.1785, 0.217396, 0.290953, 0.43429, 0.693596, 1.13945", \
            "0.0830962, 0.178511, 0.217425, 0.290778, 0.434579, 0.694227, 1.13929", \
            "0.0831031, 0.178506, 0.217522, 0.291016, 0.434581, 0.694195, 1.13917", \
            "0.0831773, 0.178801, 0.217736, 0.291148, 0.434627, 0.694225, 1.13929", \
            "0.0913903, 0.186137, 0.223201, 0.293626, 0.435474, 0.694457, 1.13936", \
            "0.102228, 0.192909, 0.229326, 0.300291, 0.442287, 0.698826, 1.14182", \
            "0.125171, 0.216805, 0.247842, 0.311688, 0.448074, 0.702458, 1.14654" \
          );
        }
        fall_transition (irt_delay_7x7_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187805, 0.0940574, 0.146721, 0.235733, 0.385869, 0.636367, 1.05376", \
            "0.0191947, 0.0940857, 0.146689, 0.235732, 0.385915, 0.636416, 1.05386", \
            "0.0227997, 0.0945553, 0.146804, 0.235796, 0.385836, 0.636419, 1.05386", \
            "0.0297191, 0.0981594, 0.148864, 0.23669, 0.386099, 0.636298, 1.05367", \
            "0.0411309, 0.104543, 0.152614, 0.239135, 0.387816, 0.637476, 1.05374", \
            "0.0594007, 0.119418, 0.161382, 0.243072, 0.390029, 0.639461, 1.05571", \
            "0.0876064, 0.151172, 0.184241, 0.256681, 0.397222, 0.643469, 1.05866" \
          );
        }
      }
    }
  }
}

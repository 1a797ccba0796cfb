library (irt_tdctap_1_ss_1p08V_125C) {
  comment : "irtick char: irt_tdctap_1 at BIAS 0.700 V, mos_ss, ngspice on the klayout-pex 2.5D netlist; linear input ramps (20-80% slew); setup, hold and minimum pulse width by bisection (irtick.char.seqchar); A and CLK capacitance from the charge of a full swing, BIAS and Y capacitance small-signal at 1e+06 Hz, each the greatest over the states of the other inputs and the stored Q (each in a note of the cell); leakage from VDD by state of A, CLK and the stored Q; BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds at each corner: docs/irt_rbias.md, Closed loop; figures of irt_tdctap_1 at that BIAS: docs/irt_tdctap_1.md, At the BIAS irt_rbias holds)";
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
  operating_conditions (irt_tdctap_1_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : irt_tdctap_1_ss_1p08V_125C;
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
    cell_leakage_power : 9558.26;
    leakage_power () {
      value : 6042.68;
      when : "!A&!CLK&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7288.78;
      when : "!A&!CLK&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2412.06;
      when : "!A&CLK&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 19136.5;
      when : "!A&CLK&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 11851.5;
      when : "A&!CLK&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7708.71;
      when : "A&!CLK&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6608.88;
      when : "A&CLK&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15417;
      when : "A&CLK&Q";
      related_pg_pin : VDD;
    }
    /* ff: the flop samples the internal node D, the stage A->N1 and the inverter N1->D after A (A to D does not invert), so next_state names A, the pin the user drives */
    /* setup_rising and hold_rising sit on A for the same reason: D cannot be named in Liberty, and the stage delay A->D lies inside each constraint */
    /* setup/hold: least passing separation of a bisection (irtick.char.seqchar); pass: Q within 10% of its rail from 1 ns after the CLK edge to the end of a clock phase of 20 ns (the longest this cell allows: Q may still change ns after an edge near the window) and, where Q changes, CLK->Q within 10% of a long setup */
    /* min_pulse_width: least width that still stores the new value, the greater of new value 0 and 1; Q judged as for setup and hold over the phase after the pulse */
    /* hold_rising rise_constraint: the greater of two bisections, after a stored opposite value (Q changes at the edge) and after the same value (Q kept); rows by A slew, CLK slew across, ns: changed -0.3804 -0.3102 -0.2617 / -0.4991 -0.4290 -0.3804 / -0.8232 -0.7527 -0.7057; kept -0.4299 -0.3731 -0.3405 / -0.5498 -0.4921 -0.4595 / -0.8815 -0.8217 -0.7891 */
    /* hold_rising fall_constraint: the greater of two bisections, after a stored opposite value (Q changes at the edge) and after the same value (Q kept); rows by A slew, CLK slew across, ns: changed -0.1650 -0.2031 -0.2175 / -0.3655 -0.4024 -0.4171 / -0.5733 -0.6093 -0.6246; kept -0.1644 -0.1995 -0.2117 / -0.3649 -0.3990 -0.4113 / -0.5724 -0.6060 -0.6191 */
    /* A rise_capacitance: the greatest over the states, 4.315 fF (each state, fF: !CLK 4.315, CLK 4.241) */
    /* A fall_capacitance: the greatest over the states, 4.232 fF (each state, fF: !CLK 4.232, CLK 4.225) */
    /* CLK rise_capacitance: the greatest over the states, 7.627 fF (each state, fF: !A&!Q 7.627, !A&Q 7.134, A&!Q 6.234, A&Q 5.572) */
    /* CLK fall_capacitance: the greatest over the states, 7.407 fF (each state, fF: !A&!Q 7.407, !A&Q 7.293, A&!Q 6.329, A&Q 5.428) */
    /* BIAS capacitance: the greatest over the states, 2.179 fF (each state, fF: !A&!CLK 2.179, !A&CLK 2.178, A&!CLK 2.179, A&CLK 2.179) */
    /* Y own capacitance: the greatest over the states, 2.391 fF (each state, fF: !A&!CLK 2.141, !A&CLK 2.141, A&!CLK 2.391, A&CLK 2.391) */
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
      capacitance : 0.00427369;
      rise_capacitance : 0.00431525;
      fall_capacitance : 0.00423213;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (irt_constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294");
          values ( \
            "0.478395, 0.442688, 0.421326", \
            "0.598633, 0.562316, 0.54065", \
            "0.935854, 0.896791, 0.873292" \
          );
        }
        fall_constraint (irt_constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294");
          values ( \
            "0.200989, 0.252563, 0.289186", \
            "0.402405, 0.45337, 0.489687", \
            "0.616638, 0.664855, 0.699952" \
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
            "-0.380434, -0.310242, -0.261719", \
            "-0.499146, -0.428955, -0.380434", \
            "-0.823243, -0.752746, -0.70575" \
          );
        }
        fall_constraint (irt_constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294");
          values ( \
            "-0.164368, -0.199463, -0.21167", \
            "-0.364869, -0.399049, -0.411255", \
            "-0.572389, -0.605958, -0.619079" \
          );
        }
      }
    }
    pin (BIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00217874;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00751685;
      clock : true;
      rise_capacitance : 0.00762656;
      fall_capacitance : 0.00740714;
      max_transition : 0.3294;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (irt_mpw_3) {
          index_1 ("0.0186, 0.174, 0.3294");
          values ( \
            "0.104063, 0.205313, 0.278125" \
          );
        }
        fall_constraint (irt_mpw_3) {
          index_1 ("0.0186, 0.174, 0.3294");
          values ( \
            "0.0478125, 0.143438, 0.18375" \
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
            "0.111254, 0.214896, 0.278641, 0.38331, 0.557843, 0.848571, 1.33275", \
            "0.151082, 0.256557, 0.320431, 0.425214, 0.600003, 0.890652, 1.37504", \
            "0.18121, 0.286866, 0.3508, 0.455632, 0.630406, 0.921215, 1.40572", \
            "0.22887, 0.337042, 0.400951, 0.505639, 0.680505, 0.971242, 1.45576" \
          );
        }
        cell_fall (irt_delay_4x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.162708, 0.266186, 0.333673, 0.444724, 0.630666, 0.940073, 1.45582", \
            "0.2025, 0.306009, 0.373438, 0.48451, 0.670213, 0.979779, 1.49549", \
            "0.234711, 0.338262, 0.40569, 0.516706, 0.702448, 1.01196, 1.5277", \
            "0.287193, 0.391013, 0.458457, 0.569609, 0.755369, 1.06477, 1.58053" \
          );
        }
        rise_transition (irt_delay_4x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336487, 0.156439, 0.24553, 0.394107, 0.644157, 1.05978, 1.75298", \
            "0.0362429, 0.157822, 0.246644, 0.395258, 0.644558, 1.06071, 1.7542", \
            "0.0368816, 0.157961, 0.24677, 0.395471, 0.645072, 1.06088, 1.75451", \
            "0.0419661, 0.15905, 0.24701, 0.395391, 0.644937, 1.06044, 1.75425" \
          );
        }
        fall_transition (irt_delay_4x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259404, 0.151553, 0.241451, 0.390594, 0.640468, 1.05727, 1.75118", \
            "0.0262463, 0.151634, 0.241475, 0.390658, 0.640625, 1.05705, 1.75128", \
            "0.0263432, 0.151656, 0.241485, 0.390616, 0.640651, 1.0572, 1.75132", \
            "0.0269304, 0.151699, 0.241531, 0.390698, 0.640655, 1.05723, 1.75131" \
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
      irt_intrinsic_capacitance : 0.00239076;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (irt_delay_7x7_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.386969, 0.584723, 0.660598, 0.770008, 0.945327, 1.23571, 1.71957", \
            "0.386106, 0.583658, 0.659511, 0.768904, 0.944261, 1.23461, 1.71845", \
            "0.398708, 0.596144, 0.671975, 0.781353, 0.956618, 1.24707, 1.73093", \
            "0.432465, 0.629739, 0.70555, 0.814921, 0.990194, 1.28067, 1.76455", \
            "0.503505, 0.704725, 0.780688, 0.890103, 1.06537, 1.35578, 1.83962", \
            "0.621516, 0.83629, 0.914951, 1.0269, 1.20352, 1.49373, 1.97739", \
            "0.812342, 1.06058, 1.14342, 1.25702, 1.43424, 1.72641, 2.21298" \
          );
        }
        cell_fall (irt_delay_7x7_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0982173, 0.209687, 0.277287, 0.388525, 0.574339, 0.883736, 1.39947", \
            "0.13255, 0.243965, 0.311695, 0.422939, 0.608782, 0.918362, 1.43405", \
            "0.165744, 0.277204, 0.345088, 0.456504, 0.642358, 0.951935, 1.46776", \
            "0.21758, 0.332997, 0.400862, 0.512265, 0.69827, 1.00792, 1.52378", \
            "0.286647, 0.412484, 0.480962, 0.592745, 0.778614, 1.08808, 1.6038", \
            "0.370109, 0.516999, 0.585812, 0.697331, 0.883844, 1.19364, 1.70906", \
            "0.457814, 0.643924, 0.715701, 0.827267, 1.01303, 1.32258, 1.83875" \
          );
        }
        rise_transition (irt_delay_7x7_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100464, 0.227699, 0.294773, 0.422514, 0.658303, 1.06821, 1.76003", \
            "0.100299, 0.227814, 0.294822, 0.422536, 0.658336, 1.06821, 1.75995", \
            "0.100582, 0.227856, 0.294963, 0.422551, 0.658225, 1.06821, 1.75995", \
            "0.100475, 0.228034, 0.294962, 0.422619, 0.658246, 1.06821, 1.75995", \
            "0.108467, 0.230722, 0.296398, 0.423016, 0.658277, 1.06827, 1.75984", \
            "0.124149, 0.245003, 0.308874, 0.43208, 0.663648, 1.07028, 1.76016", \
            "0.156417, 0.27578, 0.330218, 0.445241, 0.672495, 1.07849, 1.76677" \
          );
        }
        fall_transition (irt_delay_7x7_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0300114, 0.155396, 0.243462, 0.391961, 0.641755, 1.05841, 1.75242", \
            "0.0301637, 0.155431, 0.243456, 0.391949, 0.641797, 1.05827, 1.75234", \
            "0.0311332, 0.155478, 0.243494, 0.391996, 0.641785, 1.05839, 1.75245", \
            "0.038558, 0.156847, 0.243802, 0.391981, 0.641793, 1.05837, 1.75244", \
            "0.052641, 0.163319, 0.247797, 0.393963, 0.642553, 1.05839, 1.75226", \
            "0.0756087, 0.176383, 0.254901, 0.398066, 0.645594, 1.0607, 1.75328", \
            "0.111425, 0.206859, 0.273392, 0.40693, 0.649878, 1.0643, 1.75662" \
          );
        }
      }
    }
  }
}

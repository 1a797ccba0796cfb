library (irt_rbias_ss_1p08V_125C) {
  comment : "irtick char: irt_rbias, mos_ss and res_wcs, ngspice operating point on the klayout-pex 2.5D netlist; BIAS is the cell's output, unloaded; leakage is the power drawn from VDD; no timing arcs";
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
  operating_conditions (irt_rbias_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : irt_rbias_ss_1p08V_125C;
  cell (irt_rbias) {
    area : 185.0688;
    cell_leakage_power : 2.72805e+07;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (BIAS) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
    }
  }
}

library ("template_axes") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template ("load_by_slew") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
    index_1 ("0.001, 0.004, 0.02");
    index_2 ("0.01, 0.05, 0.2");
  }
  cell ("sabl_and2_1") {
    pin ("A") { direction : "input"; capacitance : 0.0014; rise_capacitance : 0.0014; fall_capacitance : 0.0014; }
    pin ("X") {
      direction : "output"; function : "(CLK&A&B)";
      timing () {
        related_pin : "A"; timing_sense : "positive_unate";
        cell_rise ("load_by_slew") { values ("0.200, 0.210, 0.220", "0.201, 0.211, 0.221", "0.202, 0.212, 0.222"); }
        rise_transition ("load_by_slew") { values ("0.060, 0.070, 0.080", "0.061, 0.071, 0.081", "0.062, 0.072, 0.082"); }
      }
    }
  }
}

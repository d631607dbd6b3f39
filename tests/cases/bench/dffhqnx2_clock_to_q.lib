/* written by tests/cases/bench/make_cases.py from nldm.run_arc at four points */
library (bench_case) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("10, 20");
          index_2 ("1.44, 2.88");
          values ("124.2879, 136.4687", "128.2842, 140.4647");
        }
        cell_fall (delay_2x2) {
          index_1 ("10, 20");
          index_2 ("1.44, 2.88");
          values ("140.6480, 154.1519", "144.7232, 158.2268");
        }
      }
    }
  }
}

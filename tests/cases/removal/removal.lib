/* Removal tables of both flip-flops, every value unequal, csl_dffs_1 on an index without 0.15 ns */
library (removal_case) {
  time_unit : "1ns";
  lu_table_template (csl_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.15, 1.5");
    index_2 ("0.15, 1.5");
  }
  lu_table_template (csl_coarse) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 1.5");
    index_2 ("0.1, 1.5");
  }
  cell (csl_dffr_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (csl_constraint) {
          values ("1.84, 1.20", "2.44, 1.90");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (csl_constraint) {
          values ("0.97, 0.41", "1.62, 1.05");
        }
      }
    }
  }
  cell (csl_dffs_1) {
    pin (SET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (csl_coarse) {
          values ("-0.76, -1.31", "-0.12, -0.69");
        }
      }
    }
  }
}

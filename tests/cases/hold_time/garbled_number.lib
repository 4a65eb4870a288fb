/* A hold value with a letter O for a zero */
library (hold_case) {
  time_unit : "1ns";
  lu_table_template (csl_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.15, 1.5");
    index_2 ("0.15, 1.5");
  }
  cell (csl_dffr_1) {
    /* netlist sha256 0000000000000000000000000000000000000000000000000000000000000000 */
    area : 183.8592;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (csl_constraint) {
          values ( \
            "2.17, 2.67", \
            "1.57, 1.97" \
          );
        }
        fall_constraint (csl_constraint) {
          values ( \
            "1.61, 1.31", \
            "0.88, 0.58" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (csl_constraint) {
          values ( \
            "-0.25, -0.85", \
            "0.3O, -0.30" \
          );
        }
        fall_constraint (csl_constraint) {
          values ( \
            "-0.80, -0.50", \
            "-0.17, 0.13" \
          );
        }
      }
    }
  }
}

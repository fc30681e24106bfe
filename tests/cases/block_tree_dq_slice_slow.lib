/* Liberty excerpt in the form of a hardened block's abstract, written for the
   block tree test; values made up, clk arcs after the rx_ck_div ones */
library (dq_slice) {
  time_unit                      : "1ps";
  cell ("dq_slice") {
    pin("rx_ck_div") {
      direction : input;
      clock : true;
      timing() {
        timing_sense : positive_unate;
        timing_type : min_clock_tree_path;
        cell_rise(scalar) {
          values("66.50990");
        }
      }
    }
    pin("clk") {
      direction : input;
      clock : true;
      capacitance : 5.9000;
      timing() {
        timing_sense : negative_unate;
        timing_type : min_clock_tree_path;
        cell_rise(scalar) {
          values("20.00000");
        }
      }
      timing() {
        timing_sense : positive_unate;
        timing_type : min_clock_tree_path;
        cell_rise(scalar) {
          values("100.00000");
        }
        cell_fall(scalar) {
          values("101.00000");
        }
      }
      timing() {
        timing_sense : positive_unate;
        timing_type : max_clock_tree_path;
        cell_rise(scalar) {
          values("140.00000");
        }
        cell_fall(scalar) {
          values("141.00000");
        }
      }
    }
    pin("rst_n") {
      direction : input;
      timing() {
        timing_sense : positive_unate;
        timing_type : max_clock_tree_path;
        cell_rise(scalar) {
          values("999.00000");
        }
      }
    }
  }
}

/* Stand-in for the kit's Liberty, with the groups that clock_path.py reads */
library (stand_in) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_buf_1) {
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (X) { direction : "output"; function : "A"; }
  }
  cell (sg13g2_buf_4) {
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (table) { values ("0.1, 0.2"); }
      }
    }
  }
  cell (sg13g2_inv_1) {
    pin (A) { direction : "input"; capacitance : 0.003; }
    pin (Y) { direction : "output"; function : "!(A)"; }
  }
  cell ("sg13g2_nand2_1") {
    pin (A) { direction : "input"; capacitance : 0.0025; }
    pin (B) { direction : "input"; capacitance : 0.0026; }
    pin (Y) { direction : "output"; function : "!(A&B)"; }
  }
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) {
      clear : "!RESET_B";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00277;
      timing () { related_pin : "CLK"; timing_type : min_pulse_width; }
    }
    pin (D) { direction : "input"; capacitance : 0.0018; }
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (RESET_B) { direction : "input"; capacitance : 0.0021; }
  }
}

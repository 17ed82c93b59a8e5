library (cases) {
  cell (case_dff) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
  }
  cell ("case_latch") {
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (case_nand2) {
    pin (Y) { function : "!(A&B)"; }
  }
}

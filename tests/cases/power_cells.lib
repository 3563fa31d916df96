library (power_cases) {
  capacitive_load_unit (1,pf);
  wire_load ("small") {
    capacitance : 0.0002;
    fanout_length (1, 10);
    fanout_length (5, 50);
    fanout_length (20, 200);
    slope : 10;
  }
  wire_load ("large") {
    capacitance : 0.0003;
    fanout_length (1, 20);
    fanout_length (5, 100);
    fanout_length (20, 500);
    slope : 25;
  }
  wire_load_selection ("routing") {
    wire_load_from_area (0, 1000, small);
    wire_load_from_area (1000, 100000, large);
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
  cell (sg13g2_buf_2) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
}

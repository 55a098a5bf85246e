/* test input written by hand for the yosys map check, with cell functions and no timing */
library (map_three_cells) {
  cell (INVx1_ASAP7_75t_R) {
    area : 1;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (BUFx8_ASAP7_75t_R) {
    area : 1;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (NAND2x2_ASAP7_75t_SL) {
    area : 1;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A B)";
    }
  }
}

/* test input written by hand for the yosys map check, the three-cell library without its NAND2 */
library (map_no_nand2) {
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
}

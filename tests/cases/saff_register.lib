/* saff_register.lib : pins and function of saff_1, without tables */
library (saff_register) {
  cell ("oprix_dcvsl__saff_1") {
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
    }
    pin ("D") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
    pin ("Q_N") {
      direction : "output";
      function : "IQ_N";
    }
  }
}

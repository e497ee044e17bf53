/* two cells cut down from a Liberty file {with braces in a comment} */
library (power_case) {
  capacitive_load_unit (1,pf);
  wire_load ("Zero") {
    capacitance : 0.0001;
  }
  cell (flop) {
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.011");
        }
      }
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.012");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.013");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        rise_power (scalar) {
          values ("0.021");
        }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        when : "D";
        rise_power (scalar) {
          values ("0.031");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("0.032");
        }
      }
    }
  }
  cell (gate) {
    pin (A) {
      direction : "input";
      internal_power () {
        when : "B";
        power (scalar) {
          values ("0.041");
        }
      }
      internal_power () {
        power (scalar) {
          values ("0.042");
        }
      }
    }
  }
}

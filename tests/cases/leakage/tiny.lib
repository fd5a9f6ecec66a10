library (tiny) {
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  cell (inv) {
    cell_leakage_power : 3;
    leakage_power () {
      value : 2;
      when : "A&!Y";
    }
    leakage_power () {
      value : 4;
      when : "!A&Y";
    }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        when : "!A";
        rise_power (scalar) {
          values ("9");
        }
      }
    }
  }
  cell (nand2) {
    cell_leakage_power : 10;
    leakage_power () {
      value : 20;
      when : "A*B";
    }
    leakage_power () {
      value : 30;
      when : "!A&!B + A*!B";
    }
  }
  cell (dff) {
    cell_leakage_power : 7;
    statetable ("CLK D", "IQ") {
      table : "R 0 : - : 0";
    }
  }
}

/* tables.lib : hand-written cell of the Liberty reader's cases */
library (cases) {
  cell (cu_tick) {
    pin (CK) {
      direction : input;
      clock : true;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.003, 0.0031, 0.0035");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.004, 0.0041");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.01");
          values ( \
            "0.001, 0.00x2", \
            "0.003, 0.004" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.01");
          values ( \
            "0.001, 0.002", \
            "0.003, 0.004" \
          );
        }
      }
    }
  }
  cell (cu_levels) {
    pin (CK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "D0&D1";
        rise_power (pin_energy_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.006, 0.0061");
        }
      }
      internal_power () {
        when : "!D0&!D1";
        rise_power (pin_energy_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.002, 0.0021");
        }
      }
      internal_power () {
        rise_power (pin_energy_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.004, 0.0041");
        }
      }
    }
    pin (CKB) {
      direction : input;
      internal_power () {
        when : "D0";
        rise_power (pin_energy_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.006, 0.0061");
        }
      }
      internal_power () {
        when : "D0";
        rise_power (pin_energy_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.002, 0.0021");
        }
      }
    }
  }
}

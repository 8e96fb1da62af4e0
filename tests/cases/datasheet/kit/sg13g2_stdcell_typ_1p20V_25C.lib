/* ------------------------------------------------------------------------
   sg13g2_stdcell_typ_1p20V_25C.lib : stand-in for the kit's Liberty in the datasheet's tests
   ------------------------------------------------------------------------ */

library (sg13g2_stdcell_typ_1p20V_25C) {
  revision : "$Revision: test case $";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_dfrbp_1) {
    area : 50.0;
    cell_leakage_power : 500;
    leakage_power () {
      value : 400;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 600;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.001, 0.019");
          values ( \
            "0.1, 0.3", \
            "0.5, 0.7" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.001, 0.019");
          values ( \
            "0.2, 0.2", \
            "0.2, 0.2" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.001, 0.019");
          values ( \
            "1, 1", \
            "1, 1" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.001, 0.019");
          values ( \
            "1, 1", \
            "1, 1" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.003;
      internal_power () {
        when : "(D * RESET_B * Q * !Q_N)";
        rise_power (passive_POWER_2x1) {
          index_1 ("0.02, 0.34");
          values ( \
            "0.012, 0.016" \
          );
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.02, 0.34");
          values ( \
            "0.020, 0.020" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q * Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.02, 0.34");
          values ( \
            "0.5, 0.5" \
          );
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q * Q_N)";
        rise_power (passive_POWER_2x1) {
          index_1 ("0.02, 0.34");
          values ( \
            "0.010, 0.014" \
          );
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.02, 0.34");
          values ( \
            "0.010, 0.010" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_2x1) {
          index_1 ("0.02, 0.34");
          values ( \
            "0.1, 0.1" \
          );
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.02, 0.34");
          values ( \
            "0.1, 0.1" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.02, 0.34");
          values ( \
            "0.08, 0.08", \
            "0.16, 0.16" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.02, 0.34");
          values ( \
            "0.06, 0.06", \
            "0.06, 0.06" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.02, 0.34");
          values ( \
            "-0.05, -0.05", \
            "-0.05, -0.05" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.02, 0.34");
          values ( \
            "0.04, 0.04", \
            "0.04, 0.04" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.34");
          index_2 ("0.02, 0.34");
          values ( \
            "0.9, 0.9", \
            "0.9, 0.9" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
}

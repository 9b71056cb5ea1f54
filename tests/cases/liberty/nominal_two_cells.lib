/* Written by ceslope: cargo test --release --locked --lib liberty::writer::tests::write_nominal_case -- --ignored */
library (case_lib) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, ff);
  input_threshold_pct_rise : 45.0;
  input_threshold_pct_fall : 55.0;
  output_threshold_pct_rise : 48.0;
  output_threshold_pct_fall : 52.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 90.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 0.5;
  nom_process : 1.0;
  nom_temperature : 27.0;
  nom_voltage : 1.5;
  operating_conditions (case_typ) {
    process : 2.0;
    temperature : 30.0;
    voltage : 1.4;
  }
  default_operating_conditions : case_typ;
  voltage_map (VPWR, 1.4);
  voltage_map (VGND, 0.0);
  lu_table_template (ceslope_delay_3x2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1.25, 4.0");
    index_2 ("0.02, 0.1234568");
  }
  lu_table_template (ceslope_delay_2x3_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 4.0");
    index_2 ("0.02, 0.1, 0.5");
  }
  cell (case_inv_1) {
    area : 3.7536;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 1.2;
      rise_capacitance : 1.1;
      fall_capacitance : 1.3;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ceslope_delay_3x2_1) {
          index_1 ("0.5, 1.25, 4.0");
          index_2 ("0.02, 0.1234568");
          values ( \
            "0.01, 0.021325", \
            "0.03265, 0.043975", \
            "0.0553, 0.066625" \
          );
        }
        rise_transition (ceslope_delay_3x2_1) {
          index_1 ("0.5, 1.25, 4.0");
          index_2 ("0.02, 0.1234568");
          values ( \
            "0.21, 0.221325", \
            "0.23265, 0.243975", \
            "0.2553, 0.266625" \
          );
        }
        cell_fall (ceslope_delay_3x2_1) {
          index_1 ("0.5, 1.25, 4.0");
          index_2 ("0.02, 0.1234568");
          values ( \
            "0.11, 0.121325", \
            "0.13265, 0.143975", \
            "0.1553, 0.166625" \
          );
        }
        fall_transition (ceslope_delay_3x2_1) {
          index_1 ("0.5, 1.25, 4.0");
          index_2 ("0.02, 0.1234568");
          values ( \
            "0.31, 0.321325", \
            "0.33265, 0.343975", \
            "0.3553, 0.366625" \
          );
        }
      }
    }
  }
  cell (case_nand2_1) {
    area : 1.0;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 2.125;
      rise_capacitance : 2.0;
      fall_capacitance : 2.25;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 2.0625;
      rise_capacitance : 2.125;
      fall_capacitance : 2.0;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "(!A)|(!B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ceslope_delay_2x3_2) {
          index_1 ("0.5, 4.0");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.02, 0.031325, 0.04265", \
            "0.053975, 0.0653, 0.076625" \
          );
        }
        rise_transition (ceslope_delay_2x3_2) {
          index_1 ("0.5, 4.0");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.22, 0.231325, 0.24265", \
            "0.253975, 0.2653, 0.276625" \
          );
        }
        cell_fall (ceslope_delay_2x3_2) {
          index_1 ("0.5, 4.0");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.12, 0.131325, 0.14265", \
            "0.153975, 0.1653, 0.176625" \
          );
        }
        fall_transition (ceslope_delay_2x3_2) {
          index_1 ("0.5, 4.0");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.32, 0.331325, 0.34265", \
            "0.353975, 0.3653, 0.376625" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ceslope_delay_2x3_2) {
          index_1 ("0.5, 4.0");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.025, 0.036325, 0.04765", \
            "0.058975, 0.0703, 0.081625" \
          );
        }
        rise_transition (ceslope_delay_2x3_2) {
          index_1 ("0.5, 4.0");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.225, 0.236325, 0.24765", \
            "0.258975, 0.2703, 0.281625" \
          );
        }
        cell_fall (ceslope_delay_2x3_2) {
          index_1 ("0.5, 4.0");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.125, 0.136325, 0.14765", \
            "0.158975, 0.1703, 0.181625" \
          );
        }
        fall_transition (ceslope_delay_2x3_2) {
          index_1 ("0.5, 4.0");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.325, 0.336325, 0.34765", \
            "0.358975, 0.3703, 0.381625" \
          );
        }
      }
    }
  }
}

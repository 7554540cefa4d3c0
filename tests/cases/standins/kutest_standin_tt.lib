library (kutest_standin_tt) {
  /* Hand calculation of the ideal-switch driver kutest_standin_driver at tt (3.3 V).
     Each switch flips at its input's 50 % point, so every delay counts from there and no
     table depends on the input slew. Delays and transitions are the exact response of the
     driver's linear RC network (1 ohm switches, 199 and 49 ohm, 0.4 and 0.3 pF) and the load,
     after the switches take their new state; a disable edge adds the 10 kOhm pull to 1.65 V
     and times the current out of PAD. A rising PAD takes (0.4 + 0.3) pF * V^2 from IOVDD
     beside the load's charge, half to each pin; a falling one takes nothing. PAD's
     capacitance in Z is 0.4 + 0.3 pF. Leakage is V^2 over 1 GOhm from IOVDD, over 10 GOhm
     from PGATE where it is high, and over the open switches (1 TOhm each) that lie on the
     path from IOVDD through PAD to IOVSS. */
  comment : "Hand calculation of the ideal-switch driver kutest_standin_driver at tt.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (IOVDD, 3.3);
  voltage_map (IOVSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.6");
    index_2 ("2, 10, 20");
  }
  power_lut_template (energy_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.6");
    index_2 ("2, 10, 20");
  }
  cell (kutest_standin_driver) {
    area : 1;
    dont_use : true;
    cell_leakage_power : 11625.1;
    leakage_power () {
      when : "!PGATE&!NGATE";
      value : 10900.9;
      related_pg_pin : "IOVDD";
    }
    leakage_power () {
      when : "PGATE&!NGATE";
      value : 11984.4;
      related_pg_pin : "IOVDD";
    }
    leakage_power () {
      when : "PGATE&NGATE";
      value : 11989.9;
      related_pg_pin : "IOVDD";
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
      pg_type : primary_power;
    }
    pg_pin (IOVSS) {
      voltage_name : IOVSS;
      pg_type : primary_ground;
    }
    pin (PGATE) {
      direction : input;
      related_power_pin : "IOVDD";
      related_ground_pin : "IOVSS";
      capacitance : 0.006;
      max_transition : 1.6;
    }
    pin (NGATE) {
      direction : input;
      related_power_pin : "IOVDD";
      related_ground_pin : "IOVSS";
      capacitance : 0.004;
      max_transition : 1.6;
    }
    pin (PAD) {
      direction : output;
      function : "!(PGATE&NGATE)";
      three_state : "PGATE&!NGATE";
      related_power_pin : "IOVDD";
      related_ground_pin : "IOVSS";
      capacitance : 0.7;
      max_capacitance : 20;
      timing () {
        related_pin : "PGATE";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.318582, 1.42815, 2.81451", \
            "0.318582, 1.42815, 2.81451", \
            "0.318582, 1.42815, 2.81451" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.640431, 2.85637, 5.62866", \
            "0.640431, 2.85637, 5.62866", \
            "0.640431, 2.85637, 5.62866" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.0758222, 0.359083, 0.706649", \
            "0.0758222, 0.359083, 0.706649", \
            "0.0758222, 0.359083, 0.706649" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.169497, 0.724678, 1.41625", \
            "0.169497, 0.724678, 1.41625", \
            "0.169497, 0.724678, 1.41625" \
          );
        }
      }
      timing () {
        related_pin : "NGATE";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.318582, 1.42815, 2.81451", \
            "0.318582, 1.42815, 2.81451", \
            "0.318582, 1.42815, 2.81451" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.640431, 2.85637, 5.62866", \
            "0.640431, 2.85637, 5.62866", \
            "0.640431, 2.85637, 5.62866" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.0758222, 0.359083, 0.706649", \
            "0.0758222, 0.359083, 0.706649", \
            "0.0758222, 0.359083, 0.706649" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.169497, 0.724678, 1.41625", \
            "0.169497, 0.724678, 1.41625", \
            "0.169497, 0.724678, 1.41625" \
          );
        }
      }
      timing () {
        related_pin : "NGATE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.0111975, 0.0103695, 0.0102784", \
            "0.0111975, 0.0103695, 0.0102784", \
            "0.0111975, 0.0103695, 0.0102784" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "7.04657, 0.0219856, 0.0211355", \
            "7.04657, 0.0219856, 0.0211355", \
            "7.04657, 0.0219856, 0.0211355" \
          );
        }
      }
      timing () {
        related_pin : "PGATE";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.318582, 1.42815, 2.81451", \
            "0.318582, 1.42815, 2.81451", \
            "0.318582, 1.42815, 2.81451" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.640431, 2.85637, 5.62866", \
            "0.640431, 2.85637, 5.62866", \
            "0.640431, 2.85637, 5.62866" \
          );
        }
      }
      timing () {
        related_pin : "PGATE";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.0740991, 0.0581738, 0.0566358", \
            "0.0740991, 0.0581738, 0.0566358", \
            "0.0740991, 0.0581738, 0.0566358" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "7.09526, 0.129867, 0.119211", \
            "7.09526, 0.129867, 0.119211", \
            "7.09526, 0.129867, 0.119211" \
          );
        }
      }
      timing () {
        related_pin : "NGATE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.0758222, 0.359083, 0.706649", \
            "0.0758222, 0.359083, 0.706649", \
            "0.0758222, 0.359083, 0.706649" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0.169497, 0.724678, 1.41625", \
            "0.169497, 0.724678, 1.41625", \
            "0.169497, 0.724678, 1.41625" \
          );
        }
      }
      internal_power () {
        related_pin : "PGATE";
        related_pg_pin : "IOVDD";
        rise_power (energy_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "3.8115, 3.8115, 3.8115", \
            "3.8115, 3.8115, 3.8115", \
            "3.8115, 3.8115, 3.8115" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "NGATE";
        related_pg_pin : "IOVDD";
        rise_power (energy_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "3.8115, 3.8115, 3.8115", \
            "3.8115, 3.8115, 3.8115", \
            "3.8115, 3.8115, 3.8115" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.1, 0.4, 1.6");
          index_2 ("2, 10, 20");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
    }
  }
}

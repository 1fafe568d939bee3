/* Written by char/characterise.py from ngspice runs on the netlists of signoff extract.
   Corner tt: cornerMOShv mos_tt, VDD 3.3 V, 25 C.
   Delays are measured from 50 % of the input to 50 % of the output, and slews
   between 20 % and 80 % of VDD. The driver is a straight rail-to-rail ramp lasting
   slew / 0.6. Each entry of a cell with side inputs is that of its slowest side state.
   Internal energy is the supply's less leakage, and less the load's C VDD^2 on a rising output. */
library (idle_spacer_tt_3p30V_25C) {
  comment : "ngspice runs of char/characterise.py at 0c104c2";
  date : "2026-12-19";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (tt_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : tt_3p30V_25C;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 3;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
  }
  cell (ids_inv_1) {
    area : 19.152;
    cell_leakage_power : 0.623194;
    leakage_power () {
      when : "!A";
      value : 0.39315;
    }
    leakage_power () {
      when : "A";
      value : 0.853237;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00730441;
      rise_capacitance : 0.00730351;
      fall_capacitance : 0.00730532;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0341862, 0.05579, 0.114356, 0.265883, 0.701207", \
            "0.0522065, 0.0791479, 0.136795, 0.288131, 0.723637", \
            "0.0847629, 0.124727, 0.203645, 0.356799, 0.789969", \
            "0.161051, 0.227883, 0.354057, 0.579275, 1.03659", \
            "0.319854, 0.427869, 0.63179, 0.984103, 1.65574" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0237233, 0.0522333, 0.133203, 0.347631, 0.967173", \
            "0.0393366, 0.0611336, 0.133559, 0.347623, 0.967174", \
            "0.066599, 0.0983839, 0.166517, 0.352995, 0.967173", \
            "0.137285, 0.189753, 0.288214, 0.480966, 1.00163", \
            "0.284664, 0.375004, 0.538091, 0.812405, 1.38116" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0329291, 0.0536791, 0.109477, 0.253783, 0.668456", \
            "0.0437081, 0.070452, 0.126519, 0.270593, 0.685327", \
            "0.0534283, 0.0938517, 0.173711, 0.323851, 0.735971", \
            "0.0509955, 0.117086, 0.244553, 0.473689, 0.929169", \
            "-0.011503, 0.0929234, 0.294225, 0.649562, 1.3337" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0197699, 0.044788, 0.116522, 0.306615, 0.855782", \
            "0.0346385, 0.0551927, 0.117748, 0.306608, 0.855784", \
            "0.0648104, 0.0956428, 0.158388, 0.316466, 0.855783", \
            "0.141418, 0.195135, 0.29187, 0.468943, 0.911278", \
            "0.30508, 0.399514, 0.564854, 0.834772, 1.35926" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0618632, 0.0644428, 0.0673163, 0.0690052, 0.0697835", \
            "0.0678338, 0.0667777, 0.0670126, 0.0682963, 0.069367", \
            "0.0951099, 0.0896636, 0.0823809, 0.0762391, 0.0726619", \
            "0.200978, 0.190034, 0.170045, 0.142947, 0.112965", \
            "0.512338, 0.496255, 0.462538, 0.404381, 0.317449" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "-0.0211303, -0.0184508, -0.0156963, -0.0141531, -0.0134585", \
            "-0.0160398, -0.0164831, -0.0157556, -0.0145309, -0.0136858", \
            "0.010889, 0.0059403, -0.000708152, -0.0062178, -0.00984164", \
            "0.116952, 0.106975, 0.0879089, 0.0610672, 0.0317445", \
            "0.42882, 0.414362, 0.383199, 0.327226, 0.239663" \
          );
        }
      }
    }
  }
  cell (ids_tap_1) {
    area : 7.6608;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}

/* Written by char/characterise.py from ngspice runs on the netlists of signoff extract.
   Corner ss: cornerMOShv mos_ss, VDD 3 V, 125 C.
   Delays are measured from 50 % of the input to 50 % of the output, and slews
   between 20 % and 80 % of VDD. The driver is a straight rail-to-rail ramp lasting
   slew / 0.6. Each entry of a cell with side inputs is that of its slowest side state.
   Internal energy is the supply's less leakage, and less the load's C VDD^2 on a rising output. */
library (idle_spacer_ss_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (ss_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : ss_3p00V_125C;
  voltage_map (VDD, 3);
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
    cell_leakage_power : 77.4109;
    leakage_power () {
      when : "!A";
      value : 26.2132;
    }
    leakage_power () {
      when : "A";
      value : 128.608;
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
      capacitance : 0.00702638;
      rise_capacitance : 0.00702193;
      fall_capacitance : 0.00703082;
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
            "0.048077, 0.0819588, 0.172482, 0.407538, 1.08409", \
            "0.0681558, 0.103361, 0.193588, 0.429221, 1.10623", \
            "0.100676, 0.154529, 0.260741, 0.494435, 1.17066", \
            "0.170097, 0.256968, 0.42459, 0.730058, 1.40563", \
            "0.293714, 0.432756, 0.697556, 1.16335, 2.07365" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0375242, 0.0822187, 0.209099, 0.545179, 1.51608", \
            "0.050239, 0.0858685, 0.209117, 0.545174, 1.51608", \
            "0.0825496, 0.127595, 0.229223, 0.545176, 1.51608", \
            "0.16227, 0.229532, 0.365111, 0.641013, 1.52053", \
            "0.326892, 0.44004, 0.64691, 1.01832, 1.82801" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0452741, 0.0748915, 0.15403, 0.359218, 0.949564", \
            "0.0624166, 0.0945083, 0.173462, 0.379163, 0.969912", \
            "0.0850649, 0.136247, 0.235272, 0.439631, 1.02937", \
            "0.115432, 0.199808, 0.361847, 0.650073, 1.2481", \
            "0.12772, 0.262931, 0.521316, 0.97392, 1.83712" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0291248, 0.0658924, 0.170445, 0.447427, 1.24764", \
            "0.041607, 0.0700703, 0.170457, 0.447421, 1.24764", \
            "0.0751915, 0.113906, 0.195559, 0.447983, 1.24764", \
            "0.158179, 0.223298, 0.344293, 0.568857, 1.26164", \
            "0.329356, 0.443219, 0.643478, 0.979215, 1.64578" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0505953, 0.052945, 0.0548113, 0.0557042, 0.0560773", \
            "0.0513286, 0.0519199, 0.0535004, 0.0549307, 0.055732", \
            "0.0623173, 0.0597464, 0.0572847, 0.0562565, 0.0561282", \
            "0.109819, 0.102828, 0.0915982, 0.0787974, 0.0677331", \
            "0.253533, 0.242106, 0.219719, 0.185538, 0.141724" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "-0.015277, -0.0129595, -0.0110172, -0.0100619, -0.00965306", \
            "-0.0151898, -0.0142047, -0.0123502, -0.0108229, -0.00998645", \
            "-0.00442129, -0.00654377, -0.00845902, -0.00919942, -0.00936721", \
            "0.043545, 0.0375327, 0.0271522, 0.0148731, 0.00387176", \
            "0.188018, 0.178525, 0.158956, 0.126822, 0.0834691" \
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

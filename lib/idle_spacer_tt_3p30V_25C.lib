/* Written by char/characterise.py from ngspice runs on the netlists of signoff extract.
   Corner tt: cornerMOShv mos_tt, VDD 3.3 V, 25 C.
   Delays are measured from 50 % of the input to 50 % of the output, and slews
   between 20 % and 80 % of VDD. The driver is a straight rail-to-rail ramp lasting
   slew / 0.6. Each entry of a cell with side inputs is that of its slowest side state,
   and a state-holding cell is run through a fixed sequence that makes each arc from each side state.
   Internal energy is the supply's less leakage, and less the load's C VDD^2 on a rising output. */
library (idle_spacer_tt_3p30V_25C) {
  comment : "ngspice runs of char/characterise.py at b88bf94";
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
  cell (ids_c2_1) {
    area : 49.7952;
    cell_leakage_power : 1.26404;
    leakage_power () {
      when : "!A&!B&!Q";
      value : 0.9482;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 1.22144;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 1.33742;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 1.33211;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 1.12391;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 1.62115;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00808291;
      rise_capacitance : 0.0080888;
      fall_capacitance : 0.00807702;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00735958;
      rise_capacitance : 0.00740081;
      fall_capacitance : 0.00731834;
      max_transition : 3;
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.133699, 0.15995, 0.225545, 0.387945, 0.849338", \
            "0.152007, 0.178006, 0.243391, 0.405888, 0.867383", \
            "0.180605, 0.206829, 0.272877, 0.435414, 0.897116", \
            "0.157307, 0.186212, 0.253953, 0.418058, 0.884314", \
            "-0.103817, -0.0671745, 0.0129024, 0.185572, 0.659017" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0554268, 0.0829332, 0.162986, 0.380205, 1.01148", \
            "0.0552952, 0.0828184, 0.162848, 0.380098, 1.01144", \
            "0.0597877, 0.0870003, 0.165616, 0.380438, 1.01137", \
            "0.0747809, 0.10002, 0.173591, 0.385739, 1.01553", \
            "0.100938, 0.127636, 0.197132, 0.39628, 1.02218" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.108511, 0.113934, 0.12671, 0.153324, 0.223397", \
            "0.112769, 0.117852, 0.130437, 0.157405, 0.22774", \
            "0.12567, 0.129124, 0.139792, 0.166377, 0.23731", \
            "0.167928, 0.169383, 0.17622, 0.19885, 0.268601", \
            "0.270374, 0.271466, 0.276243, 0.293339, 0.355892" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.173936, 0.202084, 0.269555, 0.42997, 0.880303", \
            "0.193553, 0.221609, 0.289056, 0.449596, 0.899997", \
            "0.248824, 0.277077, 0.344105, 0.504326, 0.954722", \
            "0.332471, 0.363938, 0.435962, 0.600872, 1.05631", \
            "0.379616, 0.420477, 0.509649, 0.692409, 1.16355" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0560689, 0.0812909, 0.151166, 0.341722, 0.904733", \
            "0.0560186, 0.0812446, 0.151128, 0.341691, 0.904721", \
            "0.0610987, 0.0857069, 0.153448, 0.342114, 0.904682", \
            "0.0799886, 0.104134, 0.169013, 0.35238, 0.909364", \
            "0.111622, 0.138374, 0.201752, 0.37176, 0.918961" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.185288, 0.190833, 0.204584, 0.234108, 0.311802", \
            "0.186166, 0.19154, 0.205312, 0.23516, 0.31303", \
            "0.201511, 0.20533, 0.216993, 0.246149, 0.324291", \
            "0.260726, 0.262839, 0.270525, 0.294961, 0.370864", \
            "0.403623, 0.406975, 0.414884, 0.4352, 0.502707" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.11973, 0.145878, 0.211404, 0.373915, 0.835509", \
            "0.128273, 0.154109, 0.219356, 0.381846, 0.843533", \
            "0.136074, 0.162631, 0.228389, 0.390945, 0.852631", \
            "0.0726953, 0.102881, 0.172461, 0.336807, 0.801364", \
            "-0.271418, -0.233237, -0.150544, 0.024034, 0.496871" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0556694, 0.0831799, 0.163245, 0.380473, 1.01177", \
            "0.0558998, 0.0833277, 0.163231, 0.380406, 1.01174", \
            "0.0617199, 0.0882813, 0.16599, 0.380965, 1.01168", \
            "0.0783998, 0.104019, 0.176806, 0.386066, 1.01457", \
            "0.105569, 0.133264, 0.203672, 0.400493, 1.02275" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0839398, 0.089141, 0.101567, 0.128298, 0.198749", \
            "0.0854599, 0.0901242, 0.102136, 0.128957, 0.199635", \
            "0.0985417, 0.101771, 0.11198, 0.13809, 0.208912", \
            "0.141316, 0.142708, 0.149288, 0.171389, 0.240353", \
            "0.238195, 0.239333, 0.243962, 0.260566, 0.322288" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.168036, 0.196049, 0.263349, 0.423831, 0.874386", \
            "0.181386, 0.209258, 0.276456, 0.436968, 0.887592", \
            "0.207249, 0.235823, 0.303804, 0.464236, 0.914667", \
            "0.217404, 0.250026, 0.324517, 0.490872, 0.945499", \
            "0.0949631, 0.136514, 0.227643, 0.412889, 0.88231" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0560342, 0.0813314, 0.151212, 0.341719, 0.904733", \
            "0.056096, 0.0814145, 0.151249, 0.341705, 0.904718", \
            "0.0619332, 0.0868986, 0.154721, 0.342408, 0.904694", \
            "0.0806108, 0.106338, 0.172372, 0.353149, 0.908524", \
            "0.11212, 0.141353, 0.208866, 0.379239, 0.920853" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.193804, 0.199087, 0.212495, 0.242169, 0.320292", \
            "0.194996, 0.200055, 0.21332, 0.243107, 0.3214", \
            "0.208495, 0.212396, 0.224133, 0.253125, 0.331238", \
            "0.257585, 0.260131, 0.268753, 0.294344, 0.370696", \
            "0.377461, 0.380947, 0.389252, 0.410741, 0.480228" \
          );
        }
      }
    }
  }
  cell (ids_c2s_1) {
    area : 61.2864;
    cell_leakage_power : 1.53988;
    leakage_power () {
      when : "!A&!B&!Q";
      value : 0.979971;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 1.62571;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 1.67907;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 1.41767;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 1.88743;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 1.6494;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0129217;
      rise_capacitance : 0.0129148;
      fall_capacitance : 0.0129286;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0128346;
      rise_capacitance : 0.0129007;
      fall_capacitance : 0.0127685;
      max_transition : 3;
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.118101, 0.141551, 0.201234, 0.352874, 0.788375", \
            "0.12953, 0.152788, 0.212676, 0.364656, 0.800084", \
            "0.132543, 0.156311, 0.216779, 0.369971, 0.805828", \
            "0.0486887, 0.0747906, 0.137202, 0.290969, 0.728084", \
            "-0.355638, -0.324026, -0.252988, -0.0961065, 0.348545" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0559992, 0.0831634, 0.162487, 0.376607, 0.996797", \
            "0.0561668, 0.0828592, 0.161339, 0.374955, 0.995055", \
            "0.0614136, 0.0871434, 0.164203, 0.375812, 0.994522", \
            "0.0797609, 0.104039, 0.175727, 0.382694, 0.997275", \
            "0.113234, 0.138288, 0.20549, 0.400111, 1.01688" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0735738, 0.0749933, 0.0762574, 0.0761819, 0.0756797", \
            "0.0694713, 0.0703464, 0.0720213, 0.073133, 0.073348", \
            "0.0750488, 0.0750438, 0.0762891, 0.0781809, 0.0794153", \
            "0.118471, 0.117235, 0.117686, 0.119901, 0.122106", \
            "0.218073, 0.21584, 0.215172, 0.225142, 0.258984" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.15058, 0.175873, 0.23677, 0.383318, 0.798607", \
            "0.164226, 0.189269, 0.25013, 0.396846, 0.812293", \
            "0.183654, 0.209187, 0.271412, 0.419126, 0.834609", \
            "0.176108, 0.204277, 0.270129, 0.42068, 0.836405", \
            "0.0106671, 0.044733, 0.121142, 0.282065, 0.709526" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0553837, 0.0800931, 0.149455, 0.33621, 0.884454", \
            "0.054971, 0.0794999, 0.14855, 0.335284, 0.883854", \
            "0.0597403, 0.0837528, 0.151324, 0.334976, 0.882146", \
            "0.0816957, 0.105126, 0.16867, 0.345058, 0.884751", \
            "0.123005, 0.148317, 0.210895, 0.376799, 0.910295" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.264952, 0.266444, 0.268327, 0.269049, 0.269252", \
            "0.259756, 0.260879, 0.262918, 0.264281, 0.264786", \
            "0.264848, 0.264173, 0.264743, 0.266477, 0.26761", \
            "0.321726, 0.319752, 0.319011, 0.318482, 0.318724", \
            "0.460252, 0.45879, 0.459259, 0.471001, 0.502918" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.126881, 0.150665, 0.211053, 0.36333, 0.799103", \
            "0.137891, 0.161361, 0.221732, 0.374203, 0.809921", \
            "0.1431, 0.166999, 0.227747, 0.381426, 0.817706", \
            "0.0622893, 0.0886087, 0.1514, 0.305535, 0.742322", \
            "-0.343007, -0.311364, -0.24014, -0.0827965, 0.362308" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0562052, 0.0834307, 0.162911, 0.377076, 0.997105", \
            "0.0559814, 0.0827834, 0.161526, 0.375353, 0.995511", \
            "0.0603326, 0.085978, 0.163064, 0.374751, 0.993613", \
            "0.0780709, 0.102658, 0.174696, 0.381879, 0.996107", \
            "0.112318, 0.137589, 0.205004, 0.399566, 1.01612" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0893732, 0.0912525, 0.0934938, 0.0941617, 0.0939338", \
            "0.0865088, 0.0878849, 0.0904338, 0.0922778, 0.0927686", \
            "0.0908462, 0.0909245, 0.0922941, 0.0949501, 0.0967517", \
            "0.131281, 0.130449, 0.131747, 0.134965, 0.136186", \
            "0.228709, 0.22636, 0.225981, 0.236827, 0.272406" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.140266, 0.165437, 0.226194, 0.372794, 0.788265", \
            "0.155738, 0.180669, 0.24142, 0.388125, 0.803672", \
            "0.179751, 0.205024, 0.267077, 0.414795, 0.830402", \
            "0.179313, 0.207078, 0.271932, 0.421888, 0.838546", \
            "0.0265966, 0.0604541, 0.13598, 0.294797, 0.721771" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0550968, 0.0798158, 0.149174, 0.33599, 0.884379", \
            "0.054836, 0.0793808, 0.148214, 0.334831, 0.883386", \
            "0.0602512, 0.0841505, 0.15225, 0.335897, 0.88282", \
            "0.0825428, 0.105205, 0.167849, 0.344954, 0.885988", \
            "0.124333, 0.148609, 0.209173, 0.374207, 0.91021" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (energy_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.239435, 0.240825, 0.242645, 0.243609, 0.24413", \
            "0.235303, 0.236204, 0.238045, 0.239535, 0.240321", \
            "0.241932, 0.242235, 0.243572, 0.245232, 0.246453", \
            "0.297728, 0.295849, 0.295284, 0.296298, 0.299237", \
            "0.434103, 0.432524, 0.432606, 0.443895, 0.476511" \
          );
        }
      }
    }
  }
}

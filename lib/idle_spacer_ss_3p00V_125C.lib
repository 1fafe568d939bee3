/* Written by char/characterise.py from ngspice runs on the netlists of signoff extract.
   Corner ss: cornerMOShv mos_ss, VDD 3 V, 125 C.
   Delays are measured from 50 % of the input to 50 % of the output, and slews
   between 20 % and 80 % of VDD. The driver is a straight rail-to-rail ramp lasting
   slew / 0.6. Each entry of a cell with side inputs is that of its slowest side state,
   and a state-holding cell is run through a fixed sequence that makes each arc from each side state.
   Internal energy is the supply's less leakage, and less the load's C VDD^2 on a rising output. */
library (idle_spacer_ss_3p00V_125C) {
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
  cell (ids_c2_1) {
    area : 49.7952;
    cell_leakage_power : 177.605;
    leakage_power () {
      when : "!A&!B&!Q";
      value : 138.281;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 155.193;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 160.934;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 146.43;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 265.469;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 199.325;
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
      capacitance : 0.007763;
      rise_capacitance : 0.00776818;
      fall_capacitance : 0.00775783;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00704507;
      rise_capacitance : 0.00708463;
      fall_capacitance : 0.0070055;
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
            "0.197536, 0.23822, 0.339491, 0.59039, 1.30397", \
            "0.218603, 0.259133, 0.360367, 0.61136, 1.32492", \
            "0.269362, 0.309531, 0.410165, 0.661261, 1.37514", \
            "0.31199, 0.355117, 0.458794, 0.713285, 1.43036", \
            "0.185091, 0.238055, 0.355163, 0.617068, 1.34541" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0844842, 0.127718, 0.253015, 0.592599, 1.57956", \
            "0.0842814, 0.127583, 0.252912, 0.592535, 1.57954", \
            "0.087595, 0.129772, 0.253315, 0.592322, 1.57937", \
            "0.104547, 0.14491, 0.263618, 0.598797, 1.58108", \
            "0.140213, 0.181238, 0.291198, 0.609875, 1.59249" \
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
            "0.0866072, 0.0910989, 0.100979, 0.121205, 0.174749", \
            "0.0888686, 0.0932766, 0.103204, 0.123575, 0.17713", \
            "0.0940309, 0.0975725, 0.106802, 0.127491, 0.181524", \
            "0.113811, 0.115759, 0.12269, 0.142128, 0.196583", \
            "0.166552, 0.167377, 0.171769, 0.187286, 0.238933" \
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
            "0.262579, 0.304475, 0.40372, 0.636402, 1.28493", \
            "0.282257, 0.324113, 0.423371, 0.656078, 1.30456", \
            "0.342393, 0.383584, 0.482333, 0.71527, 1.36407", \
            "0.469187, 0.513422, 0.616604, 0.856072, 1.50718", \
            "0.587935, 0.643028, 0.763105, 1.01676, 1.68701" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0843149, 0.12195, 0.224716, 0.502373, 1.32272", \
            "0.0843374, 0.121933, 0.224694, 0.502346, 1.32272", \
            "0.0850762, 0.122726, 0.225143, 0.502348, 1.32259", \
            "0.104607, 0.140979, 0.240379, 0.512652, 1.32362", \
            "0.14188, 0.179016, 0.271906, 0.529128, 1.33942" \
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
            "0.147431, 0.151799, 0.162175, 0.183602, 0.238617", \
            "0.148058, 0.152393, 0.162826, 0.184329, 0.239323", \
            "0.152856, 0.156492, 0.166324, 0.188111, 0.243564", \
            "0.183759, 0.185906, 0.193126, 0.213206, 0.2687", \
            "0.262457, 0.264508, 0.270324, 0.286805, 0.33887" \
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
            "0.179208, 0.219687, 0.320842, 0.571962, 1.28583", \
            "0.190398, 0.230666, 0.331676, 0.582795, 1.29671", \
            "0.216209, 0.256884, 0.357968, 0.60904, 1.32313", \
            "0.211483, 0.256253, 0.361881, 0.615985, 1.33229", \
            "0.000169204, 0.0551116, 0.176057, 0.440506, 1.1683" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0847403, 0.128055, 0.25335, 0.592917, 1.57989", \
            "0.0846802, 0.127939, 0.253195, 0.592801, 1.57985", \
            "0.0896721, 0.131704, 0.254562, 0.592769, 1.57978", \
            "0.108684, 0.149499, 0.266605, 0.598241, 1.581", \
            "0.145163, 0.187746, 0.298828, 0.613994, 1.59196" \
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
            "0.0687159, 0.0729972, 0.0826284, 0.102987, 0.156808", \
            "0.0676081, 0.0717591, 0.081347, 0.101796, 0.155707", \
            "0.0726104, 0.0759552, 0.0848755, 0.105347, 0.159528", \
            "0.0931482, 0.0950288, 0.1018, 0.120937, 0.175063", \
            "0.144617, 0.145462, 0.149805, 0.165149, 0.21646" \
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
            "0.254947, 0.296674, 0.395729, 0.628523, 1.27729", \
            "0.268836, 0.310505, 0.409524, 0.642344, 1.29116", \
            "0.299995, 0.341449, 0.440235, 0.673044, 1.32194", \
            "0.33651, 0.382367, 0.487764, 0.726451, 1.37818", \
            "0.264869, 0.321275, 0.444844, 0.701427, 1.36921" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0843919, 0.122009, 0.224783, 0.502377, 1.32272", \
            "0.0843567, 0.121986, 0.22475, 0.502341, 1.3227", \
            "0.0872131, 0.124083, 0.225796, 0.502525, 1.32265", \
            "0.105996, 0.143498, 0.24223, 0.511685, 1.32432", \
            "0.14252, 0.183111, 0.280303, 0.535671, 1.33748" \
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
            "0.154294, 0.158471, 0.168644, 0.190197, 0.245483", \
            "0.154136, 0.158268, 0.168433, 0.190047, 0.245398", \
            "0.159429, 0.162985, 0.172562, 0.194087, 0.249591", \
            "0.183744, 0.18623, 0.194066, 0.214575, 0.270106", \
            "0.248826, 0.251091, 0.257494, 0.27514, 0.328382" \
          );
        }
      }
    }
  }
  cell (ids_c2s_1) {
    area : 61.2864;
    cell_leakage_power : 235.622;
    leakage_power () {
      when : "!A&!B&!Q";
      value : 141.437;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 185.27;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 187.463;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 167.725;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 348.541;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 383.299;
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
      capacitance : 0.0124475;
      rise_capacitance : 0.0124401;
      fall_capacitance : 0.0124549;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0123602;
      rise_capacitance : 0.0124228;
      fall_capacitance : 0.0122976;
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
            "0.177445, 0.213818, 0.306264, 0.541781, 1.21885", \
            "0.193261, 0.229545, 0.322294, 0.55792, 1.23465", \
            "0.218281, 0.255524, 0.349982, 0.586733, 1.26395", \
            "0.196567, 0.236028, 0.332042, 0.570184, 1.24823", \
            "-0.0735462, -0.026921, 0.078829, 0.320674, 1.00586" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0862418, 0.128934, 0.253212, 0.588577, 1.5603", \
            "0.0857701, 0.128153, 0.251744, 0.58673, 1.55854", \
            "0.0905389, 0.132149, 0.253026, 0.585331, 1.55662", \
            "0.109809, 0.148715, 0.263999, 0.590908, 1.55848", \
            "0.152265, 0.191142, 0.29764, 0.610373, 1.57276" \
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
            "0.0618424, 0.0630253, 0.0638157, 0.0635455, 0.0630253", \
            "0.0585307, 0.059588, 0.0607935, 0.0610836, 0.0607879", \
            "0.0575849, 0.0580394, 0.0592935, 0.0605518, 0.0609833", \
            "0.0757314, 0.0749682, 0.0746159, 0.0758953, 0.0774853", \
            "0.12941, 0.127927, 0.12827, 0.134884, 0.142882" \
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
            "0.226585, 0.263778, 0.352298, 0.56261, 1.15481", \
            "0.241639, 0.278709, 0.367238, 0.57756, 1.16977", \
            "0.270098, 0.307838, 0.397187, 0.607998, 1.20006", \
            "0.280074, 0.320087, 0.413506, 0.627935, 1.22147", \
            "0.130816, 0.178547, 0.284767, 0.510533, 1.11341" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.082983, 0.119587, 0.22097, 0.492388, 1.29038", \
            "0.0824372, 0.118988, 0.220169, 0.491672, 1.29001", \
            "0.0858971, 0.121484, 0.219859, 0.489329, 1.28729", \
            "0.106015, 0.140926, 0.236063, 0.498352, 1.28954", \
            "0.154611, 0.190897, 0.282006, 0.529835, 1.30808" \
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
            "0.210297, 0.211916, 0.2137, 0.214198, 0.214129", \
            "0.207622, 0.209066, 0.210912, 0.211651, 0.211667", \
            "0.206024, 0.206575, 0.208059, 0.209421, 0.209942", \
            "0.228033, 0.226609, 0.22562, 0.225998, 0.226452", \
            "0.298562, 0.296901, 0.296673, 0.301747, 0.30687" \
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
            "0.189918, 0.226806, 0.320313, 0.556692, 1.23414", \
            "0.205358, 0.242041, 0.33559, 0.572038, 1.24931", \
            "0.231697, 0.269305, 0.363897, 0.601388, 1.27897", \
            "0.214852, 0.25461, 0.351097, 0.589475, 1.26769", \
            "-0.0525667, -0.00576156, 0.100622, 0.343462, 1.02893" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0864414, 0.129204, 0.253592, 0.589027, 1.56059", \
            "0.0859605, 0.128434, 0.25243, 0.587772, 1.55964", \
            "0.0894951, 0.130811, 0.251984, 0.584988, 1.55626", \
            "0.107373, 0.146707, 0.262434, 0.589195, 1.55703", \
            "0.149832, 0.189291, 0.296492, 0.609734, 1.57166" \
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
            "0.0735891, 0.0752347, 0.0768989, 0.0772402, 0.0769492", \
            "0.0719281, 0.073386, 0.0752901, 0.0760901, 0.0759592", \
            "0.0704051, 0.0712334, 0.0731712, 0.0751206, 0.0758751", \
            "0.0865666, 0.0862498, 0.0865528, 0.0876534, 0.0889373", \
            "0.137788, 0.136486, 0.137462, 0.145037, 0.153925" \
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
            "0.211671, 0.248745, 0.337128, 0.5475, 1.13989", \
            "0.227722, 0.264667, 0.353045, 0.563289, 1.15555", \
            "0.262217, 0.300041, 0.389358, 0.600219, 1.1925", \
            "0.283575, 0.322857, 0.415092, 0.629342, 1.22398", \
            "0.154125, 0.201219, 0.305493, 0.528626, 1.13184" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.008, 0.025, 0.07, 0.2");
          values ( \
            "0.0826575, 0.119296, 0.220675, 0.492127, 1.29027", \
            "0.0819401, 0.118448, 0.219383, 0.490729, 1.28923", \
            "0.0868137, 0.12253, 0.220624, 0.48978, 1.28764", \
            "0.106762, 0.14077, 0.235428, 0.499398, 1.2911", \
            "0.155759, 0.190405, 0.278907, 0.526855, 1.30892" \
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
            "0.191314, 0.192814, 0.194511, 0.195178, 0.195334", \
            "0.188507, 0.189738, 0.191428, 0.192326, 0.19259", \
            "0.18873, 0.189104, 0.190361, 0.191684, 0.192344", \
            "0.209742, 0.208476, 0.208079, 0.210017, 0.211492", \
            "0.280476, 0.27879, 0.278442, 0.283616, 0.29056" \
          );
        }
      }
    }
  }
}

library (splitclock_sc12t__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  operating_conditions ("tt_25C_1.80V") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_25C_1.80V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
  }
  cell (splitclock_sc12t__buf_1) {
    area : 11.2608;
    cell_leakage_power : 0.890973;
    leakage_power () {
      when : "!A";
      value : 0.51094;
    }
    leakage_power () {
      when : "A";
      value : 1.27101;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0020664;
      rise_capacitance : 0.0020664;
      fall_capacitance : 0.0020664;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0589139, 0.0694096, 0.0948604, 0.149907, 0.301241", \
          "0.0733954, 0.083762, 0.109107, 0.164237, 0.315713", \
          "0.0977574, 0.108488, 0.13406, 0.189185, 0.340801", \
          "0.133107, 0.145364, 0.171781, 0.226978, 0.378902", \
          "0.17002, 0.186302, 0.217021, 0.273215, 0.424883");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0231044, 0.0356258, 0.0708973, 0.152157, 0.37921", \
          "0.0231927, 0.0358143, 0.0709352, 0.152173, 0.379204", \
          "0.0256943, 0.0375697, 0.0717745, 0.152343, 0.379203", \
          "0.0324672, 0.0431235, 0.0745039, 0.15346, 0.379716", \
          "0.0453412, 0.0566736, 0.0842913, 0.157105, 0.380716");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0697879, 0.0783228, 0.0962295, 0.129957, 0.217255", \
          "0.085226, 0.0937655, 0.111705, 0.145496, 0.232833", \
          "0.11766, 0.126675, 0.145193, 0.179337, 0.266818", \
          "0.171931, 0.183012, 0.204446, 0.241221, 0.330436", \
          "0.244963, 0.259299, 0.286258, 0.328077, 0.419911");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.018306, 0.0254668, 0.0428583, 0.0818344, 0.194341", \
          "0.0185842, 0.0255321, 0.0429066, 0.0818303, 0.194319", \
          "0.0203327, 0.0274168, 0.0441211, 0.0823489, 0.194416", \
          "0.0276688, 0.0346923, 0.0511009, 0.0877328, 0.196944", \
          "0.0389428, 0.0475305, 0.0644906, 0.0983187, 0.201753");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00633987, 0.00651157, 0.00675918, 0.00693738, 0.00703584", \
          "0.00608891, 0.00622465, 0.00645048, 0.00666036, 0.00680562", \
          "0.00598842, 0.00606456, 0.00622926, 0.00644184, 0.006642", \
          "0.00642719, 0.00643952, 0.00651132, 0.0066645, 0.0068778", \
          "0.00848113, 0.00842004, 0.00837252, 0.00840492, 0.00854838");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0122999, 0.0124785, 0.0126953, 0.0128344, 0.0129084", \
          "0.0121136, 0.0122637, 0.012486, 0.012653, 0.0127522", \
          "0.0120588, 0.0121961, 0.0124071, 0.0126127, 0.0127673", \
          "0.0127074, 0.0127538, 0.0129059, 0.0131155, 0.0133198", \
          "0.014954, 0.0148743, 0.0149118, 0.0150595, 0.0152693");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 13.1376;
    cell_leakage_power : 1.00152;
    leakage_power () {
      when : "!A";
      value : 1.01859;
    }
    leakage_power () {
      when : "A";
      value : 0.984456;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00203903;
      rise_capacitance : 0.00203903;
      fall_capacitance : 0.00203903;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.069135, 0.0759732, 0.0911271, 0.12077, 0.198491", \
          "0.0839872, 0.0907781, 0.105866, 0.135448, 0.213202", \
          "0.11418, 0.121258, 0.13656, 0.166115, 0.243831", \
          "0.161308, 0.17026, 0.187852, 0.218736, 0.296677", \
          "0.21447, 0.226209, 0.249268, 0.284907, 0.364047");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0206509, 0.0272955, 0.0445092, 0.0845207, 0.200286", \
          "0.0209161, 0.0273369, 0.0445301, 0.0845749, 0.200282", \
          "0.0228665, 0.0292044, 0.0457933, 0.0850965, 0.200335", \
          "0.0313288, 0.0375837, 0.0526569, 0.0890092, 0.201578", \
          "0.0433565, 0.0517388, 0.0681771, 0.100523, 0.205347");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0883042, 0.0948357, 0.108202, 0.130659, 0.179837", \
          "0.103791, 0.110274, 0.123634, 0.146086, 0.195293", \
          "0.139563, 0.146063, 0.1594, 0.181928, 0.231266", \
          "0.209941, 0.217878, 0.233783, 0.259175, 0.311267", \
          "0.304691, 0.314827, 0.335232, 0.367058, 0.426215");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0195545, 0.0241595, 0.03421, 0.054499, 0.108639", \
          "0.0194046, 0.0239791, 0.0343671, 0.0544687, 0.108617", \
          "0.0200855, 0.0244221, 0.0347579, 0.054813, 0.108715", \
          "0.0279511, 0.0327884, 0.0429744, 0.0621233, 0.113631", \
          "0.0413204, 0.0471051, 0.0591611, 0.0789904, 0.126942");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0115354, 0.0116654, 0.0119848, 0.0124367, 0.0128722", \
          "0.0113773, 0.0115116, 0.0117815, 0.0121903, 0.0126508", \
          "0.0113965, 0.0114094, 0.0115556, 0.011842, 0.0122938", \
          "0.0120158, 0.0119581, 0.0119137, 0.011992, 0.01229", \
          "0.0143397, 0.0141525, 0.0139088, 0.0137146, 0.0136985");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0171279, 0.0172953, 0.0176653, 0.0180929, 0.0184376", \
          "0.0169933, 0.0171271, 0.0174714, 0.0178984, 0.0182657", \
          "0.016941, 0.0170137, 0.0172623, 0.0176588, 0.0181022", \
          "0.0178197, 0.0176935, 0.0177044, 0.0179501, 0.0183814", \
          "0.0208192, 0.0203564, 0.0199039, 0.0198256, 0.0200781");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 7.5072;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (HI) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "1";
    }
    pin (LO) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "0";
    }
  }
  cell (splitclock_sc12t__decap_4) {
    area : 7.5072;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (splitclock_sc12t__decap_8) {
    area : 15.0144;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (splitclock_sc12t__fill_1) {
    area : 1.8768;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (splitclock_sc12t__fill_2) {
    area : 3.7536;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (splitclock_sc12t__fill_4) {
    area : 7.5072;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (splitclock_sc12t__inv_1) {
    area : 5.6304;
    cell_leakage_power : 0.819266;
    leakage_power () {
      when : "!A";
      value : 0.00344495;
    }
    leakage_power () {
      when : "A";
      value : 1.63509;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00282809;
      rise_capacitance : 0.00282809;
      fall_capacitance : 0.00282809;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0271024, 0.0367887, 0.0618019, 0.116778, 0.268114", \
          "0.040891, 0.0519909, 0.0765783, 0.131624, 0.28328", \
          "0.0586928, 0.0767277, 0.110789, 0.166504, 0.317852", \
          "0.086072, 0.114537, 0.170886, 0.256785, 0.416409", \
          "0.12791, 0.168194, 0.251653, 0.387331, 0.632656");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0203189, 0.0340403, 0.0703015, 0.152051, 0.379095", \
          "0.0289545, 0.0385443, 0.0707484, 0.152049, 0.379103", \
          "0.0476986, 0.060894, 0.0870698, 0.155809, 0.379102", \
          "0.0811595, 0.103413, 0.145292, 0.208716, 0.392796", \
          "0.139762, 0.171782, 0.238545, 0.341135, 0.522241");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0197796, 0.0254036, 0.0396097, 0.0709614, 0.157529", \
          "0.0297863, 0.0383456, 0.0545036, 0.0859632, 0.172647", \
          "0.0400472, 0.0539079, 0.0802787, 0.120014, 0.206779", \
          "0.0502222, 0.0727088, 0.116311, 0.183033, 0.301166", \
          "0.0499008, 0.0846671, 0.152714, 0.258522, 0.449257");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0114152, 0.0175057, 0.0356927, 0.0771107, 0.192115", \
          "0.0191552, 0.0246112, 0.0386468, 0.0770778, 0.192108", \
          "0.032723, 0.0413906, 0.0583772, 0.0884992, 0.192453", \
          "0.0615368, 0.0753708, 0.102455, 0.144633, 0.228657", \
          "0.118181, 0.139079, 0.180096, 0.244976, 0.364929");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00805696, 0.00824733, 0.0085005, 0.00868032, 0.00878868", \
          "0.00797917, 0.008041, 0.00822312, 0.0084618, 0.00868284", \
          "0.00831877, 0.00827048, 0.00824562, 0.00832734, 0.00853398", \
          "0.00977177, 0.00955103, 0.00922464, 0.00890388, 0.00869094", \
          "0.0139328, 0.0134116, 0.0125996, 0.0116429, 0.0104762");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.00114535, -0.000936832, -0.000753381, -0.000648814, -0.000594652", \
          "-0.00142475, -0.00126631, -0.00101687, -0.00080815, -0.000670727", \
          "-0.00143427, -0.00140012, -0.00123997, -0.00100595, -0.000782906", \
          "-0.000401297, -0.000717059, -0.000993053, -0.0010324, -0.000885854", \
          "0.00349378, 0.00262724, 0.00130447, 0.000203477, -0.000398959");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.167285;
    leakage_power () {
      when : "!A";
      value : 0.00688958;
    }
    leakage_power () {
      when : "A";
      value : 0.32768;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00539379;
      rise_capacitance : 0.00539379;
      fall_capacitance : 0.00539379;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0226882, 0.0277251, 0.0407603, 0.0691209, 0.146408", \
          "0.0341687, 0.0414478, 0.0558037, 0.0838551, 0.16129", \
          "0.0476065, 0.059214, 0.082502, 0.118682, 0.195886", \
          "0.0691708, 0.0866001, 0.123505, 0.18344, 0.291999", \
          "0.104268, 0.128525, 0.180908, 0.270544, 0.443277");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0143227, 0.0209911, 0.0396037, 0.0818581, 0.199044", \
          "0.024312, 0.0293171, 0.0433835, 0.0819379, 0.199058", \
          "0.0392419, 0.0479366, 0.0654616, 0.0960635, 0.200198", \
          "0.0672366, 0.0812277, 0.110214, 0.155285, 0.243292", \
          "0.121139, 0.139778, 0.181775, 0.253625, 0.384396");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0172319, 0.0202366, 0.0276429, 0.043558, 0.0871354", \
          "0.0246789, 0.0302005, 0.041158, 0.0584677, 0.10215", \
          "0.0315644, 0.0404001, 0.0582575, 0.0860784, 0.136365", \
          "0.03615, 0.0504383, 0.0794773, 0.125683, 0.209663", \
          "0.0280815, 0.0499041, 0.0948075, 0.167073, 0.300938");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00860706, 0.0114669, 0.0198856, 0.0407252, 0.0987157", \
          "0.0154995, 0.0192466, 0.0261866, 0.0429083, 0.0987218", \
          "0.0271753, 0.0327438, 0.0439933, 0.0622494, 0.106333", \
          "0.0528901, 0.0616629, 0.0794564, 0.108264, 0.162174", \
          "0.105521, 0.11851, 0.145433, 0.188962, 0.271574");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0136805, 0.0139498, 0.0144157, 0.0148745, 0.0152176", \
          "0.0137676, 0.0138078, 0.0139797, 0.0143573, 0.0148703", \
          "0.0145848, 0.0144911, 0.0143753, 0.0143485, 0.0145883", \
          "0.0177406, 0.0173972, 0.0168392, 0.0161847, 0.015493", \
          "0.0264686, 0.0257108, 0.02439, 0.0227367, 0.0204858");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.00386656, -0.00359487, -0.00313747, -0.00282906, -0.00264424", \
          "-0.00435652, -0.00412909, -0.0037487, -0.00328349, -0.00288628", \
          "-0.00410031, -0.00413725, -0.00403695, -0.003697, -0.00320173", \
          "-0.00149334, -0.00204869, -0.00282398, -0.00329976, -0.00329762", \
          "0.00693612, 0.00574529, 0.00354357, 0.000921542, -0.0013199");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 11.2608;
    cell_leakage_power : 0.803249;
    leakage_power () {
      when : "!A";
      value : 0.0137746;
    }
    leakage_power () {
      when : "A";
      value : 1.59272;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0106631;
      rise_capacitance : 0.0106631;
      fall_capacitance : 0.0106631;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0233862, 0.0261605, 0.0329661, 0.0478677, 0.0879145", \
          "0.0345953, 0.038661, 0.0475103, 0.0626211, 0.102531", \
          "0.0475551, 0.0539328, 0.0681186, 0.0920821, 0.137507", \
          "0.068551, 0.0779597, 0.099617, 0.138211, 0.213562", \
          "0.103023, 0.116041, 0.146301, 0.201615, 0.316428");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0139808, 0.017278, 0.0263874, 0.0478193, 0.107319", \
          "0.023663, 0.0265558, 0.0329075, 0.0502232, 0.107315", \
          "0.0381689, 0.043009, 0.0535201, 0.0716249, 0.116552", \
          "0.0656146, 0.0731965, 0.0905325, 0.120392, 0.176595", \
          "0.119303, 0.12909, 0.152811, 0.197507, 0.288181");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0183815, 0.0200524, 0.0241416, 0.0327046, 0.0555024", \
          "0.0257455, 0.028829, 0.0355146, 0.0468191, 0.0702437", \
          "0.0323595, 0.0372298, 0.0480513, 0.0664839, 0.101387", \
          "0.036412, 0.0442808, 0.0617432, 0.0918811, 0.150132", \
          "0.0276437, 0.0395703, 0.066414, 0.113147, 0.204505");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00845966, 0.00976612, 0.0142267, 0.0249174, 0.055457", \
          "0.0149751, 0.0171836, 0.0217359, 0.0298405, 0.056361", \
          "0.0265149, 0.0296833, 0.0365614, 0.0485114, 0.0727492", \
          "0.0519091, 0.0567509, 0.0675397, 0.0862555, 0.123273", \
          "0.104142, 0.111214, 0.127301, 0.155457, 0.211177");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0272275, 0.0275276, 0.0281794, 0.0290311, 0.0299016", \
          "0.0275105, 0.0275526, 0.0276763, 0.028141, 0.0290398", \
          "0.0291919, 0.0290783, 0.0288788, 0.0287014, 0.028805", \
          "0.035555, 0.0351439, 0.0343591, 0.0332923, 0.031864", \
          "0.0529987, 0.0521372, 0.0503653, 0.047801, 0.0439778");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.00784867, -0.00750188, -0.00666801, -0.00589846, -0.00526399", \
          "-0.0086463, -0.00838192, -0.00785299, -0.00707767, -0.00603036", \
          "-0.00803475, -0.00810119, -0.00810587, -0.00776241, -0.00687047", \
          "-0.00271328, -0.00335399, -0.00455074, -0.00582334, -0.00651659", \
          "0.0141195, 0.0128236, 0.010038, 0.0058192, 0.000321766");
        }
      }
    }
  }
  cell (splitclock_sc12t__tap_1) {
    area : 3.7536;
    is_well_tap : true;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
}

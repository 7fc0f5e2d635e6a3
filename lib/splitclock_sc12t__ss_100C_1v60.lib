library (splitclock_sc12t__ss_100C_1v60) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1.60V") {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1.60V";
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
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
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
    cell_leakage_power : 2.42049;
    leakage_power () {
      when : "!A";
      value : 2.7126;
    }
    leakage_power () {
      when : "A";
      value : 2.12838;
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
      capacitance : 0.00198533;
      rise_capacitance : 0.00198533;
      fall_capacitance : 0.00198533;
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
          values ("0.0870249, 0.100709, 0.13306, 0.202217, 0.392231", \
          "0.103699, 0.11729, 0.149627, 0.218846, 0.40894", \
          "0.14092, 0.15453, 0.186785, 0.256089, 0.446393", \
          "0.214193, 0.229507, 0.263141, 0.332903, 0.523314", \
          "0.32348, 0.343583, 0.38187, 0.452835, 0.643477");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.031872, 0.0475499, 0.0908787, 0.191738, 0.474864", \
          "0.0319843, 0.0475964, 0.0908678, 0.19176, 0.47487", \
          "0.0329723, 0.0482471, 0.0911475, 0.191782, 0.474866", \
          "0.0407204, 0.0546027, 0.094776, 0.193119, 0.475045", \
          "0.0572336, 0.0705315, 0.105369, 0.197218, 0.476503");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0982167, 0.110298, 0.136079, 0.185615, 0.315768", \
          "0.113929, 0.12598, 0.151785, 0.201377, 0.33157", \
          "0.149943, 0.162032, 0.187974, 0.237764, 0.368121", \
          "0.218208, 0.232295, 0.261136, 0.313456, 0.444898", \
          "0.298776, 0.316916, 0.351526, 0.408927, 0.543388");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0265359, 0.0368399, 0.0630425, 0.122339, 0.293193", \
          "0.0265269, 0.0369146, 0.0631136, 0.122344, 0.293201", \
          "0.0271423, 0.0374531, 0.0634152, 0.122438, 0.293201", \
          "0.0344774, 0.0448199, 0.0700893, 0.127165, 0.294551", \
          "0.0491642, 0.0599556, 0.0842927, 0.137873, 0.300217");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00531318, 0.00544016, 0.00561616, 0.0057352, 0.0057976", \
          "0.00515675, 0.00526928, 0.00543728, 0.00557104, 0.00564848", \
          "0.00497678, 0.00505811, 0.00520192, 0.00535344, 0.00547312", \
          "0.00501392, 0.00505014, 0.00514112, 0.0052736, 0.00542336", \
          "0.00564453, 0.0056307, 0.00564624, 0.00571824, 0.00585152");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00991322, 0.0100655, 0.0102467, 0.0103611, 0.0104234", \
          "0.00977808, 0.00991962, 0.0101055, 0.0102324, 0.0103047", \
          "0.00962594, 0.0097445, 0.00993003, 0.010095, 0.010209", \
          "0.00970506, 0.00977624, 0.00992608, 0.0101057, 0.0102703", \
          "0.0104042, 0.0104097, 0.0104854, 0.0106314, 0.0108152");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 13.1376;
    cell_leakage_power : 3.28394;
    leakage_power () {
      when : "!A";
      value : 5.41667;
    }
    leakage_power () {
      when : "A";
      value : 1.15122;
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
      capacitance : 0.00193221;
      rise_capacitance : 0.00193221;
      fall_capacitance : 0.00193221;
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
          values ("0.103826, 0.113192, 0.133449, 0.17164, 0.269236", \
          "0.120732, 0.130102, 0.150333, 0.188486, 0.28612", \
          "0.159581, 0.168881, 0.188975, 0.227013, 0.324694", \
          "0.247161, 0.258209, 0.280389, 0.31973, 0.417666", \
          "0.378293, 0.393493, 0.422451, 0.467348, 0.567483");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0295891, 0.0379965, 0.0592703, 0.108096, 0.250328", \
          "0.0298132, 0.038027, 0.0592102, 0.108123, 0.250318", \
          "0.0300934, 0.0382825, 0.0594452, 0.108252, 0.25034", \
          "0.0389642, 0.0465597, 0.0658539, 0.111892, 0.251211", \
          "0.0559563, 0.0654795, 0.0846198, 0.125197, 0.256277");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.123983, 0.133008, 0.151761, 0.183759, 0.255346", \
          "0.139878, 0.14892, 0.167657, 0.19965, 0.271262", \
          "0.176747, 0.185713, 0.204352, 0.23636, 0.30808", \
          "0.263355, 0.273418, 0.293845, 0.327814, 0.401029", \
          "0.376967, 0.390104, 0.416014, 0.456604, 0.537226");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0273076, 0.0336359, 0.0485171, 0.0785201, 0.160424", \
          "0.0272097, 0.0337852, 0.0485052, 0.0785695, 0.160447", \
          "0.0273832, 0.0337832, 0.048641, 0.0786741, 0.16045", \
          "0.0336374, 0.0402545, 0.0546096, 0.0835442, 0.162729", \
          "0.0498185, 0.0573642, 0.0727204, 0.100983, 0.176402");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00945139, 0.00955475, 0.00979664, 0.010124, 0.0104261", \
          "0.00934338, 0.00944166, 0.00967104, 0.00998944, 0.0103026", \
          "0.00922424, 0.00929315, 0.009464, 0.00972848, 0.0100611", \
          "0.0093519, 0.0093531, 0.00940496, 0.00955088, 0.00983632", \
          "0.0101767, 0.0101009, 0.0100162, 0.00999664, 0.0101232");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0136035, 0.0137452, 0.0140725, 0.0144384, 0.0147405", \
          "0.0135144, 0.0136454, 0.013959, 0.0143288, 0.0146393", \
          "0.0133959, 0.0135126, 0.0137645, 0.0141106, 0.0144673", \
          "0.0135148, 0.0135349, 0.0136682, 0.0139361, 0.0143237", \
          "0.0144925, 0.0143655, 0.0142902, 0.0143814, 0.0146743");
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
    cell_leakage_power : 1.4442;
    leakage_power () {
      when : "!A";
      value : 0.00932106;
    }
    leakage_power () {
      when : "A";
      value : 2.87908;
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
      capacitance : 0.00265311;
      rise_capacitance : 0.00265311;
      fall_capacitance : 0.00265311;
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
          values ("0.0336497, 0.0458787, 0.0770899, 0.145878, 0.33577", \
          "0.0492472, 0.0612981, 0.0924577, 0.161576, 0.351806", \
          "0.0714693, 0.0915908, 0.12894, 0.197678, 0.388035", \
          "0.100924, 0.135765, 0.201515, 0.297895, 0.490062", \
          "0.130503, 0.184198, 0.29082, 0.45312, 0.730951");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0267755, 0.0438054, 0.0890501, 0.191052, 0.474333", \
          "0.0320444, 0.0457018, 0.0890919, 0.191048, 0.474329", \
          "0.0542609, 0.0680185, 0.0999611, 0.191709, 0.474333", \
          "0.0964515, 0.120092, 0.163484, 0.234531, 0.478782", \
          "0.163643, 0.203615, 0.278641, 0.385925, 0.587191");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0272437, 0.0355677, 0.0567831, 0.103597, 0.232988", \
          "0.0423484, 0.0518576, 0.0733097, 0.120416, 0.250011", \
          "0.0639269, 0.0798737, 0.110014, 0.158555, 0.288307", \
          "0.0987337, 0.125908, 0.1777, 0.25518, 0.39549", \
          "0.146446, 0.190316, 0.274795, 0.402622, 0.625805");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.016609, 0.0267771, 0.0544789, 0.11693, 0.290569", \
          "0.0217937, 0.0295332, 0.0546039, 0.116928, 0.290561", \
          "0.03781, 0.0477464, 0.0678341, 0.11981, 0.290565", \
          "0.0705678, 0.0869173, 0.118127, 0.167098, 0.302964", \
          "0.131344, 0.157455, 0.20713, 0.282866, 0.421944");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00664627, 0.00678502, 0.0069328, 0.00702064, 0.00706864", \
          "0.00647222, 0.00657189, 0.00674336, 0.0069056, 0.00702336", \
          "0.00652877, 0.00654555, 0.00661808, 0.00675952, 0.00692896", \
          "0.00704634, 0.00696349, 0.00685936, 0.00680496, 0.00685856", \
          "0.00869914, 0.00846581, 0.00810352, 0.0077024, 0.00730864");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.000661581, -0.000520952, -0.000388739, -0.000319606, -0.000285085", \
          "-0.000936917, -0.000784666, -0.000576312, -0.000426269, -0.000334", \
          "-0.00105619, -0.000970326, -0.000791085, -0.000585494, -0.000415534", \
          "-0.000759629, -0.000819384, -0.0008272, -0.00072513, -0.000536562", \
          "0.00067677, 0.000361886, -4.7047e-05, -0.000336426, -0.000441298");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 2.92136;
    leakage_power () {
      when : "!A";
      value : 0.0157567;
    }
    leakage_power () {
      when : "A";
      value : 5.82696;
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
      capacitance : 0.00519966;
      rise_capacitance : 0.00519966;
      fall_capacitance : 0.00519966;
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
          values ("0.0275024, 0.0338492, 0.0501963, 0.0854936, 0.181883", \
          "0.0414063, 0.049321, 0.0655413, 0.100883, 0.197634", \
          "0.0578279, 0.0711685, 0.0973047, 0.137137, 0.233655", \
          "0.0776428, 0.100033, 0.145281, 0.214895, 0.336028", \
          "0.0956708, 0.128927, 0.198903, 0.312562, 0.516395");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0180717, 0.0267711, 0.0500174, 0.102339, 0.24758", \
          "0.0264566, 0.0321668, 0.0514838, 0.102319, 0.247576", \
          "0.045179, 0.0541544, 0.0721381, 0.11108, 0.247584", \
          "0.0797207, 0.0957893, 0.126758, 0.173633, 0.278694", \
          "0.136861, 0.162207, 0.214321, 0.294065, 0.430666");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0229391, 0.0273612, 0.0383522, 0.0621152, 0.127141", \
          "0.0360419, 0.0423356, 0.0546895, 0.0786939, 0.144006", \
          "0.0532206, 0.0635991, 0.084282, 0.116179, 0.182192", \
          "0.0802174, 0.0978094, 0.133125, 0.188012, 0.285289", \
          "0.116554, 0.144694, 0.201681, 0.291393, 0.452125");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0109389, 0.0163197, 0.0300027, 0.0614394, 0.148797", \
          "0.0179677, 0.0216669, 0.0323794, 0.0614186, 0.148812", \
          "0.0310755, 0.0375493, 0.050476, 0.0730579, 0.149751", \
          "0.059552, 0.0701615, 0.0913164, 0.124602, 0.18879", \
          "0.113648, 0.130672, 0.164509, 0.217118, 0.313222");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0111989, 0.0114344, 0.011772, 0.012037, 0.0122051", \
          "0.0110111, 0.0111074, 0.0113606, 0.0116971, 0.0120296", \
          "0.0112351, 0.0112338, 0.0112797, 0.0114422, 0.0117718", \
          "0.0124159, 0.0122798, 0.0120686, 0.0118674, 0.0117845", \
          "0.0159494, 0.0155987, 0.0149997, 0.0142597, 0.0133445");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.00275907, -0.00246634, -0.00214115, -0.00192211, -0.00179846", \
          "-0.00318458, -0.00300475, -0.00262355, -0.00224693, -0.00196147", \
          "-0.00329154, -0.00322125, -0.00300154, -0.00264038, -0.0022127", \
          "-0.00245842, -0.00260491, -0.0027527, -0.00274218, -0.00247525", \
          "0.000789472, 0.000298378, -0.000505534, -0.00130399, -0.00188096");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 11.2608;
    cell_leakage_power : 2.20965;
    leakage_power () {
      when : "!A";
      value : 0.0315115;
    }
    leakage_power () {
      when : "A";
      value : 4.38779;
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
      capacitance : 0.0104223;
      rise_capacitance : 0.0104223;
      fall_capacitance : 0.0104223;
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
          values ("0.0281081, 0.031525, 0.0401153, 0.0586176, 0.108363", \
          "0.0416662, 0.0460674, 0.0554375, 0.0737662, 0.123717", \
          "0.0573562, 0.0647491, 0.0808854, 0.107607, 0.159681", \
          "0.0760002, 0.0882336, 0.115591, 0.162097, 0.248342", \
          "0.0927293, 0.110674, 0.151765, 0.2247, 0.367132");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0174275, 0.0217411, 0.0334912, 0.0599722, 0.133695", \
          "0.0258982, 0.02856, 0.0372202, 0.0606042, 0.133663", \
          "0.0439504, 0.0489228, 0.0600544, 0.0785012, 0.138215", \
          "0.0776492, 0.086518, 0.105731, 0.137127, 0.195705", \
          "0.133572, 0.147292, 0.178506, 0.232102, 0.330033");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0240233, 0.0264718, 0.032369, 0.0449237, 0.0786254", \
          "0.0368936, 0.0403213, 0.0479535, 0.0610842, 0.0951094", \
          "0.053563, 0.0592839, 0.0719344, 0.0931859, 0.133029", \
          "0.0796961, 0.089374, 0.110772, 0.147112, 0.215525", \
          "0.114704, 0.130101, 0.164437, 0.223226, 0.33531");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0109681, 0.0133483, 0.020514, 0.0368791, 0.0822962", \
          "0.0174529, 0.0195345, 0.0248177, 0.0382582, 0.0823518", \
          "0.0302527, 0.034001, 0.0418619, 0.0556677, 0.0897737", \
          "0.0582069, 0.0641116, 0.0770378, 0.099019, 0.141815", \
          "0.111506, 0.120924, 0.141582, 0.176424, 0.242813");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0222938, 0.0225771, 0.0230835, 0.0236613, 0.0241466", \
          "0.021983, 0.0220816, 0.0223654, 0.022885, 0.0236066", \
          "0.0224722, 0.022456, 0.0224806, 0.0226194, 0.0230786", \
          "0.0248771, 0.0247141, 0.0244078, 0.0240214, 0.0236429", \
          "0.0319946, 0.0315877, 0.0307754, 0.0296166, 0.0279355");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.00549259, -0.00511862, -0.00456522, -0.00399114, -0.00356378", \
          "-0.00631976, -0.00613221, -0.0056436, -0.0048991, -0.0041037", \
          "-0.00648717, -0.00642259, -0.00620123, -0.00571269, -0.00484275", \
          "-0.00475187, -0.00493464, -0.00522214, -0.00541552, -0.00523234", \
          "0.0018152, 0.00126009, 0.000149763, -0.00132327, -0.00292067");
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

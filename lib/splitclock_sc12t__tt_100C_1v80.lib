library (splitclock_sc12t__tt_100C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.8;
  operating_conditions ("tt_100C_1.80V") {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_100C_1.80V";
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
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.01, 0.04, 0.12, 0.35, 1");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.01, 0.04, 0.12, 0.35, 1");
  }
  cell (splitclock_sc12t__buf_1) {
    area : 7.5072;
    cell_leakage_power : 0.0344101;
    leakage_power () {
      when : "!A";
      value : 0.0298355;
    }
    leakage_power () {
      when : "A";
      value : 0.0389846;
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
      capacitance : 0.00207338;
      rise_capacitance : 0.00212703;
      fall_capacitance : 0.00201973;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.137703;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0700462, 0.0997241, 0.175399, 0.393354, 1.00791", \
          "0.0801508, 0.1099, 0.186022, 0.403441, 1.01738", \
          "0.110069, 0.140242, 0.216674, 0.434798, 1.05014", \
          "0.148965, 0.180673, 0.257363, 0.475796, 1.09034", \
          "0.17145, 0.210384, 0.289174, 0.507012, 1.12233");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0363976, 0.0765108, 0.186317, 0.503511, 1.3999", \
          "0.0364243, 0.0765223, 0.186316, 0.5035, 1.39993", \
          "0.0381922, 0.0773288, 0.186375, 0.503453, 1.40004", \
          "0.045576, 0.0811586, 0.187629, 0.504036, 1.39982", \
          "0.0649526, 0.0962688, 0.193236, 0.505356, 1.40095");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0831168, 0.103381, 0.146781, 0.263393, 0.591202", \
          "0.0942225, 0.114541, 0.158146, 0.273921, 0.601311", \
          "0.137943, 0.158553, 0.202526, 0.318914, 0.643993", \
          "0.226646, 0.251591, 0.299453, 0.418081, 0.745757", \
          "0.373962, 0.406645, 0.462776, 0.584985, 0.913071");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0261333, 0.0457233, 0.0970115, 0.25087, 0.693479", \
          "0.026155, 0.0457001, 0.0969671, 0.250954, 0.69366", \
          "0.0274069, 0.0463984, 0.0972795, 0.250909, 0.693161", \
          "0.0380615, 0.0562478, 0.103934, 0.253422, 0.693775", \
          "0.0565589, 0.0760681, 0.119909, 0.259806, 0.696264");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.00674116, 0.00686344, 0.00691002, 0.00665208, 0.0068472", \
          "0.00653375, 0.00666898, 0.00669384, 0.00669456, 0.006732", \
          "0.00631928, 0.00644, 0.00656514, 0.00678456, 0.006471", \
          "0.00704191, 0.00707591, 0.00716454, 0.00725022, 0.0072756", \
          "0.0105794, 0.0103948, 0.0102429, 0.0101923, 0.0101628");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0126215, 0.0127698, 0.0128236, 0.0127725, 0.0126925", \
          "0.0123985, 0.012561, 0.0126314, 0.0125708, 0.0123427", \
          "0.0122738, 0.0124363, 0.0125832, 0.0126191, 0.0125664", \
          "0.0131008, 0.0131707, 0.0133038, 0.013424, 0.0135322", \
          "0.0165469, 0.0164149, 0.0163865, 0.0164149, 0.0164538");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 9.3840;
    cell_leakage_power : 0.0502799;
    leakage_power () {
      when : "!A";
      value : 0.0439502;
    }
    leakage_power () {
      when : "A";
      value : 0.0566095;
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
      capacitance : 0.00204518;
      rise_capacitance : 0.00211476;
      fall_capacitance : 0.00197561;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.274629;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0841606, 0.116088, 0.192554, 0.409402, 1.02224", \
          "0.0945009, 0.126425, 0.203153, 0.420067, 1.03214", \
          "0.130682, 0.162664, 0.239554, 0.456908, 1.07037", \
          "0.187553, 0.222912, 0.30065, 0.518249, 1.13097", \
          "0.236027, 0.281715, 0.364157, 0.580998, 1.19379");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0349338, 0.0741336, 0.18303, 0.501631, 1.40332", \
          "0.0349332, 0.0741466, 0.183029, 0.501718, 1.40328", \
          "0.0364225, 0.074771, 0.1831, 0.501644, 1.40314", \
          "0.0467109, 0.0814149, 0.185416, 0.50216, 1.40307", \
          "0.0683436, 0.101751, 0.194456, 0.503977, 1.40413");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.1102, 0.135262, 0.18303, 0.300609, 0.624442", \
          "0.121502, 0.146593, 0.194537, 0.311235, 0.634961", \
          "0.166391, 0.191401, 0.239516, 0.357176, 0.679502", \
          "0.277533, 0.30703, 0.359178, 0.478855, 0.802644", \
          "0.457428, 0.49629, 0.560199, 0.68731, 1.0121");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0302753, 0.0508591, 0.100993, 0.250146, 0.688033", \
          "0.0302849, 0.0508381, 0.101052, 0.250396, 0.68807", \
          "0.0304651, 0.051027, 0.101185, 0.250165, 0.688385", \
          "0.0417604, 0.0615341, 0.108454, 0.252891, 0.688334", \
          "0.0633992, 0.087153, 0.131594, 0.265095, 0.691998");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0119793, 0.0123563, 0.0126371, 0.0128358, 0.0127674", \
          "0.0118417, 0.0122085, 0.0124922, 0.0124182, 0.0126108", \
          "0.0116415, 0.011876, 0.0122006, 0.0123912, 0.0122202", \
          "0.0124031, 0.012389, 0.0125514, 0.0127944, 0.0133092", \
          "0.016184, 0.015761, 0.0154935, 0.0154818, 0.0155844");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.017942, 0.0183172, 0.0186079, 0.0186608, 0.0184743", \
          "0.0177605, 0.0181395, 0.0184361, 0.018578, 0.0183402", \
          "0.0175784, 0.0178827, 0.018248, 0.0184241, 0.0184226", \
          "0.0185364, 0.0185038, 0.018736, 0.0190174, 0.0192802", \
          "0.0226084, 0.0219521, 0.0217319, 0.0218093, 0.0219393");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 5.6304;
    cell_leakage_power : 1.09678e-06;
    leakage_power () {
      value : 1.09678e-06;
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
    area : 11.2608;
    dont_use : true;
    cell_leakage_power : 2.17638e-06;
    leakage_power () {
      value : 2.17638e-06;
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
  }
  cell (splitclock_sc12t__decap_8) {
    area : 15.0144;
    dont_use : true;
    cell_leakage_power : 7.02407e-06;
    leakage_power () {
      value : 7.02407e-06;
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
    cell_leakage_power : 0.020083;
    leakage_power () {
      when : "!A";
      value : 0.0209047;
    }
    leakage_power () {
      when : "A";
      value : 0.0192613;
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
      capacitance : 0.00247427;
      rise_capacitance : 0.00255081;
      fall_capacitance : 0.00239774;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.140555;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0347536, 0.064173, 0.14015, 0.357812, 0.972542", \
          "0.0457737, 0.0752494, 0.15192, 0.369281, 0.984059", \
          "0.0822606, 0.120042, 0.196509, 0.414716, 1.02861", \
          "0.145841, 0.214961, 0.334011, 0.560311, 1.17452", \
          "0.264017, 0.37413, 0.57678, 0.942434, 1.59356");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0335064, 0.0748847, 0.185326, 0.502688, 1.39987", \
          "0.0338836, 0.0748823, 0.185312, 0.502773, 1.39987", \
          "0.0567164, 0.0870748, 0.185953, 0.502693, 1.39973", \
          "0.106517, 0.157926, 0.24561, 0.512097, 1.39984", \
          "0.195644, 0.281306, 0.434701, 0.701669, 1.43791");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0211644, 0.0365511, 0.0764186, 0.191223, 0.515761", \
          "0.0312302, 0.0470266, 0.0872972, 0.201799, 0.525557", \
          "0.0486528, 0.0779323, 0.127324, 0.242086, 0.565596", \
          "0.0605318, 0.114197, 0.206755, 0.368293, 0.694291", \
          "0.0371637, 0.128199, 0.287666, 0.572061, 1.04956");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0162931, 0.0365563, 0.0906003, 0.246023, 0.685262", \
          "0.0192216, 0.0369343, 0.0905879, 0.245945, 0.68532", \
          "0.0403703, 0.0597576, 0.100524, 0.246214, 0.684843", \
          "0.0845853, 0.118797, 0.178534, 0.295546, 0.686963", \
          "0.176672, 0.234752, 0.335316, 0.517408, 0.851633");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0085428, 0.00877291, 0.00885456, 0.00870156, 0.008613", \
          "0.00816817, 0.0084292, 0.0086922, 0.00879498, 0.0085212", \
          "0.00824276, 0.0082591, 0.00841284, 0.0086634, 0.008811", \
          "0.00963437, 0.00926694, 0.00890154, 0.00871308, 0.0087408", \
          "0.0148775, 0.0137756, 0.0124209, 0.0109046, 0.009738");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("-0.000613334, -0.000473296, -0.000400572, -0.000339552, -0.0003317", \
          "-0.000968058, -0.000703366, -0.000521204, -0.000421277, -0.000391873", \
          "-0.0011167, -0.000974542, -0.000732209, -0.000532004, -0.00043646", \
          "9.31635e-05, -0.000275756, -0.000501086, -0.000499435, -0.000428287", \
          "0.0053649, 0.00407637, 0.00250556, 0.00113232, 0.000339615");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.0359608;
    leakage_power () {
      when : "!A";
      value : 0.0385468;
    }
    leakage_power () {
      when : "A";
      value : 0.0333747;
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
      capacitance : 0.00475447;
      rise_capacitance : 0.00490202;
      fall_capacitance : 0.00460692;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.277643;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0306874, 0.0602131, 0.136002, 0.352991, 0.965933", \
          "0.041804, 0.0712595, 0.147767, 0.364467, 0.977465", \
          "0.0753755, 0.115558, 0.192284, 0.409829, 1.02197", \
          "0.133503, 0.206322, 0.328193, 0.555198, 1.16766", \
          "0.244846, 0.359864, 0.566069, 0.934372, 1.58591");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0280612, 0.0697312, 0.18086, 0.500327, 1.40302", \
          "0.0290105, 0.0697342, 0.180838, 0.500216, 1.40302", \
          "0.0518401, 0.0833001, 0.181745, 0.500308, 1.4029", \
          "0.0971161, 0.152132, 0.242885, 0.510251, 1.40299", \
          "0.181142, 0.270527, 0.428136, 0.700686, 1.44225");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0189842, 0.0343358, 0.073947, 0.187974, 0.510277", \
          "0.0285882, 0.0448016, 0.0848281, 0.198533, 0.520133", \
          "0.0432205, 0.0742837, 0.12482, 0.238806, 0.560129", \
          "0.0505834, 0.107317, 0.201872, 0.364441, 0.688742", \
          "0.0203558, 0.116308, 0.278935, 0.565047, 1.04261");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.013525, 0.0337814, 0.0878719, 0.243028, 0.682228", \
          "0.0172405, 0.0343744, 0.0878767, 0.243266, 0.682115", \
          "0.0369455, 0.0574952, 0.0983668, 0.243288, 0.681532", \
          "0.0784581, 0.114693, 0.175834, 0.293866, 0.684143", \
          "0.166291, 0.227796, 0.330328, 0.514046, 0.850611");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0146709, 0.0152273, 0.0154184, 0.0151452, 0.015003", \
          "0.0139657, 0.0145307, 0.015086, 0.0153018, 0.0148104", \
          "0.0142319, 0.0142367, 0.0145397, 0.0150426, 0.015354", \
          "0.0171728, 0.0163382, 0.0155558, 0.015156, 0.0152118", \
          "0.0279609, 0.0255173, 0.0226733, 0.0195732, 0.0172134");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("-0.00266024, -0.00231439, -0.00216189, -0.00203899, -0.00202334", \
          "-0.00339385, -0.00278719, -0.0023985, -0.00220266, -0.00214474", \
          "-0.00357185, -0.00330201, -0.002808, -0.00241184, -0.00222341", \
          "-0.000924507, -0.00179527, -0.00230562, -0.00232425, -0.00219857", \
          "0.0099506, 0.0071296, 0.00380963, 0.000977524, -0.000640116");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 9.3840;
    cell_leakage_power : 0.0719305;
    leakage_power () {
      when : "!A";
      value : 0.0771185;
    }
    leakage_power () {
      when : "A";
      value : 0.0667426;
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
      capacitance : 0.00938756;
      rise_capacitance : 0.00970733;
      fall_capacitance : 0.00906778;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.542226;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.031884, 0.061526, 0.137366, 0.354334, 0.967114", \
          "0.0429026, 0.0724627, 0.149051, 0.365763, 0.978615", \
          "0.0770892, 0.116716, 0.193351, 0.41095, 1.02297", \
          "0.136276, 0.207902, 0.329064, 0.555886, 1.16824", \
          "0.249169, 0.362172, 0.566639, 0.934059, 1.58548");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0294871, 0.0711264, 0.182124, 0.501253, 1.40308", \
          "0.0301761, 0.0711132, 0.18215, 0.50122, 1.40306", \
          "0.0531206, 0.0843526, 0.182925, 0.501225, 1.40296", \
          "0.0990521, 0.153367, 0.243904, 0.511148, 1.40303", \
          "0.183942, 0.271976, 0.428803, 0.701648, 1.44251");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0194993, 0.0348744, 0.0744027, 0.188068, 0.509271", \
          "0.0293005, 0.045354, 0.0853054, 0.198658, 0.519198", \
          "0.0445236, 0.0750747, 0.125231, 0.238869, 0.559124", \
          "0.0527898, 0.108498, 0.202271, 0.364243, 0.687546", \
          "0.0238737, 0.118042, 0.279125, 0.563927, 1.04046");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0141563, 0.0345378, 0.0886677, 0.243761, 0.682982", \
          "0.0176803, 0.0350341, 0.0886631, 0.244022, 0.682886", \
          "0.0377738, 0.0580386, 0.0990393, 0.244092, 0.68227", \
          "0.0799642, 0.115523, 0.17634, 0.294656, 0.684986", \
          "0.168694, 0.229095, 0.33079, 0.51419, 0.851957");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0304239, 0.0315716, 0.0319806, 0.0314586, 0.031149", \
          "0.0289603, 0.0301268, 0.0312822, 0.0317412, 0.030762", \
          "0.0294384, 0.0294764, 0.0301248, 0.0311796, 0.0318222", \
          "0.035245, 0.0336267, 0.0321012, 0.0313488, 0.0315018", \
          "0.0565912, 0.0518519, 0.04626, 0.0401292, 0.0354654");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("-0.0049547, -0.00424069, -0.00392171, -0.00366781, -0.00363478", \
          "-0.00645809, -0.00522421, -0.00441454, -0.00399227, -0.00385925", \
          "-0.0068902, -0.00631417, -0.00528388, -0.00444652, -0.00404703", \
          "-0.00172036, -0.00337698, -0.00434223, -0.00432254, -0.00402332", \
          "0.0197473, 0.0143105, 0.00781535, 0.00223276, -0.000942642");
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
  /* DSCRL cells are characterised at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 only */
}

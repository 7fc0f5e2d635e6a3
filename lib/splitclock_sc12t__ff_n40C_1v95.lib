library (splitclock_sc12t__ff_n40C_1v95) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.95;
  operating_conditions ("ff_-40C_1.95V") {
    process : 1.0;
    temperature : -40.0;
    voltage : 1.95;
  }
  default_operating_conditions : "ff_-40C_1.95V";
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
  voltage_map (VPWR, 1.95);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 2.09995;
    leakage_power () {
      when : "!A";
      value : 0.131917;
    }
    leakage_power () {
      when : "A";
      value : 4.06798;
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
      capacitance : 0.00209613;
      rise_capacitance : 0.00209613;
      fall_capacitance : 0.00209613;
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
          values ("0.0459679, 0.0557313, 0.0800879, 0.1333, 0.279466", \
          "0.0572004, 0.066868, 0.0910552, 0.144299, 0.290645", \
          "0.0700348, 0.0799923, 0.104159, 0.157383, 0.303796", \
          "0.0810856, 0.0926709, 0.117512, 0.170366, 0.316869", \
          "0.0728626, 0.0881879, 0.117933, 0.172137, 0.318898");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0198142, 0.0316745, 0.0653228, 0.142315, 0.356648", \
          "0.0202604, 0.0321397, 0.0654094, 0.142321, 0.35666", \
          "0.0228725, 0.0339014, 0.0662455, 0.142614, 0.356658", \
          "0.0295522, 0.0395384, 0.0688644, 0.143351, 0.357162", \
          "0.0408061, 0.0529355, 0.0799354, 0.148619, 0.359054");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.052201, 0.0587015, 0.0720507, 0.0968198, 0.160012", \
          "0.0671821, 0.0736353, 0.0870377, 0.111871, 0.175119", \
          "0.0937587, 0.101011, 0.115492, 0.141216, 0.204684", \
          "0.138066, 0.147159, 0.164565, 0.192664, 0.257715", \
          "0.210507, 0.221796, 0.243788, 0.277355, 0.345759");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0137223, 0.0190625, 0.0318293, 0.0597482, 0.140388", \
          "0.0142724, 0.0192274, 0.0318771, 0.0597381, 0.140407", \
          "0.0170744, 0.0222513, 0.0343048, 0.0613001, 0.140746", \
          "0.0232748, 0.0292611, 0.0412998, 0.0666382, 0.143646", \
          "0.0327196, 0.0395832, 0.0537244, 0.0780695, 0.149055");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00700323, 0.00721709, 0.0075428, 0.00780293, 0.00796087", \
          "0.00675082, 0.00687699, 0.00712998, 0.00741156, 0.00763991", \
          "0.00688167, 0.00693262, 0.00707889, 0.00732245, 0.00759779", \
          "0.00850085, 0.00844771, 0.00844974, 0.00856167, 0.00879918", \
          "0.014256, 0.014102, 0.0139094, 0.0137927, 0.0138362");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0141863, 0.0143562, 0.014599, 0.0147511, 0.0148342", \
          "0.0139946, 0.0141736, 0.0144166, 0.0146153, 0.01474", \
          "0.014369, 0.0144675, 0.0146788, 0.0149155, 0.0150936", \
          "0.0162993, 0.0162329, 0.0163503, 0.0165576, 0.0167756", \
          "0.0221344, 0.0217345, 0.0215582, 0.0216544, 0.021857");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 13.1376;
    cell_leakage_power : 1.1374;
    leakage_power () {
      when : "!A";
      value : 0.260024;
    }
    leakage_power () {
      when : "A";
      value : 2.01477;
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
      capacitance : 0.00209137;
      rise_capacitance : 0.00209137;
      fall_capacitance : 0.00209137;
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
          values ("0.0525198, 0.0585168, 0.0722892, 0.100269, 0.175195", \
          "0.0653224, 0.0712669, 0.0848911, 0.112699, 0.187632", \
          "0.0843409, 0.0908248, 0.104885, 0.132736, 0.207465", \
          "0.104152, 0.112245, 0.128505, 0.157204, 0.231609", \
          "0.108656, 0.118582, 0.139464, 0.173083, 0.248575");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0172209, 0.0232785, 0.0393943, 0.0777361, 0.187513", \
          "0.0173676, 0.0234226, 0.0395062, 0.0777541, 0.18753", \
          "0.0208583, 0.0263741, 0.0415909, 0.0786743, 0.187655", \
          "0.0275014, 0.0337646, 0.0480815, 0.0820626, 0.18857", \
          "0.0373712, 0.0456612, 0.0626361, 0.0940153, 0.192788");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0660649, 0.0709909, 0.0811495, 0.0980649, 0.134498", \
          "0.0809691, 0.085873, 0.0960128, 0.112934, 0.149394", \
          "0.113138, 0.118277, 0.128841, 0.146142, 0.182895", \
          "0.169336, 0.175635, 0.18855, 0.209192, 0.249302", \
          "0.25445, 0.262132, 0.277965, 0.303662, 0.351052");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0149694, 0.0185266, 0.0262679, 0.0412136, 0.0803128", \
          "0.0149848, 0.0186979, 0.0263229, 0.0412029, 0.0803293", \
          "0.0171623, 0.0203262, 0.0280549, 0.042381, 0.0808214", \
          "0.0248185, 0.0284565, 0.0367078, 0.0511098, 0.0871745", \
          "0.0357751, 0.0401393, 0.0496954, 0.0661955, 0.100991");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0131097, 0.0132647, 0.01361, 0.0141547, 0.0147258", \
          "0.0130079, 0.013081, 0.0133222, 0.0137557, 0.0143452", \
          "0.013394, 0.0133624, 0.0133879, 0.0135897, 0.0140747", \
          "0.0152115, 0.0150569, 0.0148401, 0.014718, 0.0148678", \
          "0.0214841, 0.0210933, 0.0205707, 0.0200359, 0.0196076");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0202586, 0.0202441, 0.0205922, 0.0210419, 0.021404", \
          "0.0200971, 0.0201193, 0.02038, 0.0208046, 0.0212203", \
          "0.0205341, 0.0203473, 0.0204768, 0.0208305, 0.021301", \
          "0.0233319, 0.0227198, 0.0221978, 0.0222698, 0.0226518", \
          "0.0305278, 0.0295355, 0.0280521, 0.0272889, 0.0273374");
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
    cell_leakage_power : 0.411411;
    leakage_power () {
      when : "!A";
      value : 0.00380608;
    }
    leakage_power () {
      when : "A";
      value : 0.819016;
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
      capacitance : 0.00288456;
      rise_capacitance : 0.00288456;
      fall_capacitance : 0.00288456;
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
          values ("0.0245782, 0.0338186, 0.0580401, 0.111295, 0.257547", \
          "0.0363698, 0.0477473, 0.0713973, 0.124326, 0.270786", \
          "0.0515538, 0.0685344, 0.101942, 0.156257, 0.301671", \
          "0.0807991, 0.104357, 0.154402, 0.236279, 0.392097", \
          "0.138101, 0.168899, 0.235599, 0.352777, 0.584068");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0184331, 0.0311001, 0.0653447, 0.14248, 0.356818", \
          "0.0284604, 0.0373717, 0.0666345, 0.142486, 0.356818", \
          "0.0438557, 0.0579765, 0.0849224, 0.148389, 0.356814", \
          "0.0730959, 0.0938016, 0.136838, 0.203896, 0.375811", \
          "0.135339, 0.159209, 0.216958, 0.319308, 0.509394");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0149301, 0.0192727, 0.0295114, 0.052138, 0.114613", \
          "0.0195621, 0.0272524, 0.0417578, 0.0652141, 0.127676", \
          "0.0209772, 0.0327415, 0.0556613, 0.0909861, 0.15742", \
          "0.0122371, 0.030577, 0.0664692, 0.123118, 0.227098", \
          "-0.0260052, 0.00136029, 0.0557753, 0.141781, 0.302328");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00917952, 0.0135664, 0.0256161, 0.0554361, 0.138347", \
          "0.0168832, 0.0220423, 0.0322211, 0.0571155, 0.138354", \
          "0.029272, 0.0368712, 0.0522552, 0.0765068, 0.143432", \
          "0.0574224, 0.0687305, 0.0915028, 0.129051, 0.199864", \
          "0.118068, 0.133356, 0.165844, 0.21947, 0.325319");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.00911237, 0.00931492, 0.00964568, 0.00993155, 0.0101256", \
          "0.00929627, 0.00929074, 0.00939744, 0.00963515, 0.0099411", \
          "0.0102706, 0.0101104, 0.00989625, 0.00977282, 0.00985023", \
          "0.0137285, 0.0132528, 0.0125496, 0.0117517, 0.0109003", \
          "0.0231863, 0.0221304, 0.0204857, 0.0185894, 0.0160653");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.0015736, -0.00140055, -0.00116665, -0.0010311, -0.00095705", \
          "-0.0018606, -0.00173024, -0.00146657, -0.00121933, -0.0010503", \
          "-0.00142709, -0.00162619, -0.00161383, -0.00141118, -0.00117261", \
          "0.00175304, 0.00085817, -0.000392141, -0.00105793, -0.00113564", \
          "0.0111801, 0.00955482, 0.00657879, 0.00300579, 0.000359588");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.618674;
    leakage_power () {
      when : "!A";
      value : 0.00761602;
    }
    leakage_power () {
      when : "A";
      value : 1.22973;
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
      capacitance : 0.0055021;
      rise_capacitance : 0.0055021;
      fall_capacitance : 0.0055021;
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
          values ("0.0207936, 0.0255529, 0.0379812, 0.0654687, 0.140272", \
          "0.0301143, 0.0373535, 0.0519181, 0.0786686, 0.1533", \
          "0.042351, 0.0527341, 0.0746014, 0.110183, 0.184711", \
          "0.0684639, 0.082258, 0.112891, 0.166733, 0.271438", \
          "0.122262, 0.140016, 0.180098, 0.252382, 0.40483");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0135161, 0.0193547, 0.036681, 0.0765146, 0.187009", \
          "0.0232173, 0.0290201, 0.0418657, 0.0772115, 0.187014", \
          "0.0356869, 0.0446551, 0.0630458, 0.0934649, 0.189572", \
          "0.0622453, 0.0738896, 0.101081, 0.147529, 0.236699", \
          "0.123927, 0.136188, 0.167998, 0.231837, 0.364487");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0129421, 0.0156345, 0.0212122, 0.0326911, 0.0641716", \
          "0.015467, 0.0203191, 0.0300697, 0.0453506, 0.0772225", \
          "0.0144735, 0.0218484, 0.0369079, 0.0611545, 0.105691", \
          "0.00171598, 0.0132092, 0.0367334, 0.0748178, 0.146746", \
          "-0.0416506, -0.0249611, 0.0102482, 0.0680325, 0.177413");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0077432, 0.00915057, 0.0150391, 0.029394, 0.0713786", \
          "0.0137616, 0.0172141, 0.0238023, 0.0350857, 0.0720389", \
          "0.024757, 0.0295494, 0.0394768, 0.0558209, 0.0879394", \
          "0.0510027, 0.0579544, 0.0724705, 0.0968084, 0.144992", \
          "0.110636, 0.11894, 0.138812, 0.173553, 0.242571");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0156819, 0.015904, 0.016403, 0.0170169, 0.0175654", \
          "0.0162882, 0.0162556, 0.0162614, 0.0165124, 0.0170678", \
          "0.0184523, 0.0181878, 0.0177875, 0.0173815, 0.0171898", \
          "0.0258008, 0.0250589, 0.0238778, 0.0224611, 0.0206248", \
          "0.0453118, 0.0438691, 0.0412238, 0.0379181, 0.0334306");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.00477292, -0.00453225, -0.0041012, -0.00372922, -0.00349606", \
          "-0.0052275, -0.00510019, -0.00472423, -0.00424024, -0.00378078", \
          "-0.00372462, -0.00419704, -0.00463675, -0.00453293, -0.00408833", \
          "0.00335441, 0.00210908, -0.000120418, -0.0024787, -0.00360282", \
          "0.0228464, 0.0208498, 0.0167063, 0.0105876, 0.00267427");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 11.2608;
    cell_leakage_power : 0.564718;
    leakage_power () {
      when : "!A";
      value : 0.0152279;
    }
    leakage_power () {
      when : "A";
      value : 1.11421;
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
      capacitance : 0.0108118;
      rise_capacitance : 0.0108118;
      fall_capacitance : 0.0108118;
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
          values ("0.0215268, 0.0239739, 0.0305418, 0.0448143, 0.0835102", \
          "0.0306022, 0.0345821, 0.0434094, 0.0584726, 0.0965593", \
          "0.0425736, 0.0481647, 0.0610665, 0.0839159, 0.12896", \
          "0.0684389, 0.0758016, 0.0931947, 0.12591, 0.195143", \
          "0.121806, 0.13122, 0.153871, 0.196849, 0.291577");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0127285, 0.0157741, 0.0242429, 0.0443237, 0.100406", \
          "0.0224878, 0.0256186, 0.0323261, 0.048037, 0.100468", \
          "0.0346509, 0.0393481, 0.0505117, 0.0694639, 0.112256", \
          "0.0612598, 0.0672278, 0.08231, 0.111402, 0.169936", \
          "0.123234, 0.129436, 0.145998, 0.181518, 0.26589");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0141731, 0.0158146, 0.0190708, 0.0254221, 0.0420612", \
          "0.0167974, 0.019461, 0.0254212, 0.0355301, 0.0549542", \
          "0.0156626, 0.0197182, 0.0287951, 0.0445787, 0.0753934", \
          "0.0027209, 0.00905319, 0.0232081, 0.0478309, 0.0964988", \
          "-0.0407818, -0.0317009, -0.0108059, 0.0262769, 0.100112");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0071952, 0.00828003, 0.0115333, 0.0186202, 0.040736", \
          "0.0136985, 0.0154264, 0.0196726, 0.0267148, 0.0442625", \
          "0.0241028, 0.026862, 0.0328957, 0.0435693, 0.0652269", \
          "0.0503659, 0.054096, 0.0628017, 0.0782685, 0.110251", \
          "0.109904, 0.11419, 0.125411, 0.147049, 0.1923");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("0.0312437, 0.0314593, 0.0321007, 0.0330687, 0.0342896", \
          "0.0325677, 0.0325365, 0.0324375, 0.0326256, 0.0333737", \
          "0.0369342, 0.0365933, 0.0360101, 0.0352843, 0.0345433", \
          "0.0516296, 0.050746, 0.0490661, 0.0468057, 0.0435611", \
          "0.0902803, 0.0886977, 0.085279, 0.0801273, 0.0725225");
        }
        fall_power (power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
          values ("-0.0095392, -0.00924787, -0.0086408, -0.00768269, -0.00694186", \
          "-0.0102507, -0.0101482, -0.00983128, -0.0089581, -0.00782611", \
          "-0.00718782, -0.0077642, -0.00867046, -0.00911693, -0.00854108", \
          "0.00689949, 0.00554777, 0.00267602, -0.00149251, -0.00587672", \
          "0.045389, 0.043284, 0.0384294, 0.0301029, 0.0159419");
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

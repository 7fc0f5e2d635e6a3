library (splitclock_sc12t__ss_n40C_1v60) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.6;
  operating_conditions ("ss_-40C_1.60V") {
    process : 1.0;
    temperature : -40.0;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_-40C_1.60V";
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
    cell_leakage_power : 0.00559725;
    leakage_power () {
      when : "!A";
      value : 0.00553034;
    }
    leakage_power () {
      when : "A";
      value : 0.00566416;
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
      capacitance : 0.00187633;
      rise_capacitance : 0.00195456;
      fall_capacitance : 0.00179811;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.0714446;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.114281, 0.173277, 0.327682, 0.771308, 2.02881", \
          "0.128326, 0.187485, 0.342378, 0.785784, 2.04232", \
          "0.179774, 0.239023, 0.394674, 0.839379, 2.09376", \
          "0.30168, 0.361305, 0.517341, 0.963099, 2.22113", \
          "0.535656, 0.596069, 0.75183, 1.19808, 2.45611");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0654591, 0.143797, 0.353809, 0.957721, 2.66437", \
          "0.0654643, 0.143799, 0.353802, 0.957712, 2.66437", \
          "0.065528, 0.143806, 0.353806, 0.957746, 2.6644", \
          "0.0678003, 0.145089, 0.354263, 0.957747, 2.66445", \
          "0.0755772, 0.148225, 0.355747, 0.958924, 2.66442");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.154982, 0.180229, 0.231845, 0.366052, 0.73916", \
          "0.171013, 0.196358, 0.248398, 0.380979, 0.752583", \
          "0.234909, 0.260284, 0.312565, 0.446217, 0.818144", \
          "0.443055, 0.468687, 0.521301, 0.65537, 1.02688", \
          "0.952867, 0.986277, 1.04583, 1.18327, 1.55719");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0348144, 0.0568129, 0.112549, 0.279674, 0.766948", \
          "0.0348029, 0.0567758, 0.112535, 0.279509, 0.766767", \
          "0.0348713, 0.0568049, 0.112516, 0.279561, 0.766948", \
          "0.035926, 0.0574384, 0.112629, 0.279529, 0.766616", \
          "0.0548571, 0.0753844, 0.125436, 0.284518, 0.767321");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.00519374, 0.00524661, 0.00521696, 0.00512816, 0.00512", \
          "0.00513859, 0.00520456, 0.00521296, 0.00507136, 0.0050848", \
          "0.00495786, 0.00503162, 0.00510464, 0.00508448, 0.0049024", \
          "0.00476046, 0.0048284, 0.00490816, 0.00496048, 0.0048032", \
          "0.00462062, 0.00468005, 0.0047544, 0.00483472, 0.0048768");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.00948123, 0.00956349, 0.00958781, 0.00956813, 0.00947013", \
          "0.00937654, 0.00947307, 0.00949232, 0.00949331, 0.00931229", \
          "0.00924106, 0.00934672, 0.00939256, 0.00936781, 0.00919363", \
          "0.00907701, 0.00918888, 0.00929002, 0.0093248, 0.00929373", \
          "0.00894261, 0.00903936, 0.00916461, 0.0092628, 0.00931459");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 9.3840;
    cell_leakage_power : 0.00835034;
    leakage_power () {
      when : "!A";
      value : 0.00850203;
    }
    leakage_power () {
      when : "A";
      value : 0.00819866;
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
      capacitance : 0.00184263;
      rise_capacitance : 0.00189495;
      fall_capacitance : 0.00179031;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.144336;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.132636, 0.192752, 0.347172, 0.788745, 2.0376", \
          "0.146849, 0.206998, 0.36173, 0.802363, 2.0509", \
          "0.199284, 0.259262, 0.414341, 0.856806, 2.10488", \
          "0.341486, 0.402172, 0.557304, 1.00028, 2.2488", \
          "0.61594, 0.679383, 0.834673, 1.27778, 2.52725");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0574718, 0.134328, 0.343078, 0.944699, 2.64484", \
          "0.0574739, 0.134328, 0.343058, 0.944707, 2.64484", \
          "0.0575312, 0.134345, 0.343077, 0.944677, 2.64487", \
          "0.060701, 0.135837, 0.343314, 0.944688, 2.64479", \
          "0.0729614, 0.142148, 0.345757, 0.94587, 2.64486");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.214299, 0.246495, 0.304822, 0.442125, 0.81104", \
          "0.230747, 0.263026, 0.321796, 0.457555, 0.823802", \
          "0.29453, 0.326767, 0.385723, 0.522451, 0.889048", \
          "0.502981, 0.535185, 0.594323, 0.731668, 1.10109", \
          "1.05842, 1.09758, 1.16249, 1.30272, 1.67176");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0427845, 0.0661801, 0.121216, 0.281631, 0.759128", \
          "0.0427853, 0.0661639, 0.121214, 0.281803, 0.759157", \
          "0.0428006, 0.066182, 0.121187, 0.281789, 0.759169", \
          "0.0431402, 0.066506, 0.121358, 0.281803, 0.759396", \
          "0.0601877, 0.0821715, 0.132645, 0.285806, 0.759286");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0089611, 0.00917136, 0.0092888, 0.009424, 0.00932", \
          "0.00892842, 0.00914384, 0.0092752, 0.0092464, 0.0092688", \
          "0.00877069, 0.0089528, 0.0091256, 0.0091696, 0.0091184", \
          "0.00851864, 0.00867504, 0.00886064, 0.0090576, 0.0091216", \
          "0.00831802, 0.00844944, 0.00861264, 0.0088096, 0.008952");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0133021, 0.0135919, 0.0137578, 0.0138033, 0.013736", \
          "0.0132191, 0.0135222, 0.0136878, 0.013753, 0.0136642", \
          "0.0130893, 0.0133858, 0.0135759, 0.0136236, 0.0135668", \
          "0.0129018, 0.0131595, 0.0134012, 0.0135341, 0.0135159", \
          "0.0126946, 0.0129172, 0.0131708, 0.0134004, 0.0135187");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 5.6304;
    cell_leakage_power : 8.33362e-07;
    leakage_power () {
      value : 8.33362e-07;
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
    cell_leakage_power : 1.97482e-06;
    leakage_power () {
      value : 1.97482e-06;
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
    cell_leakage_power : 6.21238e-06;
    leakage_power () {
      value : 6.21238e-06;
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
    cell_leakage_power : 0.00276846;
    leakage_power () {
      when : "!A";
      value : 0.00256656;
    }
    leakage_power () {
      when : "A";
      value : 0.00297037;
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
      capacitance : 0.00222411;
      rise_capacitance : 0.00228019;
      fall_capacitance : 0.00216803;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.0727799;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0670014, 0.126489, 0.281693, 0.727838, 1.98731", \
          "0.0826106, 0.142597, 0.299032, 0.744158, 2.00094", \
          "0.147349, 0.206616, 0.363286, 0.810263, 2.06831", \
          "0.342787, 0.417084, 0.572704, 1.01968, 2.28006", \
          "0.789091, 0.939225, 1.17088, 1.6222, 2.88226");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0633909, 0.142367, 0.35307, 0.958895, 2.67089", \
          "0.0633927, 0.142372, 0.353066, 0.958861, 2.67087", \
          "0.0645233, 0.142368, 0.353075, 0.958815, 2.6709", \
          "0.108921, 0.162741, 0.353302, 0.958831, 2.67081", \
          "0.230941, 0.306619, 0.443683, 0.963688, 2.67084");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0237875, 0.0410372, 0.086306, 0.216844, 0.586163", \
          "0.0374313, 0.0548694, 0.100399, 0.230047, 0.598389", \
          "0.0757064, 0.103294, 0.151675, 0.282108, 0.649838", \
          "0.145768, 0.202086, 0.292562, 0.44603, 0.814312", \
          "0.255901, 0.370654, 0.545941, 0.829324, 1.28325");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0182139, 0.0404913, 0.100003, 0.271001, 0.753832", \
          "0.0191132, 0.0404942, 0.0999905, 0.271048, 0.753705", \
          "0.0375881, 0.0551792, 0.103204, 0.270985, 0.754221", \
          "0.0833621, 0.113959, 0.167106, 0.293123, 0.754282", \
          "0.188977, 0.239935, 0.328023, 0.487725, 0.83388");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.00640531, 0.00651504, 0.00658416, 0.00658432, 0.006376", \
          "0.00617118, 0.00633203, 0.00647632, 0.00657168, 0.0063136", \
          "0.00600198, 0.00610405, 0.00625904, 0.00643616, 0.006512", \
          "0.00591149, 0.00597355, 0.0060688, 0.00622672, 0.006368", \
          "0.00585491, 0.00589995, 0.0059616, 0.00605856, 0.006208");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("-0.000206752, -0.000185379, -0.000163363, -0.000136542, -0.000132424", \
          "-0.000323864, -0.000233166, -0.000192093, -0.00017333, -0.000183456", \
          "-0.000542219, -0.000384083, -0.000263738, -0.000199064, -0.000163286", \
          "-0.000729074, -0.000599432, -0.000427194, -0.000281998, -0.000209574", \
          "-0.000836363, -0.000754995, -0.000625786, -0.00044155, -0.00028972");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.0055243;
    leakage_power () {
      when : "!A";
      value : 0.00510869;
    }
    leakage_power () {
      when : "A";
      value : 0.00593992;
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
      capacitance : 0.00424145;
      rise_capacitance : 0.00436121;
      fall_capacitance : 0.00412169;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.145902;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0582567, 0.117591, 0.271733, 0.714721, 1.96536", \
          "0.0738792, 0.133656, 0.289073, 0.73108, 1.97901", \
          "0.138806, 0.197718, 0.353339, 0.797206, 2.04637", \
          "0.327866, 0.407745, 0.562741, 1.0066, 2.25814", \
          "0.757816, 0.920399, 1.1589, 1.60897, 2.86021");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0519889, 0.130622, 0.340363, 0.943422, 2.64755", \
          "0.0519912, 0.130618, 0.340368, 0.943402, 2.64744", \
          "0.0542757, 0.130625, 0.340355, 0.943354, 2.64754", \
          "0.10037, 0.15392, 0.340847, 0.943375, 2.64754", \
          "0.215952, 0.297023, 0.43534, 0.948982, 2.64758");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0212779, 0.0384295, 0.0833474, 0.212954, 0.579548", \
          "0.0349084, 0.0522601, 0.0974641, 0.226151, 0.591807", \
          "0.0702678, 0.0997672, 0.148728, 0.278214, 0.643188", \
          "0.134245, 0.194873, 0.287732, 0.44209, 0.807626", \
          "0.231304, 0.356141, 0.536642, 0.822394, 1.27642");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0149919, 0.0372277, 0.0964562, 0.266968, 0.747887", \
          "0.0163622, 0.0372071, 0.096529, 0.26696, 0.747939", \
          "0.0343085, 0.0530402, 0.100107, 0.266963, 0.74796", \
          "0.0775212, 0.110082, 0.164558, 0.289936, 0.748132", \
          "0.179321, 0.233459, 0.323356, 0.484246, 0.82947");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.010868, 0.0111334, 0.0112776, 0.0112768, 0.0109088", \
          "0.0104028, 0.010761, 0.0110648, 0.0112544, 0.0107824", \
          "0.0100959, 0.0103165, 0.0106368, 0.010992, 0.0111552", \
          "0.00992861, 0.0100654, 0.0102619, 0.0105792, 0.010872", \
          "0.00982302, 0.00992208, 0.0100507, 0.0102464, 0.0105472");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("-0.001507, -0.00143909, -0.00140296, -0.00135039, -0.00134244", \
          "-0.00178011, -0.00154975, -0.00145677, -0.0014219, -0.001441", \
          "-0.00222811, -0.00186232, -0.00160301, -0.00147057, -0.00139751", \
          "-0.0025712, -0.0022895, -0.00192979, -0.00163502, -0.00149079", \
          "-0.00276534, -0.00258926, -0.00232227, -0.00195035, -0.00164845");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 9.3840;
    cell_leakage_power : 0.0110598;
    leakage_power () {
      when : "!A";
      value : 0.0102407;
    }
    leakage_power () {
      when : "A";
      value : 0.011879;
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
      capacitance : 0.00835831;
      rise_capacitance : 0.00861162;
      fall_capacitance : 0.008105;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.285498;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0607361, 0.120126, 0.274067, 0.716186, 1.9643", \
          "0.0762264, 0.136064, 0.291319, 0.732502, 1.97797", \
          "0.140938, 0.199871, 0.355332, 0.79845, 2.04517", \
          "0.331207, 0.409634, 0.564275, 1.00738, 2.25653", \
          "0.763697, 0.922873, 1.15965, 1.60877, 2.85759");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0544701, 0.13279, 0.341769, 0.942636, 2.64064", \
          "0.0544511, 0.13279, 0.341764, 0.942618, 2.64057", \
          "0.0562865, 0.132775, 0.341773, 0.942569, 2.64064", \
          "0.101958, 0.155409, 0.342172, 0.942585, 2.64053", \
          "0.218517, 0.298306, 0.436314, 0.948234, 2.64064");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0218829, 0.0390984, 0.0840101, 0.213497, 0.579696", \
          "0.035605, 0.0529869, 0.0982044, 0.226795, 0.592039", \
          "0.0717063, 0.100685, 0.149393, 0.278782, 0.643369", \
          "0.136901, 0.196317, 0.288452, 0.442411, 0.807582", \
          "0.236027, 0.358103, 0.53707, 0.822012, 1.2757");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0157317, 0.0381053, 0.0974837, 0.268033, 0.749154", \
          "0.0169519, 0.0380585, 0.0974792, 0.26804, 0.749209", \
          "0.0350685, 0.0535783, 0.100953, 0.268025, 0.749325", \
          "0.0788782, 0.110912, 0.165191, 0.290916, 0.749477", \
          "0.181492, 0.234771, 0.324166, 0.485017, 0.831056");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0225915, 0.023151, 0.023461, 0.0234704, 0.0227376", \
          "0.0216324, 0.0223749, 0.023013, 0.0234096, 0.0224832", \
          "0.02099, 0.0214459, 0.022117, 0.0228608, 0.0232096", \
          "0.0206399, 0.0209203, 0.0213282, 0.0219968, 0.0226128", \
          "0.0204181, 0.020621, 0.0208854, 0.021296, 0.021928");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("-0.00273411, -0.00259197, -0.00250776, -0.00239576, -0.00237453", \
          "-0.00329469, -0.00282165, -0.00262838, -0.00254544, -0.00257877", \
          "-0.00421328, -0.0034705, -0.00293296, -0.00265354, -0.00249616", \
          "-0.00492456, -0.00435469, -0.00361456, -0.00299958, -0.00269581", \
          "-0.00533259, -0.00497384, -0.00442778, -0.00365846, -0.00302795");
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

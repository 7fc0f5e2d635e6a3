library (splitclock_sc12t__ss_n40C_1v28) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.28;
  operating_conditions ("ss_-40C_1.28V") {
    process : 1.0;
    temperature : -40.0;
    voltage : 1.28;
  }
  default_operating_conditions : "ss_-40C_1.28V";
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
  voltage_map (VPWR, 1.28);
  voltage_map (VPB, 1.28);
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
    cell_leakage_power : 0.00329364;
    leakage_power () {
      when : "!A";
      value : 0.0032902;
    }
    leakage_power () {
      when : "A";
      value : 0.00329709;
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
      capacitance : 0.00172495;
      rise_capacitance : 0.00175889;
      fall_capacitance : 0.001691;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.0198743;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.291008, 0.488438, 1.00825, 2.50318, 6.73139", \
          "0.30851, 0.506566, 1.02744, 2.52069, 6.74873", \
          "0.371864, 0.570033, 1.09269, 2.5889, 6.81644", \
          "0.572489, 0.770597, 1.29409, 2.79288, 7.0228", \
          "1.05026, 1.2486, 1.77153, 3.27085, 7.50256");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.219049, 0.484325, 1.19199, 3.22661, 8.97678", \
          "0.219048, 0.484323, 1.19199, 3.22663, 8.97679", \
          "0.219057, 0.484323, 1.19199, 3.22664, 8.97681", \
          "0.21908, 0.484319, 1.19199, 3.22664, 8.97682", \
          "0.222486, 0.486176, 1.19225, 3.22664, 8.97679");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.45961, 0.508508, 0.599616, 0.821217, 1.42761", \
          "0.477472, 0.526538, 0.618672, 0.838163, 1.43687", \
          "0.549136, 0.598278, 0.690724, 0.911258, 1.5137", \
          "0.789003, 0.838157, 0.93088, 1.15213, 1.75694", \
          "1.48376, 1.53304, 1.62608, 1.84776, 2.45382");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0809098, 0.116108, 0.202429, 0.466126, 1.25573", \
          "0.0808707, 0.116043, 0.202395, 0.466115, 1.2557", \
          "0.0808489, 0.115952, 0.202299, 0.466111, 1.25575", \
          "0.0810543, 0.11607, 0.202276, 0.465992, 1.25574", \
          "0.0821512, 0.116757, 0.202651, 0.466088, 1.25557");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.00326968, 0.00330267, 0.00328973, 0.00326874, 0.0031744", \
          "0.00326513, 0.00330572, 0.00330496, 0.00328717, 0.00316288", \
          "0.00322522, 0.00326856, 0.00329856, 0.00326298, 0.00323968", \
          "0.00314345, 0.0031855, 0.003232, 0.00325978, 0.00329216", \
          "0.00305678, 0.00309272, 0.00313766, 0.00318656, 0.00324608");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.00588479, 0.00591251, 0.0059081, 0.00582582, 0.00582525", \
          "0.00585412, 0.00588649, 0.00588447, 0.00585167, 0.00579309", \
          "0.00579836, 0.00584047, 0.00584383, 0.00582354, 0.0057872", \
          "0.00574372, 0.00578912, 0.00581119, 0.00579837, 0.00575927", \
          "0.00567316, 0.00572013, 0.00576244, 0.00577952, 0.00576179");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 9.3840;
    cell_leakage_power : 0.00493092;
    leakage_power () {
      when : "!A";
      value : 0.00494241;
    }
    leakage_power () {
      when : "A";
      value : 0.00491942;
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
      capacitance : 0.00171666;
      rise_capacitance : 0.00173923;
      fall_capacitance : 0.0016941;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.0408921;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.311733, 0.510436, 1.03012, 2.51992, 6.72758", \
          "0.329294, 0.52819, 1.04861, 2.53658, 6.74446", \
          "0.393515, 0.592044, 1.11318, 2.60331, 6.80926", \
          "0.598707, 0.796841, 1.31839, 2.81054, 7.02096", \
          "1.12124, 1.3194, 1.84011, 3.33259, 7.54459");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.185319, 0.449041, 1.15372, 3.17992, 8.90632", \
          "0.185319, 0.44904, 1.15372, 3.17995, 8.90634", \
          "0.185323, 0.44904, 1.15372, 3.17996, 8.90634", \
          "0.185362, 0.449039, 1.15372, 3.17995, 8.90634", \
          "0.189866, 0.450576, 1.15374, 3.17995, 8.90635");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.655155, 0.722292, 0.831785, 1.0652, 1.66621", \
          "0.673897, 0.741196, 0.851594, 1.08291, 1.6763", \
          "0.746138, 0.813488, 0.924195, 1.15653, 1.75369", \
          "0.985477, 1.05273, 1.16361, 1.39658, 1.99595", \
          "1.67937, 1.74659, 1.85773, 2.0911, 2.69167");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.111934, 0.151142, 0.235898, 0.484097, 1.25001", \
          "0.111923, 0.151099, 0.235851, 0.48407, 1.25007", \
          "0.11192, 0.151044, 0.235777, 0.484101, 1.25029", \
          "0.112002, 0.151132, 0.235748, 0.483923, 1.25029", \
          "0.112662, 0.151802, 0.236196, 0.484066, 1.25029");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.00555096, 0.00567206, 0.00572493, 0.0057536, 0.00562816", \
          "0.0055479, 0.00567053, 0.00573901, 0.00572672, 0.00562176", \
          "0.00552522, 0.00563546, 0.00572723, 0.00576, 0.0056192", \
          "0.005426, 0.00552192, 0.0056279, 0.00572928, 0.00574592", \
          "0.00531451, 0.00539546, 0.00549274, 0.00559872, 0.00565632");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.00826849, 0.00838045, 0.00842813, 0.00837617, 0.00838115", \
          "0.00824605, 0.00836361, 0.00841349, 0.00840512, 0.00835475", \
          "0.00819638, 0.00832271, 0.0083815, 0.00838269, 0.00835359", \
          "0.00814094, 0.0082635, 0.00833979, 0.00835055, 0.00832068", \
          "0.00806644, 0.0081727, 0.00826744, 0.00831807, 0.00831297");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 5.6304;
    cell_leakage_power : 5.3374e-07;
    leakage_power () {
      value : 5.3374e-07;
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
    cell_leakage_power : 5.54556e-07;
    leakage_power () {
      value : 5.54556e-07;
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
    cell_leakage_power : 3.36952e-07;
    leakage_power () {
      value : 3.36952e-07;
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
    cell_leakage_power : 0.00164739;
    leakage_power () {
      when : "!A";
      value : 0.00164296;
    }
    leakage_power () {
      when : "A";
      value : 0.00165181;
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
      capacitance : 0.00205555;
      rise_capacitance : 0.00207146;
      fall_capacitance : 0.00203963;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.0201328;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.208857, 0.408247, 0.933892, 2.44548, 6.71519", \
          "0.224809, 0.426085, 0.954013, 2.46442, 6.72723", \
          "0.296247, 0.497365, 1.02739, 2.54068, 6.80836", \
          "0.538289, 0.737968, 1.2672, 2.78257, 7.05417", \
          "1.23866, 1.43708, 1.96452, 3.47878, 7.7526");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.216111, 0.484194, 1.19919, 3.25484, 9.06437", \
          "0.216111, 0.484194, 1.19919, 3.25485, 9.06437", \
          "0.21611, 0.484194, 1.19918, 3.25485, 9.06437", \
          "0.21612, 0.484196, 1.19918, 3.25484, 9.06436", \
          "0.257738, 0.487911, 1.1992, 3.25485, 9.06436");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0355113, 0.0633892, 0.137018, 0.349865, 0.950984", \
          "0.0524082, 0.0804026, 0.154323, 0.365532, 0.966532", \
          "0.11355, 0.142845, 0.216878, 0.429169, 1.02779", \
          "0.264649, 0.323048, 0.416511, 0.628448, 1.22861", \
          "0.591971, 0.715426, 0.901424, 1.1977, 1.79788");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0299415, 0.0664138, 0.163754, 0.443594, 1.23423", \
          "0.0299335, 0.0664131, 0.163752, 0.443589, 1.23423", \
          "0.0388655, 0.0686869, 0.16375, 0.443566, 1.23401", \
          "0.0868727, 0.119379, 0.186153, 0.44355, 1.23413", \
          "0.202122, 0.256486, 0.347535, 0.530354, 1.23537");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.00396383, 0.00399677, 0.00401267, 0.00389082, 0.00389248", \
          "0.00387137, 0.00393898, 0.00398234, 0.00397811, 0.00387712", \
          "0.00376609, 0.00383299, 0.00391347, 0.00397363, 0.0039744", \
          "0.00370164, 0.00374459, 0.00381056, 0.00389888, 0.00395264", \
          "0.00366063, 0.00369193, 0.00373581, 0.00380378, 0.00388736");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("-3.66908e-05, -2.6181e-05, -3.22324e-05, -2.15341e-05, -2.09007e-05", \
          "-4.87402e-05, -3.81212e-05, -3.2812e-05, -3.08622e-05, -4.45549e-05", \
          "-8.82305e-05, -5.71333e-05, -4.1815e-05, -3.43588e-05, -2.71853e-05", \
          "-0.000161256, -0.000104185, -6.42369e-05, -4.38735e-05, -3.7049e-05", \
          "-0.000236541, -0.00017804, -0.000113219, -6.67396e-05, -4.4962e-05");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.00328645;
    leakage_power () {
      when : "!A";
      value : 0.00326973;
    }
    leakage_power () {
      when : "A";
      value : 0.00330317;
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
      capacitance : 0.00389762;
      rise_capacitance : 0.00393064;
      fall_capacitance : 0.00386461;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.0413663;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.178821, 0.377051, 0.898123, 2.39638, 6.62847", \
          "0.194411, 0.394722, 0.918236, 2.41534, 6.64054", \
          "0.266153, 0.465949, 0.991588, 2.49161, 6.72166", \
          "0.508485, 0.706689, 1.23141, 2.73353, 6.96749", \
          "1.20506, 1.40593, 1.92876, 3.42974, 7.66592");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.175982, 0.441768, 1.15063, 3.18865, 8.94834", \
          "0.175983, 0.441768, 1.15063, 3.18865, 8.94834", \
          "0.175982, 0.441769, 1.15063, 3.18866, 8.94832", \
          "0.175981, 0.441773, 1.15063, 3.18865, 8.94832", \
          "0.230473, 0.448109, 1.15064, 3.18866, 8.94832");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0313878, 0.0590637, 0.132098, 0.343222, 0.939568", \
          "0.0482766, 0.0760916, 0.149422, 0.358917, 0.955144", \
          "0.108065, 0.138532, 0.211971, 0.422588, 1.01644", \
          "0.252502, 0.315492, 0.411468, 0.621812, 1.21721", \
          "0.565017, 0.699667, 0.891481, 1.19034, 1.7864");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.024537, 0.0607906, 0.157503, 0.435402, 1.22078", \
          "0.0245154, 0.0607898, 0.157498, 0.435397, 1.22079", \
          "0.0352608, 0.0637134, 0.157494, 0.43551, 1.22101", \
          "0.0804319, 0.115172, 0.181377, 0.435524, 1.22105", \
          "0.190975, 0.249435, 0.342596, 0.524689, 1.2225");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.00669533, 0.00677645, 0.00680986, 0.00658816, 0.00659328", \
          "0.00649633, 0.0066569, 0.00675034, 0.00674688, 0.00655744", \
          "0.00629651, 0.00644314, 0.00661235, 0.00673408, 0.00673792", \
          "0.00617692, 0.00627162, 0.00640794, 0.0065856, 0.00669696", \
          "0.00609917, 0.00616909, 0.00626022, 0.00639744, 0.0065664");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("-0.00076896, -0.000748783, -0.000757988, -0.000737, -0.000735757", \
          "-0.000800544, -0.000771809, -0.000759576, -0.000756525, -0.000783418", \
          "-0.000894239, -0.000813189, -0.000778504, -0.000762733, -0.000748084", \
          "-0.0010494, -0.000913024, -0.00082482, -0.000782272, -0.000768033", \
          "-0.00119354, -0.00106313, -0.000924806, -0.000828509, -0.000784264");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 9.3840;
    cell_leakage_power : 0.00657529;
    leakage_power () {
      when : "!A";
      value : 0.00655037;
    }
    leakage_power () {
      when : "A";
      value : 0.0066002;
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
      capacitance : 0.00766479;
      rise_capacitance : 0.00773168;
      fall_capacitance : 0.00759789;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.0813086;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.186031, 0.382422, 0.898089, 2.38049, 6.56759", \
          "0.201423, 0.399933, 0.918138, 2.39946, 6.57971", \
          "0.272835, 0.470796, 0.991196, 2.47554, 6.66069", \
          "0.514761, 0.711074, 1.2305, 2.71701, 6.90622", \
          "1.21175, 1.40963, 1.9271, 3.41239, 7.60388");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.182551, 0.445183, 1.14573, 3.15988, 8.85209", \
          "0.182552, 0.445183, 1.14573, 3.15988, 8.85209", \
          "0.18255, 0.445182, 1.14572, 3.15987, 8.85206", \
          "0.182541, 0.445186, 1.14572, 3.15988, 8.85206", \
          "0.233555, 0.451002, 1.14573, 3.15987, 8.85207");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0324184, 0.0601113, 0.132969, 0.343429, 0.937885", \
          "0.0494418, 0.0772685, 0.150419, 0.359266, 0.953587", \
          "0.109628, 0.139632, 0.212908, 0.422885, 1.01486", \
          "0.255468, 0.317031, 0.412141, 0.621844, 1.21536", \
          "0.570487, 0.701781, 0.891723, 1.18953, 1.7838");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0258403, 0.0620831, 0.158525, 0.435564, 1.21851", \
          "0.025816, 0.062089, 0.158526, 0.435563, 1.21851", \
          "0.0359391, 0.0647318, 0.158522, 0.43566, 1.2187", \
          "0.0815725, 0.115829, 0.18208, 0.435673, 1.21873", \
          "0.192672, 0.250229, 0.34311, 0.525053, 1.22024");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0139483, 0.014122, 0.0141956, 0.0137638, 0.0137728", \
          "0.0135377, 0.0138702, 0.0140685, 0.0140723, 0.0137062", \
          "0.0131235, 0.0134254, 0.0137783, 0.0140352, 0.0140506", \
          "0.0128734, 0.0130673, 0.0133504, 0.0137242, 0.013961", \
          "0.0127102, 0.0128531, 0.0130417, 0.0133286, 0.0136845");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("-0.00136458, -0.00131873, -0.00133819, -0.00129455, -0.00129125", \
          "-0.00142804, -0.00136801, -0.00134186, -0.00133106, -0.00138387", \
          "-0.00161919, -0.00145454, -0.00138223, -0.00134817, -0.0013163", \
          "-0.00193638, -0.00166136, -0.00147924, -0.00138982, -0.00135914", \
          "-0.00223379, -0.00197155, -0.00168767, -0.00148708, -0.00139406");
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

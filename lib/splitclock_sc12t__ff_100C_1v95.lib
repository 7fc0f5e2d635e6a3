library (splitclock_sc12t__ff_100C_1v95) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.95;
  operating_conditions ("ff_100C_1.95V") {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.95;
  }
  default_operating_conditions : "ff_100C_1.95V";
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
    area : 11.2608;
    cell_leakage_power : 119.638;
    leakage_power () {
      when : "!A";
      value : 179.3;
    }
    leakage_power () {
      when : "A";
      value : 59.9767;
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
      capacitance : 0.00214523;
      rise_capacitance : 0.00216191;
      fall_capacitance : 0.00212854;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.196999;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00196999, 0.00787996, 0.0236399, 0.0689497, 0.196999");
          values ("0.0527081, 0.0835184, 0.162142, 0.3872, 1.02169", \
          "0.0609847, 0.0916632, 0.170385, 0.39453, 1.02842", \
          "0.0798567, 0.110713, 0.189395, 0.414634, 1.04894", \
          "0.100714, 0.135075, 0.214838, 0.440125, 1.07531", \
          "0.105789, 0.150394, 0.238231, 0.471518, 1.10994");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00196999, 0.00787996, 0.0236399, 0.0689497, 0.196999");
          values ("0.029739, 0.0729263, 0.191521, 0.533589, 1.50015", \
          "0.0298763, 0.0729635, 0.191504, 0.533588, 1.50018", \
          "0.0330886, 0.0744186, 0.191775, 0.533588, 1.50002", \
          "0.0437651, 0.082296, 0.195677, 0.534869, 1.50022", \
          "0.0648748, 0.107692, 0.215345, 0.550617, 1.50584");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00196999, 0.00787996, 0.0236399, 0.0689497, 0.196999");
          values ("0.0561013, 0.0779641, 0.126806, 0.26281, 0.644064", \
          "0.0647356, 0.0866564, 0.13572, 0.271246, 0.652801", \
          "0.0894809, 0.112807, 0.162889, 0.299069, 0.684028", \
          "0.13204, 0.158665, 0.211718, 0.348982, 0.732957", \
          "0.205122, 0.240437, 0.305072, 0.45246, 0.83848");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00196999, 0.00787996, 0.0236399, 0.0689497, 0.196999");
          values ("0.0214771, 0.0444502, 0.106226, 0.290792, 0.815943", \
          "0.0215761, 0.0445063, 0.106284, 0.290878, 0.815491", \
          "0.0250043, 0.0474652, 0.107601, 0.290956, 0.816001", \
          "0.0338927, 0.0554415, 0.112862, 0.292967, 0.81632", \
          "0.0560761, 0.0797011, 0.13656, 0.307416, 0.819927");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00196999, 0.00787996, 0.0236399, 0.0689497, 0.196999");
          values ("0.00784436, 0.00819254, 0.00847587, 0.00858, 0.0088569", \
          "0.00771699, 0.0080145, 0.00824986, 0.0085215, 0.0087594", \
          "0.00936047, 0.00934011, 0.00950001, 0.00993525, 0.0102433", \
          "0.0186235, 0.0180609, 0.0176557, 0.0175676, 0.0175091", \
          "0.0487331, 0.0473439, 0.0457993, 0.0444658, 0.0438145");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00196999, 0.00787996, 0.0236399, 0.0689497, 0.196999");
          values ("0.0155238, 0.0157123, 0.0158632, 0.0157018, 0.0159726", \
          "0.0154276, 0.0156294, 0.0158017, 0.015816, 0.0161372", \
          "0.0173589, 0.0173385, 0.0175135, 0.0178616, 0.0188275", \
          "0.0262661, 0.0256152, 0.0255039, 0.0256349, 0.0260477", \
          "0.0554091, 0.0533627, 0.0520024, 0.0515301, 0.0516155");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 13.1376;
    cell_leakage_power : 209.282;
    leakage_power () {
      when : "!A";
      value : 358.509;
    }
    leakage_power () {
      when : "A";
      value : 60.0551;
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
      capacitance : 0.00210824;
      rise_capacitance : 0.00215454;
      fall_capacitance : 0.00206194;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.37917;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0037917, 0.0151668, 0.0455004, 0.132709, 0.37917");
          values ("0.0635868, 0.0955037, 0.173026, 0.393967, 1.01665", \
          "0.072185, 0.104003, 0.181631, 0.402002, 1.02423", \
          "0.0977506, 0.129807, 0.207047, 0.427726, 1.05123", \
          "0.130017, 0.166486, 0.244783, 0.46488, 1.08694", \
          "0.151307, 0.197393, 0.285399, 0.511166, 1.13563");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0037917, 0.0151668, 0.0455004, 0.132709, 0.37917");
          values ("0.0302076, 0.0721509, 0.18947, 0.531894, 1.50018", \
          "0.0302381, 0.0721818, 0.189479, 0.531886, 1.5001", \
          "0.033452, 0.0738893, 0.189771, 0.531808, 1.50011", \
          "0.0443067, 0.0835179, 0.193859, 0.532764, 1.50012", \
          "0.0661242, 0.110572, 0.215389, 0.546208, 1.50489");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0037917, 0.0151668, 0.0455004, 0.132709, 0.37917");
          values ("0.072534, 0.0975201, 0.148186, 0.280525, 0.649234", \
          "0.0811195, 0.106114, 0.156934, 0.289106, 0.657853", \
          "0.11178, 0.137497, 0.188784, 0.321233, 0.68966", \
          "0.165097, 0.194397, 0.249785, 0.384127, 0.754926", \
          "0.254553, 0.291733, 0.357865, 0.501081, 0.873277");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0037917, 0.0151668, 0.0455004, 0.132709, 0.37917");
          values ("0.0247102, 0.0480207, 0.106937, 0.284034, 0.795305", \
          "0.024746, 0.0480354, 0.107016, 0.28389, 0.795115", \
          "0.0276509, 0.0501449, 0.107864, 0.284144, 0.795537", \
          "0.0381076, 0.0602955, 0.115629, 0.287174, 0.79541", \
          "0.0618994, 0.0854951, 0.139233, 0.300675, 0.799159");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0037917, 0.0151668, 0.0455004, 0.132709, 0.37917");
          values ("0.0149169, 0.0153428, 0.0158402, 0.0158867, 0.0164599", \
          "0.014882, 0.0152262, 0.0156952, 0.0159042, 0.0163624", \
          "0.0170509, 0.0166366, 0.0166938, 0.0171971, 0.0173628", \
          "0.0278549, 0.0262337, 0.0249228, 0.0243379, 0.024373", \
          "0.0632933, 0.0596133, 0.0558379, 0.0523731, 0.0505674");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0037917, 0.0151668, 0.0455004, 0.132709, 0.37917");
          values ("0.0233239, 0.0229778, 0.0231274, 0.0231077, 0.0232502", \
          "0.0232354, 0.0228684, 0.023027, 0.023127, 0.0235098", \
          "0.0252938, 0.0243744, 0.0244156, 0.024742, 0.0260268", \
          "0.0358623, 0.0332134, 0.0322234, 0.0322003, 0.0334858", \
          "0.069193, 0.0637716, 0.0596173, 0.0579723, 0.057916");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 7.5072;
    cell_leakage_power : 7.44196e-08;
    leakage_power () {
      value : 7.44196e-08;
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
    area : 7.5072;
    dont_use : true;
    cell_leakage_power : 5.75061e-07;
    leakage_power () {
      value : 5.75061e-07;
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
    cell_leakage_power : 1.46471e-05;
    leakage_power () {
      value : 1.46471e-05;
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
    cell_leakage_power : 89.6626;
    leakage_power () {
      when : "!A";
      value : 0.081681;
    }
    leakage_power () {
      when : "A";
      value : 179.244;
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
      capacitance : 0.00270333;
      rise_capacitance : 0.00276298;
      fall_capacitance : 0.00264367;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.197012;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00197012, 0.0078805, 0.0236415, 0.0689544, 0.197012");
          values ("0.0269595, 0.0571715, 0.135576, 0.360182, 0.994628", \
          "0.0350694, 0.0646132, 0.143161, 0.367631, 1.00189", \
          "0.0521428, 0.0944685, 0.174529, 0.397698, 1.0308", \
          "0.0811387, 0.143077, 0.262921, 0.501878, 1.12893", \
          "0.131088, 0.221925, 0.392285, 0.744661, 1.43075");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00197012, 0.0078805, 0.0236415, 0.0689544, 0.197012");
          values ("0.0278109, 0.0724516, 0.191429, 0.533495, 1.49999", \
          "0.0314903, 0.0724794, 0.191466, 0.533571, 1.50014", \
          "0.0546156, 0.0942544, 0.196105, 0.533574, 1.50013", \
          "0.103349, 0.159478, 0.273688, 0.55949, 1.50017", \
          "0.227879, 0.297721, 0.449269, 0.785076, 1.58915");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00197012, 0.0078805, 0.0236415, 0.0689544, 0.197012");
          values ("0.018882, 0.0369506, 0.0840875, 0.219745, 0.603126", \
          "0.0269652, 0.0459018, 0.0932555, 0.228553, 0.611739", \
          "0.0385502, 0.0713962, 0.128001, 0.262838, 0.645056", \
          "0.0457665, 0.100579, 0.196508, 0.373756, 0.754972", \
          "0.0312494, 0.115315, 0.268019, 0.553882, 1.06914");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00197012, 0.0078805, 0.0236415, 0.0689544, 0.197012");
          values ("0.0149139, 0.039144, 0.103742, 0.289612, 0.814844", \
          "0.0196746, 0.0399648, 0.103798, 0.289788, 0.815028", \
          "0.0417467, 0.0648371, 0.114575, 0.289803, 0.814817", \
          "0.0965994, 0.132868, 0.197742, 0.339388, 0.816098", \
          "0.230696, 0.287569, 0.387337, 0.578219, 0.978703");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00197012, 0.0078805, 0.0236415, 0.0689544, 0.197012");
          values ("0.0100813, 0.0104563, 0.0106252, 0.0102824, 0.0100796", \
          "0.0100523, 0.0102182, 0.0104746, 0.0104871, 0.0100055", \
          "0.0129397, 0.012088, 0.0113675, 0.0109492, 0.0106958", \
          "0.0252054, 0.0225878, 0.0193502, 0.0157775, 0.0130572", \
          "0.0638597, 0.0584873, 0.050706, 0.0403163, 0.0287332");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00197012, 0.0078805, 0.0236415, 0.0689544, 0.197012");
          values ("-0.00108949, -0.000856079, -0.000702322, -0.000492129, -9.20977e-05", \
          "-0.00135106, -0.00106054, -0.000801629, -0.000557803, -0.00014572", \
          "0.000776749, -0.00016971, -0.000460097, -0.000399294, -7.97523e-06", \
          "0.0128651, 0.00908197, 0.00473852, 0.00207457, 0.00114989", \
          "0.051699, 0.0449615, 0.0337516, 0.0192345, 0.00964176");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 179.306;
    leakage_power () {
      when : "!A";
      value : 0.159846;
    }
    leakage_power () {
      when : "A";
      value : 358.453;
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
      capacitance : 0.00512745;
      rise_capacitance : 0.00524841;
      fall_capacitance : 0.0050065;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.379438;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00379438, 0.0151775, 0.0455325, 0.132803, 0.379438");
          values ("0.0248466, 0.0546172, 0.131583, 0.352069, 0.974645", \
          "0.0327956, 0.0620218, 0.139104, 0.359327, 0.981977", \
          "0.0479773, 0.0907881, 0.17033, 0.389238, 1.01055", \
          "0.0749228, 0.137216, 0.256003, 0.492794, 1.10813", \
          "0.122282, 0.213581, 0.382005, 0.72904, 1.4079");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00379438, 0.0151775, 0.0455325, 0.132803, 0.379438");
          values ("0.0245516, 0.0693186, 0.188593, 0.531448, 1.50014", \
          "0.0290307, 0.0694078, 0.188568, 0.531371, 1.50021", \
          "0.0505299, 0.0920026, 0.193889, 0.531402, 1.50006", \
          "0.098172, 0.15456, 0.270758, 0.558945, 1.50014", \
          "0.222304, 0.29161, 0.442146, 0.780984, 1.59365");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00379438, 0.0151775, 0.0455325, 0.132803, 0.379438");
          values ("0.0176779, 0.035195, 0.0807875, 0.211983, 0.582994", \
          "0.0252207, 0.0441247, 0.0899299, 0.220842, 0.59152", \
          "0.0349954, 0.0683606, 0.124676, 0.255121, 0.624877", \
          "0.0393483, 0.0948759, 0.190279, 0.365118, 0.734726", \
          "0.0210336, 0.105506, 0.256973, 0.538992, 1.04598");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00379438, 0.0151775, 0.0455325, 0.132803, 0.379438");
          values ("0.0128559, 0.0364512, 0.099546, 0.281048, 0.793485", \
          "0.0182136, 0.0375719, 0.0994847, 0.280889, 0.792982", \
          "0.0392464, 0.0625869, 0.111246, 0.280865, 0.79349", \
          "0.0928929, 0.129582, 0.19395, 0.333298, 0.795239", \
          "0.22668, 0.283473, 0.382317, 0.570228, 0.964036");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00379438, 0.0151775, 0.0455325, 0.132803, 0.379438");
          values ("0.0175949, 0.0184191, 0.018761, 0.0183027, 0.0179966", \
          "0.0177087, 0.0179958, 0.0184954, 0.0185699, 0.0177509", \
          "0.0237455, 0.021901, 0.0203812, 0.0195098, 0.0190378", \
          "0.0486677, 0.0431441, 0.0365331, 0.0293105, 0.0238485", \
          "0.126199, 0.115254, 0.0995023, 0.0786532, 0.0554697");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00379438, 0.0151775, 0.0455325, 0.132803, 0.379438");
          values ("-0.00380716, -0.00330585, -0.00300298, -0.00259032, -0.00177329", \
          "-0.00422436, -0.00367144, -0.00317907, -0.00271091, -0.0018883", \
          "0.000514478, -0.001684, -0.00240236, -0.00234456, -0.00158695", \
          "0.0251909, 0.0173442, 0.00834224, 0.00275716, 0.000822204", \
          "0.103044, 0.0894732, 0.0669971, 0.0377079, 0.0180843");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 11.2608;
    cell_leakage_power : 358.534;
    leakage_power () {
      when : "!A";
      value : 0.319691;
    }
    leakage_power () {
      when : "A";
      value : 716.748;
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
      capacitance : 0.00998708;
      rise_capacitance : 0.0102696;
      fall_capacitance : 0.00970451;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.749014;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00749014, 0.0299606, 0.0898817, 0.262155, 0.749014");
          values ("0.0266323, 0.0566229, 0.134124, 0.356365, 0.983746", \
          "0.0344569, 0.0639418, 0.141616, 0.363517, 0.990881", \
          "0.0498844, 0.0927823, 0.172774, 0.393491, 1.01962", \
          "0.0770334, 0.139362, 0.258661, 0.496864, 1.11726", \
          "0.124303, 0.215741, 0.384704, 0.733552, 1.41642");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00749014, 0.0299606, 0.0898817, 0.262155, 0.749014");
          values ("0.0250201, 0.0697361, 0.188923, 0.531481, 1.49937", \
          "0.0292611, 0.0698757, 0.188914, 0.531492, 1.49948", \
          "0.0510884, 0.0922904, 0.194024, 0.53151, 1.49939", \
          "0.0994074, 0.155679, 0.271442, 0.558606, 1.49945", \
          "0.224172, 0.29422, 0.444867, 0.782593, 1.59179");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00749014, 0.0299606, 0.0898817, 0.262155, 0.749014");
          values ("0.0198352, 0.0379059, 0.0847481, 0.219393, 0.59993", \
          "0.0273742, 0.0466093, 0.0936499, 0.227999, 0.608123", \
          "0.0376364, 0.07121, 0.128177, 0.262068, 0.641477", \
          "0.0428135, 0.0987374, 0.195051, 0.372169, 0.751037", \
          "0.0258817, 0.111215, 0.26417, 0.549237, 1.06273");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00749014, 0.0299606, 0.0898817, 0.262155, 0.749014");
          values ("0.0137381, 0.0385763, 0.105185, 0.296613, 0.837431", \
          "0.0186103, 0.0395254, 0.105136, 0.296571, 0.836965", \
          "0.0395748, 0.0638933, 0.116205, 0.296394, 0.837435", \
          "0.093167, 0.13061, 0.197315, 0.346845, 0.838745", \
          "0.226187, 0.284303, 0.385138, 0.57952, 1.00163");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00749014, 0.0299606, 0.0898817, 0.262155, 0.749014");
          values ("0.0351012, 0.0366294, 0.0372587, 0.0367458, 0.036114", \
          "0.0354067, 0.0360095, 0.0369349, 0.0370987, 0.035724", \
          "0.0472259, 0.0435848, 0.0407355, 0.0391638, 0.0382395", \
          "0.0963569, 0.0852873, 0.0721715, 0.0583128, 0.048204", \
          "0.248959, 0.227309, 0.195893, 0.15451, 0.109765");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00749014, 0.0299606, 0.0898817, 0.262155, 0.749014");
          values ("-0.00738065, -0.00624058, -0.00558925, -0.00477491, -0.00314818", \
          "-0.00819039, -0.00696905, -0.00590595, -0.00492625, -0.00331211", \
          "0.00103963, -0.00311142, -0.00433838, -0.00407339, -0.00247086", \
          "0.0494563, 0.0342465, 0.0168735, 0.00627537, 0.0027481", \
          "0.20255, 0.176107, 0.132287, 0.0754525, 0.0377863");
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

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
    area : 11.2608;
    cell_leakage_power : 0.00554009;
    leakage_power () {
      when : "!A";
      value : 0.00548326;
    }
    leakage_power () {
      when : "A";
      value : 0.00559691;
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
      capacitance : 0.00185766;
      rise_capacitance : 0.00191763;
      fall_capacitance : 0.00179768;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.104887;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104887, 0.00419546, 0.0125864, 0.0367103, 0.104887");
          values ("0.0890646, 0.121654, 0.204943, 0.441831, 1.11251", \
          "0.102946, 0.13552, 0.219041, 0.45578, 1.12543", \
          "0.153941, 0.186318, 0.270039, 0.507567, 1.1745", \
          "0.273325, 0.306397, 0.390266, 0.628604, 1.29953", \
          "0.499106, 0.536591, 0.620584, 0.858524, 1.52992");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104887, 0.00419546, 0.0125864, 0.0367103, 0.104887");
          values ("0.0409773, 0.0842003, 0.201872, 0.54119, 1.50021", \
          "0.040975, 0.0842004, 0.201847, 0.541163, 1.50022", \
          "0.0412566, 0.0842823, 0.201877, 0.541204, 1.50014", \
          "0.045926, 0.0866576, 0.202788, 0.54137, 1.50001", \
          "0.0631357, 0.0969828, 0.205381, 0.542675, 1.50086");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104887, 0.00419546, 0.0125864, 0.0367103, 0.104887");
          values ("0.114221, 0.134051, 0.175151, 0.281456, 0.577158", \
          "0.128783, 0.14866, 0.19005, 0.295161, 0.591569", \
          "0.185624, 0.205518, 0.247169, 0.353682, 0.64855", \
          "0.35446, 0.376498, 0.420329, 0.527762, 0.824194", \
          "0.691598, 0.722878, 0.776215, 0.889776, 1.18726");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104887, 0.00419546, 0.0125864, 0.0367103, 0.104887");
          values ("0.0277147, 0.0454287, 0.0901183, 0.222636, 0.607379", \
          "0.0277199, 0.0454291, 0.0901656, 0.222696, 0.60763", \
          "0.0278806, 0.0455659, 0.0901785, 0.222402, 0.608084", \
          "0.0338718, 0.0507352, 0.093661, 0.223595, 0.607714", \
          "0.0569015, 0.0741343, 0.112545, 0.232874, 0.610946");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104887, 0.00419546, 0.0125864, 0.0367103, 0.104887");
          values ("0.00513398, 0.00529398, 0.00542656, 0.00545232, 0.005528", \
          "0.00504538, 0.00520243, 0.00533696, 0.00528176, 0.0053808", \
          "0.00479138, 0.00491739, 0.00508256, 0.00517056, 0.005048", \
          "0.00455762, 0.00465498, 0.004792, 0.00492912, 0.0048672", \
          "0.00441784, 0.00449227, 0.00460016, 0.00474912, 0.0048992");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104887, 0.00419546, 0.0125864, 0.0367103, 0.104887");
          values ("0.0095527, 0.00971155, 0.00979411, 0.00974275, 0.00962198", \
          "0.00944002, 0.00960941, 0.00969896, 0.00971747, 0.00951645", \
          "0.00924742, 0.00940797, 0.00954008, 0.00957771, 0.00945315", \
          "0.00903248, 0.00917629, 0.00934725, 0.00949032, 0.00960232", \
          "0.00890357, 0.00901206, 0.00916688, 0.00934502, 0.00947405");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 13.1376;
    cell_leakage_power : 0.00828249;
    leakage_power () {
      when : "!A";
      value : 0.0084088;
    }
    leakage_power () {
      when : "A";
      value : 0.00815618;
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
      capacitance : 0.00181828;
      rise_capacitance : 0.00185636;
      fall_capacitance : 0.00178021;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.207154;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207154, 0.00828614, 0.0248584, 0.0725038, 0.207154");
          values ("0.108476, 0.142743, 0.22639, 0.463259, 1.13213", \
          "0.122542, 0.156818, 0.240656, 0.476622, 1.14489", \
          "0.174779, 0.20885, 0.292717, 0.529929, 1.19601", \
          "0.313815, 0.349395, 0.433569, 0.670969, 1.33926", \
          "0.577226, 0.620247, 0.706346, 0.943312, 1.61216");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207154, 0.00828614, 0.0248584, 0.0725038, 0.207154");
          values ("0.038265, 0.0803092, 0.197049, 0.537446, 1.50007", \
          "0.0382691, 0.0803217, 0.197047, 0.537398, 1.50004", \
          "0.0383751, 0.0803838, 0.19706, 0.537474, 1.50018", \
          "0.0442875, 0.0837692, 0.198069, 0.537447, 1.50005", \
          "0.0658465, 0.0988714, 0.203456, 0.538999, 1.50049");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207154, 0.00828614, 0.0248584, 0.0725038, 0.207154");
          values ("0.154639, 0.179504, 0.225903, 0.335413, 0.62917", \
          "0.169489, 0.194399, 0.241098, 0.349361, 0.643284", \
          "0.226282, 0.251136, 0.298001, 0.407286, 0.699244", \
          "0.408018, 0.433765, 0.481298, 0.59126, 0.884667", \
          "0.798379, 0.834584, 0.893255, 1.01116, 1.30682");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207154, 0.00828614, 0.0248584, 0.0725038, 0.207154");
          values ("0.0326596, 0.0517769, 0.0967832, 0.225307, 0.604452", \
          "0.0326615, 0.0517729, 0.0967247, 0.225357, 0.604614", \
          "0.0327082, 0.0518637, 0.0968103, 0.225477, 0.605102", \
          "0.036079, 0.0541641, 0.0979023, 0.225839, 0.605056", \
          "0.0610546, 0.0799581, 0.119749, 0.237966, 0.607665");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207154, 0.00828614, 0.0248584, 0.0725038, 0.207154");
          values ("0.00900091, 0.0093328, 0.00966592, 0.0099712, 0.0098944", \
          "0.00894808, 0.00927488, 0.00959888, 0.0097776, 0.0098416", \
          "0.0087425, 0.00900112, 0.00931136, 0.00952, 0.0095232", \
          "0.00844126, 0.00864192, 0.00891296, 0.0092448, 0.009472", \
          "0.00824626, 0.00839488, 0.00860672, 0.0089056, 0.0091616");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207154, 0.00828614, 0.0248584, 0.0725038, 0.207154");
          values ("0.0131248, 0.0135262, 0.0138141, 0.0138823, 0.0138864", \
          "0.0130419, 0.0134535, 0.0137497, 0.013883, 0.0138256", \
          "0.0128872, 0.0132585, 0.0135805, 0.0137376, 0.0136423", \
          "0.0126013, 0.0129008, 0.0132547, 0.0135499, 0.0136959", \
          "0.012387, 0.0126148, 0.0129312, 0.0132925, 0.0135658");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 7.5072;
    cell_leakage_power : 2.22045e-08;
    leakage_power () {
      value : 2.22045e-08;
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
    cell_leakage_power : 3.12528e-06;
    leakage_power () {
      value : 3.12528e-06;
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
    cell_leakage_power : 1.46938e-05;
    leakage_power () {
      value : 1.46938e-05;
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
    cell_leakage_power : 0.00274106;
    leakage_power () {
      when : "!A";
      value : 0.00256002;
    }
    leakage_power () {
      when : "A";
      value : 0.0029221;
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
      capacitance : 0.00238082;
      rise_capacitance : 0.00242477;
      fall_capacitance : 0.00233687;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.104901;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104901, 0.00419606, 0.0125882, 0.0367155, 0.104901");
          values ("0.0431035, 0.0750353, 0.157741, 0.395043, 1.06512", \
          "0.057046, 0.0891898, 0.172699, 0.409216, 1.07939", \
          "0.112323, 0.145455, 0.228698, 0.466615, 1.13543", \
          "0.237349, 0.304424, 0.41197, 0.648654, 1.31873", \
          "0.478927, 0.615758, 0.829859, 1.17141, 1.8418");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104901, 0.00419606, 0.0125882, 0.0367155, 0.104901");
          values ("0.0393362, 0.0835925, 0.201641, 0.541114, 1.50011", \
          "0.0393348, 0.0836038, 0.201673, 0.541039, 1.50002", \
          "0.0527481, 0.0874193, 0.20167, 0.541073, 1.5002", \
          "0.118893, 0.155179, 0.233619, 0.541213, 1.5002", \
          "0.270204, 0.333447, 0.440595, 0.660279, 1.50384");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104901, 0.00419606, 0.0125882, 0.0367155, 0.104901");
          values ("0.0226164, 0.0365054, 0.0727228, 0.177158, 0.472626", \
          "0.0359899, 0.0501473, 0.0867079, 0.190289, 0.484831", \
          "0.0722697, 0.0964736, 0.13783, 0.242288, 0.536232", \
          "0.138456, 0.187987, 0.269012, 0.405879, 0.700704", \
          "0.241227, 0.342739, 0.500916, 0.757518, 1.16639");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104901, 0.00419606, 0.0125882, 0.0367155, 0.104901");
          values ("0.0161528, 0.0339678, 0.0816244, 0.218583, 0.605288", \
          "0.0173041, 0.0339629, 0.0815297, 0.218629, 0.605266", \
          "0.0357219, 0.0506919, 0.0869495, 0.21861, 0.605249", \
          "0.0803838, 0.106592, 0.152953, 0.250681, 0.605315", \
          "0.18393, 0.227808, 0.304921, 0.445646, 0.71812");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104901, 0.00419606, 0.0125882, 0.0367155, 0.104901");
          values ("0.00649131, 0.00660014, 0.00663712, 0.00649904, 0.0064576", \
          "0.00623198, 0.00639406, 0.00654112, 0.0066016, 0.0064032", \
          "0.00605504, 0.00615696, 0.00631232, 0.00650896, 0.006632", \
          "0.00597445, 0.0060299, 0.00612256, 0.0062784, 0.0064512", \
          "0.0059964, 0.00600586, 0.0060416, 0.00612128, 0.0062688");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00104901, 0.00419606, 0.0125882, 0.0367155, 0.104901");
          values ("-0.000399573, -0.000348074, -0.000317251, -0.000293472, -0.000283854", \
          "-0.000600101, -0.000455245, -0.000369565, -0.000331403, -0.000332522", \
          "-0.000886986, -0.000702984, -0.000514133, -0.000392848, -0.000337458", \
          "-0.00107193, -0.000956365, -0.000766483, -0.000548238, -0.000410435", \
          "-0.00114328, -0.00108717, -0.000978115, -0.000783859, -0.000559818");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.00548136;
    leakage_power () {
      when : "!A";
      value : 0.00511899;
    }
    leakage_power () {
      when : "A";
      value : 0.00584373;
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
      capacitance : 0.00448974;
      rise_capacitance : 0.00458306;
      fall_capacitance : 0.00439643;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.207419;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207419, 0.00829677, 0.0248903, 0.0725967, 0.207419");
          values ("0.0379509, 0.0700227, 0.152605, 0.389365, 1.05775", \
          "0.0519177, 0.0841074, 0.167462, 0.403376, 1.07191", \
          "0.105311, 0.140412, 0.223432, 0.460765, 1.12793", \
          "0.22161, 0.294774, 0.406229, 0.642602, 1.31103", \
          "0.44577, 0.595453, 0.81753, 1.16376, 1.83344");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207419, 0.00829677, 0.0248903, 0.0725967, 0.207419");
          values ("0.0321019, 0.0766276, 0.195274, 0.53634, 1.50008", \
          "0.0321024, 0.0766248, 0.195303, 0.536439, 1.50001", \
          "0.048593, 0.0815341, 0.195303, 0.5363, 1.50023", \
          "0.110987, 0.150185, 0.229356, 0.536823, 1.5002", \
          "0.255415, 0.32424, 0.435309, 0.658299, 1.50412");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207419, 0.00829677, 0.0248903, 0.0725967, 0.207419");
          values ("0.0205643, 0.0343726, 0.0702935, 0.173851, 0.466775", \
          "0.0337791, 0.0479401, 0.0841938, 0.186825, 0.478862", \
          "0.0669335, 0.0930166, 0.135293, 0.238823, 0.530147", \
          "0.126776, 0.180587, 0.264146, 0.402199, 0.694577", \
          "0.215788, 0.327363, 0.491132, 0.750277, 1.15959");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207419, 0.00829677, 0.0248903, 0.0725967, 0.207419");
          values ("0.0131493, 0.0308645, 0.0782004, 0.214562, 0.599074", \
          "0.0149006, 0.0309489, 0.0782694, 0.214516, 0.598996", \
          "0.0325152, 0.0485124, 0.0842465, 0.214579, 0.599247", \
          "0.0746725, 0.102655, 0.150229, 0.247723, 0.599426", \
          "0.174385, 0.221226, 0.300065, 0.442149, 0.714402");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207419, 0.00829677, 0.0248903, 0.0725967, 0.207419");
          values ("0.0110732, 0.0113523, 0.0114765, 0.0112688, 0.011208", \
          "0.0105825, 0.0109395, 0.0112598, 0.0113952, 0.011056", \
          "0.0102747, 0.0104928, 0.0108101, 0.0111952, 0.0114416", \
          "0.0101417, 0.0102581, 0.010445, 0.010752, 0.0110864", \
          "0.0102124, 0.0102256, 0.0102939, 0.0104512, 0.0107344");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00207419, 0.00829677, 0.0248903, 0.0725967, 0.207419");
          values ("-0.00194301, -0.00181101, -0.0017361, -0.00168797, -0.0016805", \
          "-0.00237758, -0.00202787, -0.00184458, -0.00177085, -0.00177915", \
          "-0.00291987, -0.00251722, -0.00212517, -0.00188682, -0.00177742", \
          "-0.00323893, -0.00299616, -0.0026113, -0.00218216, -0.00191882", \
          "-0.00334472, -0.0032347, -0.00301589, -0.00263293, -0.00220058");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 11.2608;
    cell_leakage_power : 0.0109702;
    leakage_power () {
      when : "!A";
      value : 0.0102462;
    }
    leakage_power () {
      when : "A";
      value : 0.0116942;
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
      capacitance : 0.00868794;
      rise_capacitance : 0.00878362;
      fall_capacitance : 0.00859225;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.407059;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00407059, 0.0162824, 0.0488471, 0.142471, 0.407059");
          values ("0.0401826, 0.0724142, 0.155426, 0.393354, 1.06488", \
          "0.0538375, 0.0862326, 0.16996, 0.406973, 1.07861", \
          "0.107183, 0.142273, 0.225749, 0.464164, 1.13439", \
          "0.22379, 0.296611, 0.408118, 0.645598, 1.31713", \
          "0.448214, 0.596907, 0.818756, 1.16573, 1.8384");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00407059, 0.0162824, 0.0488471, 0.142471, 0.407059");
          values ("0.032904, 0.0773842, 0.195992, 0.536915, 1.50017", \
          "0.0329494, 0.0773779, 0.19597, 0.53692, 1.50007", \
          "0.0489392, 0.0821165, 0.195967, 0.536808, 1.50025", \
          "0.11169, 0.150754, 0.229763, 0.537231, 1.50025", \
          "0.256392, 0.324956, 0.435953, 0.658543, 1.50413");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00407059, 0.0162824, 0.0488471, 0.142471, 0.407059");
          values ("0.0225973, 0.0366625, 0.0731318, 0.178255, 0.475055", \
          "0.0354824, 0.0499363, 0.0867055, 0.19067, 0.486772", \
          "0.0690292, 0.095053, 0.137595, 0.242569, 0.537913", \
          "0.129274, 0.182874, 0.266619, 0.40554, 0.701889", \
          "0.218576, 0.329638, 0.493552, 0.753869, 1.1659");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00407059, 0.0162824, 0.0488471, 0.142471, 0.407059");
          values ("0.0138122, 0.0320393, 0.0806926, 0.220412, 0.615239", \
          "0.0153741, 0.0321456, 0.0805926, 0.220526, 0.615282", \
          "0.0330468, 0.0493044, 0.086385, 0.220469, 0.614947", \
          "0.0755327, 0.103615, 0.151949, 0.253129, 0.615036", \
          "0.175704, 0.222633, 0.302015, 0.446138, 0.728387");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00407059, 0.0162824, 0.0488471, 0.142471, 0.407059");
          values ("0.0220885, 0.0226574, 0.022939, 0.0227296, 0.0226032", \
          "0.0211656, 0.0218742, 0.0225003, 0.0227584, 0.0222432", \
          "0.0205488, 0.0209883, 0.0216274, 0.0223648, 0.0228224", \
          "0.0202809, 0.0205136, 0.0208925, 0.021512, 0.0221728", \
          "0.0204223, 0.0204494, 0.0205875, 0.0209072, 0.0214816");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00407059, 0.0162824, 0.0488471, 0.142471, 0.407059");
          values ("-0.00377472, -0.00345051, -0.00329059, -0.00316656, -0.00317266", \
          "-0.0046285, -0.00390117, -0.00351747, -0.00334194, -0.00335464", \
          "-0.00572198, -0.00490541, -0.00409477, -0.00359381, -0.00337038", \
          "-0.00636763, -0.00588032, -0.00509776, -0.00420995, -0.00365898", \
          "-0.0065793, -0.00636077, -0.00592072, -0.00514203, -0.00424819");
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

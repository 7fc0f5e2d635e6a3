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
    area : 11.2608;
    cell_leakage_power : 15.0581;
    leakage_power () {
      when : "!A";
      value : 20.7567;
    }
    leakage_power () {
      when : "A";
      value : 9.35953;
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
      capacitance : 0.00207506;
      rise_capacitance : 0.00210438;
      fall_capacitance : 0.00204573;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.172522;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00172522, 0.00690088, 0.0207026, 0.0603827, 0.172522");
          values ("0.0646398, 0.0955605, 0.173417, 0.396523, 1.02499", \
          "0.0746785, 0.105575, 0.183722, 0.406042, 1.03347", \
          "0.105016, 0.136229, 0.21442, 0.437571, 1.06699", \
          "0.151482, 0.1854, 0.264032, 0.487327, 1.11664", \
          "0.208323, 0.253338, 0.337892, 0.56423, 1.19418");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00172522, 0.00690088, 0.0207026, 0.0603827, 0.172522");
          values ("0.0329683, 0.0757632, 0.193831, 0.535248, 1.50012", \
          "0.0330121, 0.0757789, 0.193829, 0.535285, 1.50008", \
          "0.0354966, 0.0768426, 0.19391, 0.535316, 1.50017", \
          "0.0454957, 0.0825261, 0.195851, 0.535821, 1.50012", \
          "0.0669661, 0.10449, 0.207947, 0.541878, 1.50203");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00172522, 0.00690088, 0.0207026, 0.0603827, 0.172522");
          values ("0.0725443, 0.0972357, 0.152004, 0.303671, 0.728718", \
          "0.0822294, 0.106966, 0.161925, 0.313088, 0.738313", \
          "0.115373, 0.141255, 0.196798, 0.348546, 0.773097", \
          "0.166017, 0.195888, 0.255095, 0.408621, 0.836006", \
          "0.235295, 0.273304, 0.341047, 0.49821, 0.926908");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00172522, 0.00690088, 0.0207026, 0.0603827, 0.172522");
          values ("0.0256195, 0.0509237, 0.118869, 0.321498, 0.898981", \
          "0.0256774, 0.0509344, 0.118862, 0.321492, 0.898977", \
          "0.028328, 0.0528439, 0.119432, 0.321635, 0.898882", \
          "0.0372399, 0.0613821, 0.125232, 0.323942, 0.899068", \
          "0.0553063, 0.0806068, 0.14026, 0.329709, 0.901753");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00172522, 0.00690088, 0.0207026, 0.0603827, 0.172522");
          values ("0.00678456, 0.0070767, 0.0072828, 0.007254, 0.0074412", \
          "0.00655697, 0.0068391, 0.00702, 0.0071028, 0.0072468", \
          "0.00662483, 0.0067734, 0.00699606, 0.0073026, 0.007155", \
          "0.00897201, 0.00887544, 0.00892314, 0.0091026, 0.0093384", \
          "0.0181945, 0.0177431, 0.0173635, 0.0172062, 0.017316");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00172522, 0.00690088, 0.0207026, 0.0603827, 0.172522");
          values ("0.0129355, 0.0131874, 0.0133302, 0.0132447, 0.013329", \
          "0.0127161, 0.0129808, 0.0131338, 0.0131157, 0.0131776", \
          "0.0129398, 0.0131572, 0.0133942, 0.0135851, 0.0140361", \
          "0.0154743, 0.0154718, 0.0156394, 0.0158427, 0.0162784", \
          "0.0244786, 0.0239949, 0.0238801, 0.0239747, 0.0241787");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 13.1376;
    cell_leakage_power : 25.4376;
    leakage_power () {
      when : "!A";
      value : 41.4979;
    }
    leakage_power () {
      when : "A";
      value : 9.3773;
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
      capacitance : 0.0020169;
      rise_capacitance : 0.00206649;
      fall_capacitance : 0.00196731;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.333537;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333537, 0.0133415, 0.0400244, 0.116738, 0.333537");
          values ("0.0790363, 0.111884, 0.189288, 0.408679, 1.02745", \
          "0.0893083, 0.122136, 0.199763, 0.41878, 1.03652", \
          "0.125556, 0.158426, 0.23597, 0.455305, 1.07401", \
          "0.186896, 0.224308, 0.302855, 0.522178, 1.14044", \
          "0.265311, 0.315003, 0.401724, 0.622652, 1.24145");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333537, 0.0133415, 0.0400244, 0.116738, 0.333537");
          values ("0.0335392, 0.0750894, 0.19157, 0.533285, 1.50015", \
          "0.0335472, 0.0751085, 0.191571, 0.533145, 1.49999", \
          "0.0356711, 0.0760197, 0.191685, 0.533287, 1.50011", \
          "0.0472627, 0.0844135, 0.194516, 0.533768, 1.49999", \
          "0.068653, 0.110015, 0.209387, 0.538616, 1.50161");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333537, 0.0133415, 0.0400244, 0.116738, 0.333537");
          values ("0.0937918, 0.122608, 0.179852, 0.327894, 0.740127", \
          "0.103602, 0.132433, 0.189813, 0.337406, 0.749805", \
          "0.14134, 0.17026, 0.227933, 0.37626, 0.787777", \
          "0.210763, 0.244576, 0.30702, 0.457644, 0.871705", \
          "0.303101, 0.345165, 0.417774, 0.574, 0.989431");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333537, 0.0133415, 0.0400244, 0.116738, 0.333537");
          values ("0.0288286, 0.0547553, 0.119637, 0.314218, 0.877247", \
          "0.0288435, 0.0547582, 0.119609, 0.314212, 0.877231", \
          "0.0299262, 0.0554261, 0.119918, 0.314362, 0.877207", \
          "0.0411929, 0.0664417, 0.127802, 0.317062, 0.877129", \
          "0.0612423, 0.0888256, 0.147273, 0.325902, 0.87989");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333537, 0.0133415, 0.0400244, 0.116738, 0.333537");
          values ("0.0124202, 0.0128992, 0.013378, 0.0135432, 0.0138258", \
          "0.0122716, 0.0127296, 0.0131863, 0.0132912, 0.0135936", \
          "0.0125046, 0.012629, 0.0130097, 0.0133398, 0.0133632", \
          "0.0152383, 0.0147784, 0.0146455, 0.0148302, 0.0153396", \
          "0.0256686, 0.0243653, 0.0232432, 0.0226044, 0.022473");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333537, 0.0133415, 0.0400244, 0.116738, 0.333537");
          values ("0.0183339, 0.0187364, 0.0190895, 0.0192186, 0.0191657", \
          "0.0181672, 0.0185643, 0.018927, 0.0191275, 0.0190921", \
          "0.0183148, 0.0185413, 0.0189661, 0.0192881, 0.019971", \
          "0.0213917, 0.0208325, 0.0209552, 0.0212771, 0.022223", \
          "0.0318298, 0.0298323, 0.029077, 0.0290104, 0.0293101");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 7.5072;
    cell_leakage_power : 4.05925e-08;
    leakage_power () {
      value : 4.05925e-08;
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
    cell_leakage_power : 1.27898e-05;
    leakage_power () {
      value : 1.27898e-05;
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
    cell_leakage_power : 1.7486e-07;
    leakage_power () {
      value : 1.7486e-07;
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
    cell_leakage_power : 10.3835;
    leakage_power () {
      when : "!A";
      value : 0.0209918;
    }
    leakage_power () {
      when : "A";
      value : 20.7461;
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
      capacitance : 0.00261557;
      rise_capacitance : 0.00266211;
      fall_capacitance : 0.00256903;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.17255;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0017255, 0.00690199, 0.020706, 0.0603924, 0.17255");
          values ("0.0298263, 0.0596894, 0.13724, 0.359666, 0.987866", \
          "0.0392384, 0.06896, 0.14696, 0.369069, 0.99725", \
          "0.0621476, 0.105051, 0.184295, 0.40648, 1.03381", \
          "0.0913926, 0.16296, 0.291071, 0.528654, 1.1542", \
          "0.129901, 0.237152, 0.43742, 0.821501, 1.5062");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0017255, 0.00690199, 0.020706, 0.0603924, 0.17255");
          values ("0.0302455, 0.0748082, 0.193608, 0.53515, 1.50016", \
          "0.0324048, 0.0747966, 0.1936, 0.53515, 1.50015", \
          "0.0585327, 0.0939473, 0.196284, 0.534988, 1.50017", \
          "0.106899, 0.168082, 0.273904, 0.554208, 1.49995", \
          "0.209826, 0.297653, 0.469063, 0.787539, 1.56981");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0017255, 0.00690199, 0.020706, 0.0603924, 0.17255");
          values ("0.0228204, 0.0429706, 0.0954595, 0.24654, 0.673633", \
          "0.0329843, 0.0534006, 0.10632, 0.257059, 0.683401", \
          "0.0533657, 0.0878315, 0.146407, 0.29743, 0.723404", \
          "0.07951, 0.1396, 0.243158, 0.427069, 0.852381", \
          "0.105825, 0.203192, 0.37426, 0.685861, 1.22434");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0017255, 0.00690199, 0.020706, 0.0603924, 0.17255");
          values ("0.0179131, 0.0445238, 0.115652, 0.320001, 0.897582", \
          "0.020461, 0.0445665, 0.115654, 0.320137, 0.897439", \
          "0.0418797, 0.0656713, 0.12157, 0.319905, 0.897686", \
          "0.0901138, 0.12881, 0.198339, 0.353049, 0.897212", \
          "0.198232, 0.261651, 0.370577, 0.577426, 1.01099");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0017255, 0.00690199, 0.020706, 0.0603924, 0.17255");
          values ("0.00869121, 0.0089343, 0.00899622, 0.0088056, 0.0086382", \
          "0.00838008, 0.00863712, 0.00888048, 0.008928, 0.0085482", \
          "0.0091406, 0.00892656, 0.00887544, 0.0089694, 0.0089568", \
          "0.0133617, 0.0123352, 0.0111364, 0.0100746, 0.009441", \
          "0.0274318, 0.0250263, 0.0217751, 0.0176382, 0.0137016");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0017255, 0.00690199, 0.020706, 0.0603924, 0.17255");
          values ("-0.000816826, -0.00065002, -0.000564394, -0.00049127, -0.000442609", \
          "-0.00118922, -0.000884074, -0.000680296, -0.000565436, -0.000500225", \
          "-0.000993749, -0.00100111, -0.000816262, -0.000634054, -0.000503924", \
          "0.00265023, 0.00122019, 0.000188624, -0.00022147, -0.000320612", \
          "0.0164533, 0.0129206, 0.00812254, 0.00391104, 0.00168035");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 20.763;
    leakage_power () {
      when : "!A";
      value : 0.0387378;
    }
    leakage_power () {
      when : "A";
      value : 41.4873;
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
      capacitance : 0.00495265;
      rise_capacitance : 0.00504687;
      fall_capacitance : 0.00485844;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.333862;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333862, 0.0133545, 0.0400635, 0.116852, 0.333862");
          values ("0.0271606, 0.0567151, 0.133061, 0.352017, 0.970541", \
          "0.0366177, 0.0659022, 0.142717, 0.361309, 0.979822", \
          "0.0565043, 0.1009, 0.179875, 0.398632, 1.01611", \
          "0.0822478, 0.155125, 0.283709, 0.520133, 1.13583", \
          "0.116133, 0.225207, 0.424576, 0.805946, 1.48577");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333862, 0.0133545, 0.0400635, 0.116852, 0.333862");
          values ("0.0261738, 0.0709057, 0.190041, 0.532525, 1.50021", \
          "0.0291587, 0.0708977, 0.19005, 0.532517, 1.50021", \
          "0.053877, 0.0913273, 0.193222, 0.532489, 1.50016", \
          "0.0989467, 0.162096, 0.271421, 0.553117, 1.50012", \
          "0.198879, 0.287803, 0.460378, 0.78481, 1.57378");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333862, 0.0133545, 0.0400635, 0.116852, 0.333862");
          values ("0.0209939, 0.0406131, 0.0915479, 0.238177, 0.652676", \
          "0.0308108, 0.0509968, 0.102349, 0.248652, 0.662447", \
          "0.0487333, 0.084193, 0.142456, 0.289007, 0.702426", \
          "0.0710841, 0.132735, 0.236351, 0.418644, 0.83135", \
          "0.0919081, 0.191347, 0.362325, 0.670873, 1.20267");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333862, 0.0133545, 0.0400635, 0.116852, 0.333862");
          values ("0.0151216, 0.0411287, 0.110611, 0.31029, 0.874562", \
          "0.0183744, 0.0413173, 0.11061, 0.310235, 0.874448", \
          "0.0386298, 0.0630991, 0.117335, 0.31037, 0.874149", \
          "0.0848605, 0.124512, 0.194028, 0.345386, 0.874606", \
          "0.190199, 0.255137, 0.363714, 0.568598, 0.99418");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333862, 0.0133545, 0.0400635, 0.116852, 0.333862");
          values ("0.0150399, 0.0156116, 0.0157912, 0.0155358, 0.015273", \
          "0.0145108, 0.0150311, 0.0155372, 0.0156618, 0.0150246", \
          "0.0162094, 0.0157068, 0.0155641, 0.0157266, 0.0157338", \
          "0.0248959, 0.0226849, 0.0202012, 0.0180162, 0.016731", \
          "0.0533744, 0.0483208, 0.0416696, 0.0333234, 0.0253872");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00333862, 0.0133545, 0.0400635, 0.116852, 0.333862");
          values ("-0.00311956, -0.00273919, -0.00256624, -0.0024251, -0.00231451", \
          "-0.00383409, -0.00318974, -0.00278446, -0.0025673, -0.00244402", \
          "-0.00321107, -0.00333985, -0.00301061, -0.00267842, -0.00243297", \
          "0.00454187, 0.00138658, -0.000875518, -0.00178052, -0.00202594", \
          "0.0326081, 0.025268, 0.0153888, 0.00667706, 0.00208955");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 11.2608;
    cell_leakage_power : 41.5248;
    leakage_power () {
      when : "!A";
      value : 0.0774743;
    }
    leakage_power () {
      when : "A";
      value : 82.9721;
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
      capacitance : 0.00959181;
      rise_capacitance : 0.00981789;
      fall_capacitance : 0.00936572;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.658463;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00658463, 0.0263385, 0.0790156, 0.230462, 0.658463");
          values ("0.0290437, 0.0588518, 0.135826, 0.356718, 0.980381", \
          "0.0382401, 0.0678744, 0.145298, 0.36574, 0.989376", \
          "0.0584856, 0.102914, 0.182381, 0.402941, 1.02563", \
          "0.0846013, 0.157402, 0.286452, 0.524208, 1.14511", \
          "0.119027, 0.227865, 0.427501, 0.810639, 1.49442");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00658463, 0.0263385, 0.0790156, 0.230462, 0.658463");
          values ("0.0267295, 0.0714088, 0.190445, 0.53279, 1.49992", \
          "0.0294869, 0.0714339, 0.190462, 0.532792, 1.49992", \
          "0.0543425, 0.0915693, 0.193537, 0.532694, 1.49992", \
          "0.0998728, 0.162838, 0.271755, 0.552889, 1.49977", \
          "0.200604, 0.289404, 0.461805, 0.785412, 1.57222");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00658463, 0.0263385, 0.0790156, 0.230462, 0.658463");
          values ("0.0231683, 0.0432276, 0.0951893, 0.244454, 0.666292", \
          "0.0328024, 0.0533388, 0.105662, 0.254529, 0.675514", \
          "0.0511305, 0.0866609, 0.145518, 0.294727, 0.71547", \
          "0.0740667, 0.135814, 0.239947, 0.423825, 0.843944", \
          "0.095779, 0.19547, 0.367082, 0.677568, 1.21415");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00658463, 0.0263385, 0.0790156, 0.230462, 0.658463");
          values ("0.015924, 0.0429438, 0.115215, 0.322667, 0.909673", \
          "0.0188436, 0.0431085, 0.115215, 0.322924, 0.909262", \
          "0.039058, 0.0642872, 0.121542, 0.322822, 0.909521", \
          "0.0853297, 0.12549, 0.196999, 0.356914, 0.909509", \
          "0.190673, 0.255969, 0.366137, 0.576706, 1.02582");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00658463, 0.0263385, 0.0790156, 0.230462, 0.658463");
          values ("0.0299923, 0.0310786, 0.0314532, 0.031212, 0.03069", \
          "0.0290315, 0.0300692, 0.0310194, 0.0312786, 0.030204", \
          "0.0323658, 0.0313972, 0.0311688, 0.031473, 0.031428", \
          "0.0495567, 0.0451364, 0.040257, 0.036099, 0.033678", \
          "0.105891, 0.0958448, 0.0825912, 0.06615, 0.050886");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00658463, 0.0263385, 0.0790156, 0.230462, 0.658463");
          values ("-0.00606262, -0.00520825, -0.00483466, -0.0045644, -0.00435577", \
          "-0.00747643, -0.00612283, -0.00525875, -0.00478652, -0.00455022", \
          "-0.00627187, -0.00646245, -0.00572603, -0.0049914, -0.00445408", \
          "0.00901318, 0.00288164, -0.00148675, -0.00315482, -0.00353371", \
          "0.0644258, 0.0501039, 0.0307787, 0.0137817, 0.00491524");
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

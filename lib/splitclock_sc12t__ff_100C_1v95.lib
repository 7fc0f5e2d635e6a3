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
    area : 7.5072;
    cell_leakage_power : 0.432052;
    leakage_power () {
      when : "!A";
      value : 0.538502;
    }
    leakage_power () {
      when : "A";
      value : 0.325601;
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
      capacitance : 0.00216484;
      rise_capacitance : 0.00219364;
      fall_capacitance : 0.00213603;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.147915;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0568707, 0.0851942, 0.158302, 0.368893, 0.962718", \
          "0.0650748, 0.0934168, 0.1668, 0.376584, 0.969867", \
          "0.0815266, 0.109965, 0.18348, 0.394111, 0.988923", \
          "0.09086, 0.120973, 0.194022, 0.404011, 0.997376", \
          "0.0560953, 0.09356, 0.170261, 0.381462, 0.974404");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0325491, 0.0700732, 0.172648, 0.468567, 1.3045", \
          "0.0326449, 0.0700948, 0.172666, 0.468597, 1.30459", \
          "0.0351191, 0.0712423, 0.172877, 0.468526, 1.30459", \
          "0.0441049, 0.0764499, 0.1744, 0.469119, 1.30465", \
          "0.0632493, 0.0963123, 0.186521, 0.475149, 1.30604");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0629054, 0.0790815, 0.113476, 0.205954, 0.46428", \
          "0.072329, 0.0885397, 0.12317, 0.214933, 0.473389", \
          "0.106136, 0.123353, 0.158767, 0.250847, 0.507025", \
          "0.170481, 0.190773, 0.229467, 0.323187, 0.582421", \
          "0.298864, 0.324143, 0.369907, 0.467512, 0.725701");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0210782, 0.036776, 0.0775789, 0.200552, 0.554566", \
          "0.0211174, 0.0367794, 0.077601, 0.200572, 0.554897", \
          "0.0241236, 0.0393272, 0.0788075, 0.200704, 0.554726", \
          "0.032892, 0.0480063, 0.0854927, 0.203683, 0.554979", \
          "0.0500333, 0.0661832, 0.101548, 0.211246, 0.557185");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.00766241, 0.00776588, 0.00782106, 0.00736125, 0.0078117", \
          "0.00745343, 0.00756814, 0.00760734, 0.00775925, 0.00779025", \
          "0.0080737, 0.00808119, 0.00813208, 0.00835634, 0.0082485", \
          "0.0124808, 0.0121329, 0.0118749, 0.0117636, 0.0114075", \
          "0.0283329, 0.0273856, 0.0259865, 0.0246063, 0.023985");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00128375, 0.005135, 0.015405, 0.0449312, 0.128375");
          values ("0.0149564, 0.0150512, 0.015076, 0.0148464, 0.0148074", \
          "0.0147437, 0.0148533, 0.0149109, 0.0147654, 0.0147908", \
          "0.0155326, 0.0155601, 0.0156472, 0.015683, 0.0158075", \
          "0.0199783, 0.0196866, 0.0195601, 0.0195176, 0.0196936", \
          "0.0350481, 0.0338682, 0.0327563, 0.0318035, 0.0313182");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 9.3840;
    cell_leakage_power : 0.709647;
    leakage_power () {
      when : "!A";
      value : 1.01566;
    }
    leakage_power () {
      when : "A";
      value : 0.403634;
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
      capacitance : 0.00212335;
      rise_capacitance : 0.00219563;
      fall_capacitance : 0.00205108;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.294906;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0665784, 0.096501, 0.170161, 0.380758, 0.974118", \
          "0.0751395, 0.105005, 0.178883, 0.388952, 0.981916", \
          "0.0992172, 0.129269, 0.20291, 0.413274, 1.00681", \
          "0.121405, 0.154538, 0.228086, 0.437575, 1.03086", \
          "0.106159, 0.146761, 0.226075, 0.435077, 1.02663");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0311631, 0.0676473, 0.169531, 0.466946, 1.30766", \
          "0.0311806, 0.0676604, 0.169489, 0.466826, 1.30776", \
          "0.0341295, 0.0692119, 0.169811, 0.466919, 1.30762", \
          "0.0442573, 0.0769588, 0.172277, 0.467289, 1.30783", \
          "0.0632694, 0.0995951, 0.186731, 0.472185, 1.30874");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0836161, 0.103428, 0.141527, 0.234467, 0.490589", \
          "0.0929844, 0.112794, 0.151046, 0.243563, 0.499495", \
          "0.131061, 0.150939, 0.189379, 0.282146, 0.535459", \
          "0.209844, 0.233614, 0.276686, 0.372293, 0.628004", \
          "0.357085, 0.386026, 0.437308, 0.539292, 0.79499");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0248085, 0.0415804, 0.0816774, 0.200486, 0.551039", \
          "0.0248065, 0.0415659, 0.081717, 0.200634, 0.550397", \
          "0.0264227, 0.0425983, 0.0821644, 0.200798, 0.550836", \
          "0.0380257, 0.0545049, 0.0917402, 0.205386, 0.551375", \
          "0.0579857, 0.0754141, 0.112145, 0.216482, 0.554997");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0141699, 0.014446, 0.0146913, 0.0145841, 0.0146932", \
          "0.0140326, 0.014275, 0.0145187, 0.0145431, 0.0147225", \
          "0.0148841, 0.0147535, 0.0148463, 0.015251, 0.0150189", \
          "0.0199376, 0.019112, 0.0185, 0.0182286, 0.0180921", \
          "0.0379083, 0.0357593, 0.0333175, 0.0311883, 0.0300397");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00256689, 0.0102676, 0.0308027, 0.0898411, 0.256689");
          values ("0.0221758, 0.022114, 0.0222167, 0.0222341, 0.0217723", \
          "0.0219757, 0.0219047, 0.0220284, 0.022082, 0.0216079", \
          "0.0226957, 0.0223805, 0.0224652, 0.0225266, 0.0226602", \
          "0.0283774, 0.0269615, 0.0263517, 0.0261858, 0.0262544", \
          "0.0456045, 0.0424008, 0.0399643, 0.0385872, 0.0379451");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 5.6304;
    cell_leakage_power : 1.26091e-06;
    leakage_power () {
      value : 1.26091e-06;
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
    cell_leakage_power : 4.86433e-06;
    leakage_power () {
      value : 4.86433e-06;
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
    cell_leakage_power : 5.93582e-06;
    leakage_power () {
      value : 5.93582e-06;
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
    cell_leakage_power : 0.282155;
    leakage_power () {
      when : "!A";
      value : 0.0815788;
    }
    leakage_power () {
      when : "A";
      value : 0.48273;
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
      capacitance : 0.00260315;
      rise_capacitance : 0.00269258;
      fall_capacitance : 0.00251372;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.150411;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0320064, 0.0608283, 0.134924, 0.346398, 0.943576", \
          "0.0404105, 0.0685915, 0.143041, 0.354562, 0.951621", \
          "0.064606, 0.102251, 0.176893, 0.387624, 0.983928", \
          "0.112181, 0.167081, 0.277204, 0.500834, 1.09229", \
          "0.215191, 0.294007, 0.448936, 0.776464, 1.42057");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0305651, 0.0693411, 0.172707, 0.469836, 1.30906", \
          "0.032552, 0.069341, 0.17269, 0.469814, 1.30928", \
          "0.0548257, 0.0873612, 0.176202, 0.46984, 1.30925", \
          "0.0976699, 0.147186, 0.245794, 0.491365, 1.30926", \
          "0.202033, 0.263989, 0.400799, 0.696218, 1.38561");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0168569, 0.0290119, 0.0604264, 0.150719, 0.405894", \
          "0.0242917, 0.0379542, 0.0695748, 0.159584, 0.414589", \
          "0.0313568, 0.0568744, 0.102074, 0.193826, 0.447922", \
          "0.0234817, 0.0670334, 0.14504, 0.289664, 0.557785", \
          "-0.0372321, 0.0320133, 0.158816, 0.395707, 0.819426");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0126682, 0.0288165, 0.071926, 0.195599, 0.545398", \
          "0.0180972, 0.0306952, 0.0718467, 0.195937, 0.545914", \
          "0.0379605, 0.0557291, 0.0897499, 0.197838, 0.545762", \
          "0.0855942, 0.114041, 0.166381, 0.271159, 0.560866", \
          "0.198357, 0.243928, 0.325774, 0.482262, 0.786975");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("0.0099255, 0.0102773, 0.0104261, 0.0102652, 0.0104929", \
          "0.00968452, 0.00989118, 0.0102043, 0.0103713, 0.0101459", \
          "0.0110654, 0.0106917, 0.0104245, 0.0104003, 0.0104696", \
          "0.017644, 0.016254, 0.014538, 0.0127226, 0.011505", \
          "0.0393166, 0.0360964, 0.0315594, 0.0257579, 0.0195605");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00131026, 0.00524104, 0.0157231, 0.0458591, 0.131026");
          values ("-0.00100395, -0.000809453, -0.000688927, -0.000607039, -0.000594504", \
          "-0.00133767, -0.00106568, -0.000835374, -0.000696427, -0.000653281", \
          "-0.000417337, -0.000719667, -0.000767465, -0.000689526, -0.000614765", \
          "0.00605992, 0.00423944, 0.00220169, 0.000784222, 4.6861e-05", \
          "0.027917, 0.0242982, 0.018367, 0.0109915, 0.00551156");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.559761;
    leakage_power () {
      when : "!A";
      value : 0.159637;
    }
    leakage_power () {
      when : "A";
      value : 0.959886;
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
      capacitance : 0.0050136;
      rise_capacitance : 0.00519636;
      fall_capacitance : 0.00483085;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.297503;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0283041, 0.0572231, 0.131129, 0.341968, 0.937244", \
          "0.0369774, 0.0650125, 0.139244, 0.350113, 0.945331", \
          "0.0587492, 0.097919, 0.173096, 0.383156, 0.977569", \
          "0.103762, 0.160425, 0.271825, 0.49614, 1.08573", \
          "0.20301, 0.284596, 0.441041, 0.769084, 1.41328");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0258063, 0.064784, 0.168602, 0.467045, 1.31003", \
          "0.0286342, 0.0647696, 0.168627, 0.466932, 1.31022", \
          "0.0496268, 0.0840974, 0.17255, 0.467044, 1.31017", \
          "0.0906681, 0.141502, 0.242544, 0.489443, 1.31021", \
          "0.193684, 0.256828, 0.394902, 0.693588, 1.38794");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0152783, 0.0274228, 0.0586685, 0.148494, 0.402258", \
          "0.0220107, 0.0363729, 0.0678137, 0.157342, 0.411002", \
          "0.0270891, 0.0538777, 0.0999085, 0.191578, 0.444272", \
          "0.0161096, 0.0617403, 0.141141, 0.286509, 0.55403", \
          "-0.048811, 0.0231952, 0.152115, 0.390007, 0.813725");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0106248, 0.026855, 0.0700398, 0.194238, 0.544655", \
          "0.0164484, 0.0290702, 0.0701076, 0.194462, 0.545326", \
          "0.0352106, 0.053783, 0.0885935, 0.19662, 0.545067", \
          "0.0811973, 0.111034, 0.164121, 0.270381, 0.560632", \
          "0.192258, 0.239491, 0.32271, 0.479914, 0.786928");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("0.0171747, 0.0179886, 0.0183152, 0.0180316, 0.0184607", \
          "0.0168248, 0.0172364, 0.0178803, 0.0182149, 0.0177918", \
          "0.0197989, 0.0189431, 0.0183552, 0.018289, 0.0184275", \
          "0.033327, 0.0302542, 0.0266606, 0.0229476, 0.0204867", \
          "0.077156, 0.0702926, 0.0608624, 0.0490425, 0.0365528");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00259471, 0.0103788, 0.0311365, 0.0908148, 0.259471");
          values ("-0.00359348, -0.00312932, -0.0028869, -0.00272197, -0.00269964", \
          "-0.00422789, -0.00363687, -0.00316302, -0.0028986, -0.00281284", \
          "-0.00207133, -0.00284298, -0.00299038, -0.00286032, -0.00272505", \
          "0.0113577, 0.00739475, 0.00306975, 0.000127615, -0.00138667", \
          "0.0554818, 0.0478984, 0.0356821, 0.0206351, 0.00955143");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 9.3840;
    cell_leakage_power : 1.11954;
    leakage_power () {
      when : "!A";
      value : 0.319318;
    }
    leakage_power () {
      when : "A";
      value : 1.91976;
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
      capacitance : 0.00992131;
      rise_capacitance : 0.0103119;
      fall_capacitance : 0.00953072;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.583167;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0293367, 0.0582032, 0.131751, 0.341418, 0.933257", \
          "0.037941, 0.0659041, 0.139814, 0.349535, 0.941376", \
          "0.0602685, 0.0989062, 0.173571, 0.382505, 0.973555", \
          "0.105971, 0.161764, 0.272289, 0.495416, 1.08166", \
          "0.206265, 0.286628, 0.441677, 0.767862, 1.40922");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0269997, 0.06581, 0.169138, 0.46623, 1.30547", \
          "0.0295425, 0.0657852, 0.169185, 0.466104, 1.30554", \
          "0.0509367, 0.08491, 0.173068, 0.466226, 1.3054", \
          "0.0923291, 0.142604, 0.243108, 0.488836, 1.30555", \
          "0.195898, 0.258273, 0.395289, 0.69294, 1.38416");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0157212, 0.0278987, 0.0591787, 0.148978, 0.402622", \
          "0.0227017, 0.0368612, 0.0683323, 0.157844, 0.411398", \
          "0.0282886, 0.0546903, 0.100466, 0.192037, 0.444625", \
          "0.0181119, 0.0630403, 0.141912, 0.286921, 0.554272", \
          "-0.0456733, 0.0252588, 0.15327, 0.390396, 0.813578");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.0111619, 0.0275021, 0.0709036, 0.195537, 0.547654", \
          "0.0169185, 0.0296391, 0.070937, 0.195841, 0.548084", \
          "0.0359548, 0.0543326, 0.0892154, 0.19789, 0.547985", \
          "0.0824562, 0.111826, 0.164744, 0.271378, 0.563496", \
          "0.194234, 0.24085, 0.323527, 0.480486, 0.789007");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("0.035621, 0.03729, 0.0379782, 0.0374361, 0.0382688", \
          "0.0348274, 0.0357107, 0.0370598, 0.0377735, 0.0369349", \
          "0.0406298, 0.0389942, 0.0379002, 0.0378495, 0.0381634", \
          "0.0672517, 0.0613078, 0.0542705, 0.046997, 0.0421921", \
          "0.15362, 0.140369, 0.12192, 0.0986349, 0.073983");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00506745, 0.0202698, 0.0608094, 0.177361, 0.506745");
          values ("-0.00673984, -0.00578996, -0.00527955, -0.00493986, -0.00488888", \
          "-0.00806477, -0.00685577, -0.00587125, -0.00528817, -0.0051003", \
          "-0.00398679, -0.00539175, -0.00559591, -0.0052737, -0.00496199", \
          "0.0223033, 0.0146989, 0.00631307, 0.000590411, -0.00234008", \
          "0.109214, 0.09456, 0.0707542, 0.0412175, 0.0193541");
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

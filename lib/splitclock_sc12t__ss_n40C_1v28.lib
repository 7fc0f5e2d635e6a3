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
    area : 11.2608;
    cell_leakage_power : 0.00329505;
    leakage_power () {
      when : "!A";
      value : 0.00329306;
    }
    leakage_power () {
      when : "A";
      value : 0.00329704;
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
      capacitance : 0.00171362;
      rise_capacitance : 0.00173787;
      fall_capacitance : 0.00168938;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.0472148;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472148, 0.00188859, 0.00566577, 0.0165252, 0.0472148");
          values ("0.154362, 0.186426, 0.268689, 0.502726, 1.15964", \
          "0.171692, 0.203801, 0.286513, 0.518915, 1.17616", \
          "0.235369, 0.267259, 0.349978, 0.584215, 1.24128", \
          "0.435509, 0.467214, 0.549647, 0.784224, 1.44321", \
          "0.906548, 0.939294, 1.02175, 1.25626, 1.91517");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472148, 0.00188859, 0.00566577, 0.0165252, 0.0472148");
          values ("0.0703622, 0.112866, 0.227956, 0.560424, 1.50004", \
          "0.0703643, 0.11287, 0.227956, 0.56043, 1.50004", \
          "0.0704011, 0.112891, 0.227964, 0.560382, 1.50006", \
          "0.0714659, 0.113399, 0.228024, 0.560362, 1.50011", \
          "0.0808107, 0.11989, 0.231184, 0.561712, 1.5002");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472148, 0.00188859, 0.00566577, 0.0165252, 0.0472148");
          values ("0.234737, 0.252018, 0.287512, 0.372221, 0.590987", \
          "0.251969, 0.269325, 0.305386, 0.388341, 0.601832", \
          "0.317779, 0.335135, 0.371427, 0.455511, 0.671607", \
          "0.533291, 0.550654, 0.587161, 0.671975, 0.890695", \
          "1.13267, 1.15266, 1.19264, 1.28063, 1.50036");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472148, 0.00188859, 0.00566577, 0.0165252, 0.0472148");
          values ("0.044803, 0.0587044, 0.0925333, 0.186828, 0.464466", \
          "0.0447957, 0.0586799, 0.0924999, 0.186426, 0.464066", \
          "0.0448471, 0.0587348, 0.0924311, 0.18659, 0.464435", \
          "0.0453196, 0.0591457, 0.0927482, 0.186779, 0.463999", \
          "0.0580771, 0.0707446, 0.102471, 0.192046, 0.465506");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472148, 0.00188859, 0.00566577, 0.0165252, 0.0472148");
          values ("0.00322337, 0.00327297, 0.0033345, 0.00338675, 0.00332928", \
          "0.00320737, 0.00325777, 0.00331981, 0.0033737, 0.00328333", \
          "0.0031411, 0.00318135, 0.00324101, 0.00327462, 0.00326054", \
          "0.00302205, 0.0030533, 0.00310478, 0.00317235, 0.00326298", \
          "0.002924, 0.00294833, 0.00298844, 0.00304947, 0.0031447");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472148, 0.00188859, 0.00566577, 0.0165252, 0.0472148");
          values ("0.00592173, 0.00597231, 0.00600511, 0.00597471, 0.00597235", \
          "0.00589117, 0.00594683, 0.00599314, 0.00600072, 0.00594683", \
          "0.00582764, 0.00588174, 0.0059382, 0.00596155, 0.00591729", \
          "0.00573116, 0.00577701, 0.00584088, 0.00589784, 0.0058985", \
          "0.00563904, 0.00567958, 0.0057386, 0.00581498, 0.00587846");
        }
      }
    }
  }
  cell (splitclock_sc12t__buf_2) {
    area : 13.1376;
    cell_leakage_power : 0.00494719;
    leakage_power () {
      when : "!A";
      value : 0.00495145;
    }
    leakage_power () {
      when : "A";
      value : 0.00494292;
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
      capacitance : 0.00170195;
      rise_capacitance : 0.00171783;
      fall_capacitance : 0.00168607;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.0946906;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000946906, 0.00378762, 0.0113629, 0.0331417, 0.0946906");
          values ("0.186893, 0.221125, 0.305079, 0.541544, 1.2053", \
          "0.204329, 0.238606, 0.322931, 0.557683, 1.22161", \
          "0.268454, 0.302626, 0.386892, 0.622976, 1.28528", \
          "0.474054, 0.508027, 0.592033, 0.828406, 1.4921", \
          "0.987659, 1.02417, 1.10914, 1.34522, 2.00937");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000946906, 0.00378762, 0.0113629, 0.0331417, 0.0946906");
          values ("0.061304, 0.102802, 0.217061, 0.551767, 1.50004", \
          "0.0613036, 0.102802, 0.21706, 0.551783, 1.50004", \
          "0.0613118, 0.102821, 0.21707, 0.551771, 1.50015", \
          "0.0617871, 0.103057, 0.217133, 0.551803, 1.50015", \
          "0.0749344, 0.112537, 0.221558, 0.552794, 1.50016");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000946906, 0.00378762, 0.0113629, 0.0331417, 0.0946906");
          values ("0.326318, 0.350206, 0.394523, 0.489474, 0.714847", \
          "0.34392, 0.367878, 0.412715, 0.505901, 0.726359", \
          "0.410033, 0.433979, 0.479013, 0.573277, 0.796004", \
          "0.624941, 0.648796, 0.693929, 0.788797, 1.0137", \
          "1.24591, 1.27059, 1.31649, 1.41204, 1.63766");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000946906, 0.00378762, 0.0113629, 0.0331417, 0.0946906");
          values ("0.0562326, 0.0720293, 0.108112, 0.202444, 0.474748", \
          "0.056231, 0.0720158, 0.108096, 0.202338, 0.475147", \
          "0.0562407, 0.0720508, 0.108053, 0.202339, 0.474818", \
          "0.0565053, 0.0723819, 0.108288, 0.202345, 0.475227", \
          "0.0622779, 0.0769383, 0.111, 0.203325, 0.475487");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000946906, 0.00378762, 0.0113629, 0.0331417, 0.0946906");
          values ("0.00560128, 0.00570125, 0.00584666, 0.00598093, 0.00594944", \
          "0.00559169, 0.00569388, 0.00583552, 0.0059584, 0.00591872", \
          "0.00555575, 0.00564694, 0.00577536, 0.00590771, 0.00583296", \
          "0.00542883, 0.0054987, 0.00560371, 0.00575014, 0.00585344", \
          "0.00529847, 0.00535617, 0.00543962, 0.0055607, 0.00569984");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000946906, 0.00378762, 0.0113629, 0.0331417, 0.0946906");
          values ("0.00813253, 0.00826337, 0.00839389, 0.00843264, 0.00847708", \
          "0.00811148, 0.00824662, 0.00839119, 0.00846826, 0.0084507", \
          "0.00806144, 0.00819369, 0.00834591, 0.00844064, 0.0084206", \
          "0.00797802, 0.00808453, 0.008225, 0.00835247, 0.00840131", \
          "0.00784321, 0.00792727, 0.0080593, 0.00821245, 0.00832623");
        }
      }
    }
  }
  cell (splitclock_sc12t__conb_1) {
    area : 7.5072;
    cell_leakage_power : 1.55432e-08;
    leakage_power () {
      value : 1.55432e-08;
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
    cell_leakage_power : 7.09877e-06;
    leakage_power () {
      value : 7.09877e-06;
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
    cell_leakage_power : 2.42029e-06;
    leakage_power () {
      value : 2.42029e-06;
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
    cell_leakage_power : 0.00164678;
    leakage_power () {
      when : "!A";
      value : 0.0016384;
    }
    leakage_power () {
      when : "A";
      value : 0.00165517;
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
      capacitance : 0.00224069;
      rise_capacitance : 0.00225327;
      fall_capacitance : 0.00222811;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.0472316;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472316, 0.00188927, 0.0056678, 0.0165311, 0.0472316");
          values ("0.0736621, 0.105093, 0.186303, 0.419731, 1.07754", \
          "0.0895935, 0.121412, 0.203814, 0.436254, 1.08953", \
          "0.155252, 0.186578, 0.26906, 0.503207, 1.15948", \
          "0.361257, 0.40144, 0.48332, 0.716583, 1.3749", \
          "0.836881, 0.922229, 1.07339, 1.33458, 1.98934");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472316, 0.00188927, 0.0056678, 0.0165311, 0.0472316");
          values ("0.0683561, 0.111714, 0.227403, 0.560043, 1.50007", \
          "0.0683563, 0.111716, 0.227407, 0.56011, 1.50017", \
          "0.0684421, 0.111715, 0.227399, 0.560095, 1.50007", \
          "0.113355, 0.139412, 0.233944, 0.56012, 1.50017", \
          "0.267904, 0.306223, 0.377765, 0.605866, 1.50002");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472316, 0.00188927, 0.0056678, 0.0165311, 0.0472316");
          values ("0.0296438, 0.0397914, 0.0661537, 0.143031, 0.359686", \
          "0.0461989, 0.0565591, 0.0833535, 0.158633, 0.375199", \
          "0.104473, 0.11805, 0.14568, 0.222179, 0.436362", \
          "0.24406, 0.273452, 0.327081, 0.421795, 0.637318", \
          "0.546356, 0.610755, 0.723017, 0.910978, 1.2072");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472316, 0.00188927, 0.0056678, 0.0165311, 0.0472316");
          values ("0.0212531, 0.0343851, 0.069529, 0.170506, 0.455809", \
          "0.0212538, 0.0343779, 0.069542, 0.170499, 0.455776", \
          "0.0328321, 0.041924, 0.0714917, 0.17068, 0.455498", \
          "0.076847, 0.0921603, 0.12152, 0.191487, 0.455795", \
          "0.18604, 0.212318, 0.26099, 0.352673, 0.539622");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472316, 0.00188927, 0.0056678, 0.0165311, 0.0472316");
          values ("0.0040417, 0.00407037, 0.00406636, 0.00397542, 0.00398336", \
          "0.00393223, 0.00398254, 0.00403647, 0.00405107, 0.00397325", \
          "0.00383172, 0.00386906, 0.00393023, 0.00401306, 0.00407078", \
          "0.00377166, 0.00379666, 0.00383836, 0.00390733, 0.00399757", \
          "0.00373138, 0.00375022, 0.00378033, 0.00382694, 0.00389606");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000472316, 0.00188927, 0.0056678, 0.0165311, 0.0472316");
          values ("-0.000157612, -0.000147933, -0.00014111, -0.000129654, -0.000124922", \
          "-0.000209528, -0.00017945, -0.000157654, -0.000146026, -0.000153366", \
          "-0.000320343, -0.000265802, -0.000206984, -0.000166936, -0.000145751", \
          "-0.000432924, -0.00038454, -0.000307488, -0.000224812, -0.000174732", \
          "-0.000508404, -0.000474892, -0.000416724, -0.000324758, -0.000232047");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.00329434;
    leakage_power () {
      when : "!A";
      value : 0.00327729;
    }
    leakage_power () {
      when : "A";
      value : 0.00331139;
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
      capacitance : 0.00420296;
      rise_capacitance : 0.00422809;
      fall_capacitance : 0.00417784;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.0949444;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000949444, 0.00379778, 0.0113933, 0.0332306, 0.0949444");
          values ("0.0615897, 0.0937674, 0.175983, 0.411818, 1.07625", \
          "0.077447, 0.109936, 0.193386, 0.42829, 1.08831", \
          "0.143458, 0.175225, 0.258616, 0.495155, 1.15811", \
          "0.341563, 0.387965, 0.47298, 0.708542, 1.37349", \
          "0.793654, 0.89313, 1.05688, 1.32638, 1.9877");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000949444, 0.00379778, 0.0113933, 0.0332306, 0.0949444");
          values ("0.0518718, 0.0957501, 0.212794, 0.549292, 1.50007", \
          "0.0518706, 0.0957489, 0.212789, 0.549234, 1.50018", \
          "0.0530864, 0.0957489, 0.212809, 0.549281, 1.50007", \
          "0.103133, 0.12924, 0.22102, 0.549205, 1.50017", \
          "0.249824, 0.29371, 0.370602, 0.597387, 1.50003");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000949444, 0.00379778, 0.0113933, 0.0332306, 0.0949444");
          values ("0.0260471, 0.036315, 0.0628198, 0.140295, 0.358497", \
          "0.0424275, 0.0529863, 0.0799886, 0.155856, 0.373975", \
          "0.0981398, 0.113605, 0.142302, 0.219326, 0.43506", \
          "0.229479, 0.263398, 0.321152, 0.418961, 0.636013", \
          "0.512757, 0.58853, 0.710343, 0.905113, 1.20569");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000949444, 0.00379778, 0.0113933, 0.0332306, 0.0949444");
          values ("0.0162522, 0.0294994, 0.0648968, 0.166941, 0.454491", \
          "0.0162917, 0.029503, 0.0649206, 0.166941, 0.454481", \
          "0.0289759, 0.0386058, 0.0673617, 0.166903, 0.454327", \
          "0.0698635, 0.0871998, 0.118463, 0.188871, 0.45462", \
          "0.174066, 0.203999, 0.25594, 0.350122, 0.53914");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000949444, 0.00379778, 0.0113933, 0.0332306, 0.0949444");
          values ("0.00686095, 0.00694483, 0.00696794, 0.00683904, 0.00684928", \
          "0.00663987, 0.00676433, 0.00689459, 0.00694042, 0.00680704", \
          "0.00646427, 0.00654996, 0.00668224, 0.00685056, 0.00696192", \
          "0.00635809, 0.00641708, 0.00650586, 0.00664563, 0.00682368", \
          "0.00628476, 0.00633027, 0.00639539, 0.00649037, 0.00662784");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.000949444, 0.00379778, 0.0113933, 0.0332306, 0.0949444");
          values ("-0.00103849, -0.00100876, -0.000990451, -0.000964392, -0.000955013", \
          "-0.00116956, -0.00107996, -0.00102441, -0.00100223, -0.00101699", \
          "-0.00140326, -0.00126344, -0.00112634, -0.00104154, -0.000998755", \
          "-0.00160677, -0.00149444, -0.0013268, -0.00115511, -0.00105553", \
          "-0.0017407, -0.00166248, -0.00153787, -0.00135021, -0.00116628");
        }
      }
    }
  }
  cell (splitclock_sc12t__inv_4) {
    area : 11.2608;
    cell_leakage_power : 0.00658895;
    leakage_power () {
      when : "!A";
      value : 0.00655487;
    }
    leakage_power () {
      when : "A";
      value : 0.00662304;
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
      capacitance : 0.0081984;
      rise_capacitance : 0.00826797;
      fall_capacitance : 0.00812883;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.186812;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00186812, 0.00747249, 0.0224175, 0.0653843, 0.186812");
          values ("0.0644788, 0.0967082, 0.179209, 0.41527, 1.08063", \
          "0.080025, 0.112575, 0.196128, 0.431485, 1.09251", \
          "0.145699, 0.177588, 0.261172, 0.498055, 1.16192", \
          "0.344036, 0.390078, 0.475088, 0.711065, 1.37695", \
          "0.796737, 0.895224, 1.05834, 1.32795, 1.99024");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00186812, 0.00747249, 0.0224175, 0.0653843, 0.186812");
          values ("0.0532524, 0.0970483, 0.213969, 0.550181, 1.50005", \
          "0.0532577, 0.0970505, 0.213982, 0.550096, 1.50018", \
          "0.0543009, 0.0970521, 0.213942, 0.550112, 1.50006", \
          "0.103834, 0.129955, 0.222023, 0.550127, 1.5002", \
          "0.250852, 0.29444, 0.37125, 0.59813, 1.50004");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00186812, 0.00747249, 0.0224175, 0.0653843, 0.186812");
          values ("0.0283654, 0.0387835, 0.0656058, 0.144067, 0.364902", \
          "0.0444239, 0.0551513, 0.0825346, 0.159426, 0.38019", \
          "0.100298, 0.115674, 0.144606, 0.222642, 0.441078", \
          "0.232152, 0.265839, 0.323512, 0.421756, 0.641448", \
          "0.515915, 0.591024, 0.712581, 0.907831, 1.21009");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00186812, 0.00747249, 0.0224175, 0.0653843, 0.186812");
          values ("0.0170914, 0.0305482, 0.0666394, 0.170109, 0.462848", \
          "0.0171546, 0.0305885, 0.0666297, 0.170114, 0.462871", \
          "0.0295328, 0.0392866, 0.0689093, 0.170346, 0.462209", \
          "0.0707731, 0.0880541, 0.11962, 0.191643, 0.462219", \
          "0.17533, 0.20523, 0.257412, 0.352659, 0.545689");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00186812, 0.00747249, 0.0224175, 0.0653843, 0.186812");
          values ("0.0136981, 0.0138641, 0.0139584, 0.0138074, 0.0138291", \
          "0.0132842, 0.013531, 0.0137812, 0.0139004, 0.013705", \
          "0.0129326, 0.0131052, 0.0133715, 0.0136995, 0.0139085", \
          "0.0127183, 0.0128365, 0.0130153, 0.0132974, 0.0136474", \
          "0.0125706, 0.0126623, 0.0127931, 0.0129851, 0.0132621");
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.00186812, 0.00747249, 0.0224175, 0.0653843, 0.186812");
          values ("-0.00200116, -0.00193733, -0.00188681, -0.00182348, -0.00180951", \
          "-0.00226034, -0.00207419, -0.0019593, -0.0019017, -0.0019364", \
          "-0.00272786, -0.00244553, -0.00216572, -0.00198903, -0.00190161", \
          "-0.00313795, -0.00291369, -0.00257471, -0.00222317, -0.00201719", \
          "-0.00340942, -0.00325288, -0.00300234, -0.00262275, -0.00224609");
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

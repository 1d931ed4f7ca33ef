/* ubs_mbedec_1 at typ_1p20V_25C (mos_tt, 1.2 V, 25.0 C).
   Figures from ngspice on ubs_mbedec_1.pex.spice, ubs_mbedec_1: extracted by Magic 8.3.629 (extract style ngspice(), kit magicrc) from ubs_mbedec_1.gds;
   characterized by urboothslice ubs.char:
   pins driven by captured sg13g2_inv_2 waveforms, delay 50/50 %, slew 20-80 %,
   the timed output at the index load, any other output at 0.001 pF;
   timing tables under the worst side-input state per output edge (named per arc), or, for a
   non-unate arc, one set per side state (when) and a default that is their worst point by point;
   pin capacitance = pin charge between its 20 % and 80 % crossings / (0.6 VDD), max over
   sensitizing states at slew 0.3294 ns, load 0.0648 pF;
   leakage counts input-pin gate leakage; internal energy = VDD * (Q(VDD) + Q(VSS) - Q(load)) / 2,
   carried by the first output (in pin order) an event toggles. */
library (ubs_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (ubs_mbedec_1) {
    area : 21.7728;
    cell_leakage_power : 288.32;
    leakage_power () {
      value : 257.758;
      when : "!A&!B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 272.875;
      when : "!A&!B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 264.26;
      when : "!A&!B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 259.63;
      when : "!A&!B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 252.094;
      when : "!A&!B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 267.211;
      when : "!A&!B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 258.596;
      when : "!A&!B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 253.965;
      when : "!A&!B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 272.875;
      when : "!A&B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 277.579;
      when : "!A&B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 283.346;
      when : "!A&B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 255.13;
      when : "!A&B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 267.211;
      when : "!A&B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 271.915;
      when : "!A&B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 277.681;
      when : "!A&B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 249.465;
      when : "!A&B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 275.051;
      when : "A&!B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 290.168;
      when : "A&!B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 281.553;
      when : "A&!B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 276.923;
      when : "A&!B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 308.479;
      when : "A&!B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 323.596;
      when : "A&!B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 314.981;
      when : "A&!B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 361.557;
      when : "A&!B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 290.168;
      when : "A&B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 294.872;
      when : "A&B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 300.638;
      when : "A&B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 272.422;
      when : "A&B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 323.596;
      when : "A&B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 328.3;
      when : "A&B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 385.273;
      when : "A&B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 357.057;
      when : "A&B&X1&X2P&ZP";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (PP) {
      direction : output;
      function : "!((X1&A)|(X2P&(ZP|B)))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        /* rise tables: input falls with B=0 X1=1 X2P=1 ZP=0; fall tables: input rises with B=1 X1=1 X2P=0 ZP=0 */
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.117091, 0.202418, 0.257352, 0.347575, 0.498468, 0.749668, 1.16826", \
          "0.151421, 0.236814, 0.291542, 0.381776, 0.532661, 0.783892, 1.20249", \
          "0.175967, 0.261551, 0.316087, 0.406381, 0.557234, 0.808476, 1.22714", \
          "0.212042, 0.297876, 0.353177, 0.442693, 0.594431, 0.84566, 1.2643", \
          "0.261691, 0.34804, 0.403274, 0.493851, 0.644645, 0.895934, 1.31455", \
          "0.326609, 0.414001, 0.469191, 0.559797, 0.71059, 0.961836, 1.38048", \
          "0.407623, 0.497307, 0.552491, 0.64277, 0.793609, 1.04488, 1.46352" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.021821, 0.130307, 0.208799, 0.339134, 0.557349, 0.921317, 1.52783", \
          "0.0219476, 0.130418, 0.208718, 0.339166, 0.557333, 0.921316, 1.52783", \
          "0.0221461, 0.130479, 0.208775, 0.339021, 0.557381, 0.921325, 1.52786", \
          "0.0226124, 0.130597, 0.208856, 0.339084, 0.557479, 0.921266, 1.52787", \
          "0.0236348, 0.131078, 0.208924, 0.339169, 0.557343, 0.921312, 1.52788", \
          "0.0259601, 0.131857, 0.209416, 0.339255, 0.557416, 0.921286, 1.52786", \
          "0.0302594, 0.132843, 0.210145, 0.339929, 0.55749, 0.921337, 1.52787" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.114621, 0.176951, 0.215952, 0.280095, 0.387296, 0.565843, 0.863334", \
          "0.144958, 0.20738, 0.246374, 0.310545, 0.417751, 0.596313, 0.893832", \
          "0.167375, 0.229855, 0.268851, 0.333129, 0.440129, 0.618671, 0.916196", \
          "0.201504, 0.264316, 0.303436, 0.367955, 0.47503, 0.653699, 0.951212", \
          "0.249735, 0.313658, 0.352838, 0.41742, 0.524729, 0.703245, 1.00074", \
          "0.316647, 0.382305, 0.421556, 0.486185, 0.593423, 0.771957, 1.06946", \
          "0.407675, 0.476658, 0.516126, 0.58048, 0.687474, 0.865964, 1.16344" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0163105, 0.0881785, 0.140147, 0.226714, 0.371961, 0.614106, 1.01763", \
          "0.0164904, 0.0882237, 0.14014, 0.22662, 0.372045, 0.614036, 1.01763", \
          "0.0167226, 0.0883926, 0.140199, 0.226627, 0.371847, 0.614057, 1.01763", \
          "0.0172765, 0.08851, 0.140246, 0.226698, 0.372011, 0.61409, 1.01762", \
          "0.0184816, 0.0888781, 0.140825, 0.227087, 0.371908, 0.614123, 1.01754", \
          "0.0211518, 0.0899543, 0.141234, 0.22737, 0.372097, 0.614027, 1.01759", \
          "0.0255717, 0.0922335, 0.14246, 0.228014, 0.372293, 0.614235, 1.0176" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=1 X1=0 X2P=1 ZP=0; fall tables: input rises with A=1 X1=0 X2P=1 ZP=0 */
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.172375, 0.258055, 0.313162, 0.403722, 0.554803, 0.805982, 1.22456", \
          "0.204461, 0.290266, 0.345073, 0.435294, 0.586188, 0.837392, 1.25598", \
          "0.231605, 0.317464, 0.372348, 0.462565, 0.613434, 0.864648, 1.28327", \
          "0.273655, 0.35962, 0.414591, 0.504832, 0.655758, 0.906962, 1.32555", \
          "0.333618, 0.420265, 0.475225, 0.565793, 0.716685, 0.967898, 1.3865", \
          "0.415859, 0.503001, 0.557847, 0.648707, 0.799493, 1.05074, 1.4694", \
          "0.52606, 0.615275, 0.670283, 0.761075, 0.911851, 1.1631, 1.58176" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0224797, 0.130437, 0.208758, 0.338977, 0.557468, 0.921304, 1.52784", \
          "0.0225653, 0.130544, 0.208835, 0.338974, 0.557337, 0.921334, 1.52781", \
          "0.0227117, 0.130581, 0.208805, 0.338981, 0.557303, 0.921251, 1.52788", \
          "0.0230296, 0.13068, 0.20882, 0.339038, 0.557334, 0.92131, 1.52783", \
          "0.0237107, 0.130813, 0.208955, 0.33902, 0.557291, 0.921337, 1.52788", \
          "0.0251315, 0.131312, 0.209207, 0.339166, 0.557489, 0.921216, 1.52787", \
          "0.0278918, 0.132068, 0.209903, 0.339608, 0.557568, 0.921251, 1.52785" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.123524, 0.186411, 0.225559, 0.289801, 0.397151, 0.57576, 0.873338", \
          "0.15521, 0.218141, 0.257242, 0.321457, 0.428726, 0.607366, 0.904966", \
          "0.178462, 0.24155, 0.280752, 0.34502, 0.452261, 0.630897, 0.928492", \
          "0.213842, 0.277102, 0.316477, 0.381342, 0.488465, 0.667324, 0.9649", \
          "0.262565, 0.326645, 0.365871, 0.43077, 0.538053, 0.716678, 1.01429", \
          "0.326121, 0.391327, 0.430606, 0.49554, 0.602915, 0.781521, 1.07911", \
          "0.405547, 0.473336, 0.512786, 0.57726, 0.684411, 0.863023, 1.16062" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0167116, 0.0885619, 0.140497, 0.226968, 0.372365, 0.614307, 1.01783", \
          "0.0168276, 0.0886673, 0.140439, 0.227002, 0.372196, 0.6144, 1.01782", \
          "0.0170026, 0.0887567, 0.140548, 0.227008, 0.372249, 0.614283, 1.01784", \
          "0.0173512, 0.0887773, 0.140614, 0.227001, 0.372366, 0.61431, 1.01785", \
          "0.0182551, 0.089065, 0.141049, 0.227078, 0.372206, 0.614321, 1.01788", \
          "0.0204068, 0.0897766, 0.141172, 0.227524, 0.372459, 0.614426, 1.0179", \
          "0.0243643, 0.0913777, 0.142516, 0.228199, 0.372656, 0.614555, 1.01793" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=1 B=0 X2P=1 ZP=0; fall tables: input rises with A=1 B=1 X2P=0 ZP=0 */
        related_pin : "X1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.112043, 0.197348, 0.252186, 0.34241, 0.493167, 0.744332, 1.16289", \
          "0.144064, 0.229401, 0.284145, 0.374364, 0.525146, 0.776339, 1.19495", \
          "0.1663, 0.251722, 0.306289, 0.396578, 0.547348, 0.798553, 1.21716", \
          "0.198494, 0.284023, 0.339122, 0.42891, 0.579824, 0.830995, 1.24957", \
          "0.242508, 0.328819, 0.383808, 0.474039, 0.624829, 0.876035, 1.29462", \
          "0.300005, 0.387779, 0.442908, 0.533407, 0.684177, 0.935411, 1.35405", \
          "0.369898, 0.460604, 0.515884, 0.606519, 0.757344, 1.00856, 1.42718" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0217665, 0.130299, 0.208792, 0.338946, 0.55732, 0.921288, 1.52783", \
          "0.0219385, 0.130427, 0.208693, 0.338991, 0.557462, 0.92122, 1.52787", \
          "0.0221594, 0.130473, 0.208785, 0.338971, 0.557375, 0.921315, 1.52783", \
          "0.0226817, 0.130587, 0.208858, 0.339265, 0.55735, 0.921303, 1.52783", \
          "0.0238559, 0.131179, 0.209007, 0.339118, 0.557451, 0.921232, 1.52785", \
          "0.0266036, 0.131922, 0.209474, 0.339207, 0.55743, 0.921273, 1.52783", \
          "0.0318129, 0.133454, 0.210653, 0.339904, 0.557673, 0.921364, 1.52788" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.110348, 0.172623, 0.211573, 0.275667, 0.382832, 0.561368, 0.858846", \
          "0.142062, 0.204488, 0.243482, 0.307633, 0.414805, 0.593345, 0.89085", \
          "0.16483, 0.227346, 0.266323, 0.330581, 0.437567, 0.616085, 0.913584", \
          "0.199102, 0.262019, 0.301019, 0.365396, 0.472609, 0.651122, 0.948615", \
          "0.247932, 0.311923, 0.351061, 0.415599, 0.522798, 0.701305, 0.998782", \
          "0.315153, 0.381425, 0.420639, 0.485228, 0.592446, 0.770964, 1.06844", \
          "0.40507, 0.475212, 0.514774, 0.579109, 0.686094, 0.864557, 1.16202" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0163117, 0.0881854, 0.140134, 0.226642, 0.371905, 0.614152, 1.01761", \
          "0.0165543, 0.088244, 0.140126, 0.226615, 0.372057, 0.61409, 1.01764", \
          "0.0168262, 0.0884062, 0.140166, 0.226626, 0.371872, 0.614028, 1.01764", \
          "0.0174782, 0.0885321, 0.140238, 0.226668, 0.372069, 0.614085, 1.0176", \
          "0.0189099, 0.0889857, 0.140837, 0.227056, 0.3719, 0.614114, 1.01757", \
          "0.0219202, 0.0902183, 0.141415, 0.227374, 0.372115, 0.614047, 1.01759", \
          "0.0268516, 0.0927951, 0.142853, 0.228217, 0.372315, 0.614219, 1.01762" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=1 B=0 X1=0 ZP=1; fall tables: input rises with A=1 B=0 X1=0 ZP=1 */
        related_pin : "X2P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.124139, 0.209414, 0.264384, 0.354739, 0.505542, 0.756717, 1.17531", \
          "0.157823, 0.243206, 0.297951, 0.388157, 0.539053, 0.790248, 1.20884", \
          "0.181947, 0.267335, 0.322326, 0.412539, 0.563415, 0.814609, 1.23324", \
          "0.217453, 0.303219, 0.358498, 0.448124, 0.599607, 0.850781, 1.26941", \
          "0.266371, 0.352674, 0.407923, 0.498374, 0.649137, 0.900429, 1.31903", \
          "0.330597, 0.418058, 0.473355, 0.56381, 0.714663, 0.965921, 1.38455", \
          "0.410468, 0.500333, 0.555453, 0.645617, 0.79648, 1.04779, 1.46643" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0218527, 0.130245, 0.208744, 0.33912, 0.557462, 0.921295, 1.52787", \
          "0.0220029, 0.13036, 0.208752, 0.339102, 0.557389, 0.92133, 1.52784", \
          "0.0221936, 0.130396, 0.208707, 0.339048, 0.55729, 0.921252, 1.52788", \
          "0.0226369, 0.130459, 0.20881, 0.338941, 0.557429, 0.921231, 1.52787", \
          "0.0236849, 0.130763, 0.20887, 0.339272, 0.557441, 0.921252, 1.52786", \
          "0.0257237, 0.131497, 0.209259, 0.339351, 0.557278, 0.921238, 1.52787", \
          "0.0295141, 0.132542, 0.209738, 0.339712, 0.557409, 0.921258, 1.52786" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.122496, 0.185433, 0.224588, 0.288823, 0.396184, 0.574796, 0.872374", \
          "0.156658, 0.219653, 0.258771, 0.322991, 0.430263, 0.6089, 0.906502", \
          "0.181732, 0.244884, 0.284068, 0.348323, 0.455692, 0.634331, 0.931927", \
          "0.219827, 0.283014, 0.322379, 0.387564, 0.494414, 0.673204, 0.970766", \
          "0.274119, 0.337914, 0.377302, 0.44197, 0.549423, 0.728009, 1.02562", \
          "0.34977, 0.41465, 0.454036, 0.518877, 0.626248, 0.804859, 1.10246", \
          "0.450864, 0.518181, 0.557773, 0.622642, 0.730093, 0.908721, 1.20632" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0168036, 0.088592, 0.140493, 0.227004, 0.372378, 0.614292, 1.01784", \
          "0.0169283, 0.0887074, 0.140464, 0.226997, 0.372252, 0.614414, 1.01784", \
          "0.0171022, 0.0887166, 0.140551, 0.227119, 0.372195, 0.61425, 1.01787", \
          "0.0174262, 0.0888534, 0.14062, 0.227081, 0.372369, 0.614397, 1.01781", \
          "0.0181872, 0.0891749, 0.140627, 0.227346, 0.372362, 0.614416, 1.0178", \
          "0.0201052, 0.0897393, 0.141372, 0.22744, 0.372372, 0.614281, 1.0179", \
          "0.0236488, 0.0909957, 0.141892, 0.227971, 0.372655, 0.61445, 1.01793" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=1 B=0 X1=0 X2P=1; fall tables: input rises with A=1 B=0 X1=0 X2P=1 */
        related_pin : "ZP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.176716, 0.262396, 0.317538, 0.408084, 0.559071, 0.810258, 1.22885", \
          "0.206129, 0.291936, 0.34671, 0.436932, 0.58783, 0.83903, 1.25762", \
          "0.229604, 0.315506, 0.370343, 0.46058, 0.611452, 0.86265, 1.28128", \
          "0.26666, 0.352638, 0.407829, 0.498, 0.649113, 0.900286, 1.31892", \
          "0.320126, 0.406751, 0.462194, 0.552516, 0.703342, 0.954556, 1.37315", \
          "0.394858, 0.48209, 0.537004, 0.627893, 0.778661, 1.02989, 1.44853", \
          "0.496741, 0.585541, 0.640326, 0.731293, 0.882093, 1.13334, 1.55196" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0224732, 0.130436, 0.208848, 0.339087, 0.557464, 0.921257, 1.52775", \
          "0.022551, 0.130541, 0.208841, 0.339008, 0.557378, 0.921335, 1.52783", \
          "0.0226458, 0.130506, 0.208787, 0.339027, 0.557299, 0.921284, 1.52788", \
          "0.0229527, 0.13064, 0.208829, 0.339117, 0.557465, 0.921228, 1.52787", \
          "0.0235189, 0.130716, 0.209402, 0.33934, 0.557426, 0.921242, 1.52782", \
          "0.0248057, 0.13115, 0.209127, 0.339257, 0.557508, 0.921326, 1.52784", \
          "0.0272411, 0.132153, 0.209792, 0.339616, 0.557584, 0.921334, 1.52788" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.129705, 0.192646, 0.231833, 0.296128, 0.403461, 0.582076, 0.879669", \
          "0.163262, 0.226273, 0.2654, 0.329598, 0.436891, 0.615551, 0.913128", \
          "0.188323, 0.251406, 0.290605, 0.354848, 0.462318, 0.64096, 0.938552", \
          "0.227156, 0.290332, 0.329702, 0.394267, 0.501505, 0.68028, 0.977845", \
          "0.281657, 0.345689, 0.385157, 0.44964, 0.557131, 0.735719, 1.03332", \
          "0.354978, 0.419918, 0.459138, 0.524086, 0.631472, 0.810085, 1.10765", \
          "0.450545, 0.517655, 0.557186, 0.622116, 0.729556, 0.908175, 1.20577" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0168076, 0.0885901, 0.140435, 0.227054, 0.37227, 0.614396, 1.01781", \
          "0.0169015, 0.0887073, 0.140505, 0.226928, 0.372355, 0.614392, 1.01788", \
          "0.0170322, 0.0887325, 0.140467, 0.227115, 0.37217, 0.614245, 1.01788", \
          "0.0173545, 0.088782, 0.140613, 0.22699, 0.372203, 0.614401, 1.01787", \
          "0.0181368, 0.0890942, 0.140646, 0.227165, 0.372205, 0.614415, 1.01788", \
          "0.0199507, 0.0898164, 0.141437, 0.227292, 0.372502, 0.614286, 1.01788", \
          "0.0232947, 0.0911483, 0.141854, 0.228007, 0.372693, 0.61444, 1.01792" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0112313, 0.0122166, 0.0122896, 0.0123408, 0.0123781, 0.0124061, 0.0124279", \
          "0.0115221, 0.0118624, 0.0119339, 0.0119872, 0.0120265, 0.0120568, 0.0120809", \
          "0.0115608, 0.0118331, 0.0119202, 0.0119786, 0.0120199, 0.0120517, 0.0120774", \
          "0.0117735, 0.0121455, 0.0122027, 0.0121488, 0.0122156, 0.0122487, 0.0122754", \
          "0.0124689, 0.0128038, 0.0128693, 0.0129264, 0.0129168, 0.012892, 0.0129243", \
          "0.0141698, 0.014461, 0.014541, 0.0146083, 0.0146498, 0.0146682, 0.0145964", \
          "0.0179121, 0.0181387, 0.0182114, 0.0182868, 0.0183379, 0.0183741, 0.0183963" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0111889, 0.0121668, 0.012216, 0.0122461, 0.0122651, 0.0122769, 0.0122842", \
          "0.0115206, 0.0118098, 0.0118569, 0.0118882, 0.0119092, 0.0119228, 0.0119315", \
          "0.0114112, 0.011829, 0.011852, 0.0117975, 0.0118141, 0.0118289, 0.0118387", \
          "0.0113969, 0.0118006, 0.0118553, 0.0118875, 0.0118749, 0.0118471, 0.0118573", \
          "0.0117545, 0.0121303, 0.0121848, 0.0122294, 0.0122561, 0.0122642, 0.0121853", \
          "0.0130589, 0.0134211, 0.0134825, 0.0135425, 0.0135763, 0.0135956, 0.0136089", \
          "0.0164158, 0.0167177, 0.0167901, 0.0168514, 0.0168908, 0.0169155, 0.0169325" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0130415, 0.0141175, 0.0142122, 0.014279, 0.0143262, 0.0143642, 0.0143954", \
          "0.0128664, 0.0138123, 0.0139022, 0.0139718, 0.0140231, 0.0140624, 0.0140946", \
          "0.0135032, 0.0137889, 0.0138814, 0.0139517, 0.0140051, 0.0140458, 0.0140789", \
          "0.0136993, 0.0140748, 0.0141055, 0.0140912, 0.0141447, 0.0141905, 0.0142268", \
          "0.0142874, 0.014642, 0.0146995, 0.014763, 0.014736, 0.0147354, 0.0147753", \
          "0.0157407, 0.0160605, 0.0161327, 0.0162, 0.01624, 0.0162543, 0.0161867", \
          "0.0189967, 0.0192721, 0.0193502, 0.0194173, 0.0194648, 0.0194977, 0.0195168" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0112552, 0.0121956, 0.0122588, 0.0123013, 0.0123316, 0.0123542, 0.0123722", \
          "0.0115001, 0.0117961, 0.0118602, 0.0119044, 0.0119365, 0.0119601, 0.0119788", \
          "0.0113918, 0.0118068, 0.0118303, 0.011774, 0.0118193, 0.0118431, 0.011862", \
          "0.011356, 0.0117629, 0.0118113, 0.0118447, 0.011809, 0.011789, 0.0118092", \
          "0.0116055, 0.0119838, 0.0120413, 0.0120875, 0.0121096, 0.0121179, 0.0120393", \
          "0.0126527, 0.0130116, 0.0130771, 0.0131405, 0.0131748, 0.0131959, 0.0132081", \
          "0.0156237, 0.0159199, 0.0159961, 0.0160632, 0.0161075, 0.0161358, 0.0161541" \
          );
        }
      }
      internal_power () {
        related_pin : "X1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0107176, 0.0116587, 0.0117112, 0.0117382, 0.0117509, 0.0117565, 0.0117588", \
          "0.0109112, 0.0112095, 0.0112661, 0.0112989, 0.0113156, 0.0113236, 0.0113274", \
          "0.0109165, 0.0111915, 0.0112318, 0.0112695, 0.0112911, 0.0113021, 0.0113076", \
          "0.0111234, 0.0114917, 0.011557, 0.011485, 0.0115301, 0.0115438, 0.0115508", \
          "0.0118333, 0.0121547, 0.0122195, 0.012279, 0.01227, 0.0122256, 0.0122364", \
          "0.0135978, 0.0138799, 0.0139535, 0.0140162, 0.0140582, 0.0140762, 0.0139978", \
          "0.017547, 0.0177525, 0.0178313, 0.0179017, 0.0179534, 0.0179895, 0.0180107" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0102902, 0.0112522, 0.011291, 0.0113104, 0.0113205, 0.0113257, 0.0113285", \
          "0.0105791, 0.010856, 0.010898, 0.010921, 0.0109333, 0.0109397, 0.0109431", \
          "0.010554, 0.0109589, 0.0109754, 0.0109158, 0.010919, 0.0109271, 0.0109316", \
          "0.0107321, 0.0111324, 0.0111773, 0.011219, 0.0111988, 0.0111578, 0.0111622", \
          "0.0113861, 0.0117682, 0.0118198, 0.0118585, 0.0118784, 0.0118811, 0.0117962", \
          "0.0130602, 0.0134086, 0.0134723, 0.0135309, 0.013564, 0.0135804, 0.013589", \
          "0.0168529, 0.0171359, 0.0172079, 0.0172705, 0.0173103, 0.0173347, 0.0173491" \
          );
        }
      }
      internal_power () {
        related_pin : "X2P";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0129799, 0.0138843, 0.013947, 0.0139841, 0.0140049, 0.014016, 0.014022", \
          "0.0131987, 0.013511, 0.0135731, 0.0136142, 0.0136381, 0.0136512, 0.0136585", \
          "0.0132267, 0.0134966, 0.0135679, 0.0136117, 0.0136378, 0.0136526, 0.0136607", \
          "0.013435, 0.0138063, 0.013865, 0.0138125, 0.0138491, 0.0138663, 0.0138761", \
          "0.0141218, 0.0144655, 0.0145356, 0.0145857, 0.0145773, 0.0145418, 0.0145563", \
          "0.0158271, 0.0161245, 0.0162046, 0.0162676, 0.0163111, 0.0163304, 0.0162549", \
          "0.019672, 0.0199051, 0.0199792, 0.0200546, 0.0201088, 0.0201476, 0.0201715" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0107492, 0.0117429, 0.0118216, 0.0118794, 0.0119246, 0.0119617, 0.011994", \
          "0.0111136, 0.011412, 0.0114924, 0.0115523, 0.0115996, 0.0116377, 0.0116706", \
          "0.0111384, 0.0115512, 0.0115741, 0.0115272, 0.0115828, 0.0116215, 0.0116548", \
          "0.0113388, 0.0117364, 0.0117878, 0.0118235, 0.0117913, 0.0117831, 0.0118181", \
          "0.0119777, 0.0123623, 0.0124221, 0.0124637, 0.0124919, 0.0125003, 0.0124269", \
          "0.0135931, 0.0139448, 0.0140129, 0.0140695, 0.0141045, 0.0141265, 0.0141393", \
          "0.0172713, 0.0175687, 0.0176441, 0.0177072, 0.0177507, 0.0177803, 0.0177994" \
          );
        }
      }
      internal_power () {
        related_pin : "ZP";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.013904, 0.0149806, 0.0150752, 0.0151415, 0.015188, 0.0152262, 0.0152573", \
          "0.0137899, 0.0147896, 0.0148798, 0.014949, 0.0149999, 0.0150388, 0.0150709", \
          "0.0144362, 0.0147212, 0.0148138, 0.0148841, 0.0149365, 0.0149765, 0.0150092", \
          "0.014468, 0.0148434, 0.0148824, 0.0148645, 0.0149158, 0.0149595, 0.0149945", \
          "0.0147567, 0.0151195, 0.0151848, 0.0152324, 0.0152081, 0.0152026, 0.0152417", \
          "0.0158734, 0.0162104, 0.0162749, 0.0163389, 0.016376, 0.0163886, 0.0163181", \
          "0.0187965, 0.019085, 0.0191557, 0.0192236, 0.01927, 0.0193014, 0.0193195" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0117146, 0.0127088, 0.0127872, 0.0128449, 0.0128902, 0.0129273, 0.0129595", \
          "0.0121796, 0.0124869, 0.0125681, 0.0126297, 0.0126766, 0.0127144, 0.012747", \
          "0.0121475, 0.0125573, 0.0125789, 0.0125298, 0.0125889, 0.0126289, 0.0126628", \
          "0.0121563, 0.0125619, 0.0126153, 0.0126424, 0.012601, 0.0126045, 0.0126422", \
          "0.0124189, 0.0127905, 0.0128538, 0.0128932, 0.0129226, 0.0129293, 0.0128573", \
          "0.0134087, 0.0137699, 0.0138323, 0.0138859, 0.0139185, 0.0139392, 0.0139509", \
          "0.0162341, 0.0165431, 0.0166186, 0.0166804, 0.0167222, 0.0167503, 0.0167683" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00376287;
      rise_capacitance : 0.00387159;
      rise_capacitance_range (0.00386783, 0.00387159);
      fall_capacitance : 0.00365415;
      fall_capacitance_range (0.00365081, 0.00365415);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00382996;
      rise_capacitance : 0.00421097;
      rise_capacitance_range (0.00420975, 0.00421097);
      fall_capacitance : 0.00344895;
      fall_capacitance_range (0.00344864, 0.00344895);
    }
    pin (X1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00398703;
      rise_capacitance : 0.00395641;
      rise_capacitance_range (0.00395418, 0.00395641);
      fall_capacitance : 0.00401765;
      fall_capacitance_range (0.00401205, 0.00401765);
    }
    pin (X2P) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00406885;
      rise_capacitance : 0.0040889;
      rise_capacitance_range (0.00390775, 0.0040889);
      fall_capacitance : 0.0040488;
      fall_capacitance_range (0.00391378, 0.0040488);
    }
    pin (ZP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00362286;
      rise_capacitance : 0.0036879;
      rise_capacitance_range (0.00368738, 0.0036879);
      fall_capacitance : 0.00355783;
      fall_capacitance_range (0.00355641, 0.00355783);
    }
  }
}

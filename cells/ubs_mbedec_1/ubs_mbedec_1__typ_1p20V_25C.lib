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
          "0.117091, 0.202417, 0.257214, 0.34744, 0.498275, 0.749511, 1.16814", \
          "0.151424, 0.236824, 0.291631, 0.381835, 0.532679, 0.783917, 1.20255", \
          "0.175969, 0.261521, 0.316385, 0.406582, 0.557397, 0.808611, 1.22725", \
          "0.212043, 0.29795, 0.353065, 0.443543, 0.594376, 0.845551, 1.26413", \
          "0.261776, 0.348048, 0.403333, 0.494446, 0.644655, 0.895933, 1.31458", \
          "0.326684, 0.414144, 0.469397, 0.560425, 0.714446, 0.963316, 1.3847", \
          "0.407679, 0.497389, 0.552607, 0.642375, 0.792985, 1.0387, 1.45171" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.021821, 0.130309, 0.208667, 0.338898, 0.557228, 0.92118, 1.52779", \
          "0.0219839, 0.130457, 0.208684, 0.338921, 0.557264, 0.921189, 1.5278", \
          "0.0221623, 0.130583, 0.208912, 0.338965, 0.557289, 0.921241, 1.52782", \
          "0.0226181, 0.130753, 0.209154, 0.339407, 0.557624, 0.921376, 1.52794", \
          "0.0236449, 0.13082, 0.208894, 0.339439, 0.558346, 0.92175, 1.52833", \
          "0.025995, 0.13148, 0.209379, 0.33976, 0.557909, 0.922586, 1.52964", \
          "0.0302789, 0.132965, 0.210199, 0.339749, 0.558103, 0.922275, 1.52971" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.114622, 0.176948, 0.215912, 0.280031, 0.387222, 0.56577, 0.863284", \
          "0.144958, 0.20742, 0.246383, 0.31049, 0.417683, 0.59623, 0.893745", \
          "0.167377, 0.22996, 0.268943, 0.333071, 0.440284, 0.618825, 0.916331", \
          "0.201504, 0.264464, 0.303537, 0.367885, 0.474936, 0.653495, 0.951016", \
          "0.249981, 0.31379, 0.352981, 0.41733, 0.524945, 0.703108, 1.00043", \
          "0.316765, 0.382458, 0.421743, 0.486185, 0.594273, 0.776474, 1.07718", \
          "0.407743, 0.476769, 0.516277, 0.58048, 0.687013, 0.863243, 1.16187" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0163105, 0.0881792, 0.140053, 0.226569, 0.371793, 0.613926, 1.0175", \
          "0.0164856, 0.0882874, 0.140188, 0.226611, 0.371837, 0.613956, 1.01751", \
          "0.0167029, 0.088432, 0.140276, 0.226647, 0.371898, 0.613958, 1.01755", \
          "0.017254, 0.0885907, 0.140246, 0.226873, 0.37207, 0.614097, 1.01757", \
          "0.0184601, 0.0888769, 0.140632, 0.227085, 0.372, 0.615097, 1.01816", \
          "0.021143, 0.0899005, 0.14122, 0.22737, 0.372462, 0.614189, 1.0194", \
          "0.0255485, 0.0920058, 0.142508, 0.228014, 0.372739, 0.61483, 1.01951" \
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
          "0.172375, 0.258049, 0.312876, 0.403117, 0.553949, 0.805175, 1.22379", \
          "0.204464, 0.290345, 0.345142, 0.435378, 0.586201, 0.837425, 1.25604", \
          "0.231607, 0.317525, 0.372312, 0.462572, 0.613398, 0.86462, 1.28323", \
          "0.273656, 0.359754, 0.414821, 0.50494, 0.655701, 0.906856, 1.32547", \
          "0.333709, 0.420175, 0.475407, 0.566571, 0.719795, 0.968095, 1.38654", \
          "0.415921, 0.503227, 0.558437, 0.649057, 0.797455, 1.04816, 1.46561", \
          "0.526125, 0.615353, 0.670519, 0.761516, 0.914799, 1.16403, 1.58096" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0224797, 0.130434, 0.208717, 0.338914, 0.557233, 0.921183, 1.52779", \
          "0.0225973, 0.130557, 0.208815, 0.338968, 0.557248, 0.921202, 1.5278", \
          "0.0227228, 0.13058, 0.208932, 0.339065, 0.557296, 0.921249, 1.52783", \
          "0.0230334, 0.13082, 0.208849, 0.339173, 0.557521, 0.921288, 1.52792", \
          "0.0236699, 0.131018, 0.209241, 0.339369, 0.557461, 0.922202, 1.52819", \
          "0.0251445, 0.131376, 0.209353, 0.339115, 0.557941, 0.921583, 1.52884", \
          "0.0279292, 0.132206, 0.209923, 0.339904, 0.558436, 0.921461, 1.52838" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.123524, 0.186411, 0.225497, 0.28972, 0.397003, 0.575635, 0.873229", \
          "0.155212, 0.218235, 0.257287, 0.321518, 0.428798, 0.607424, 0.905017", \
          "0.178462, 0.241579, 0.280741, 0.344988, 0.452264, 0.630913, 0.928497", \
          "0.213842, 0.277261, 0.316569, 0.381181, 0.488811, 0.667457, 0.96501", \
          "0.262893, 0.326766, 0.366057, 0.430728, 0.538396, 0.716582, 1.01378", \
          "0.326217, 0.391448, 0.430825, 0.49554, 0.603886, 0.7867, 1.08459", \
          "0.405621, 0.473492, 0.512968, 0.57726, 0.683767, 0.860117, 1.1589" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0167116, 0.0885636, 0.140406, 0.226886, 0.372078, 0.614186, 1.01775", \
          "0.0168481, 0.088764, 0.140546, 0.226927, 0.372131, 0.61422, 1.01776", \
          "0.0170152, 0.088669, 0.140686, 0.22709, 0.37219, 0.614282, 1.01781", \
          "0.0173621, 0.0888331, 0.140555, 0.227015, 0.372697, 0.614457, 1.01798", \
          "0.0182372, 0.0890459, 0.140879, 0.227081, 0.372388, 0.615222, 1.01803", \
          "0.0204274, 0.0898147, 0.141179, 0.227524, 0.372391, 0.614564, 1.01961", \
          "0.0243932, 0.0914007, 0.142241, 0.228199, 0.372976, 0.615013, 1.01981" \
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
          "0.112043, 0.197346, 0.252099, 0.342269, 0.493045, 0.744234, 1.16283", \
          "0.144065, 0.229397, 0.284156, 0.37435, 0.525132, 0.776327, 1.19492", \
          "0.166302, 0.251715, 0.306432, 0.39663, 0.547432, 0.798652, 1.21724", \
          "0.198493, 0.284169, 0.338976, 0.42932, 0.580128, 0.831335, 1.24995", \
          "0.242696, 0.328912, 0.383881, 0.474082, 0.624959, 0.876979, 1.29556", \
          "0.300076, 0.387846, 0.442932, 0.533829, 0.684554, 0.938543, 1.35271", \
          "0.369952, 0.460706, 0.516044, 0.606781, 0.757297, 1.01401, 1.42067" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0217665, 0.130295, 0.20866, 0.338895, 0.557226, 0.921178, 1.52779", \
          "0.0219194, 0.13039, 0.20873, 0.338943, 0.557252, 0.921198, 1.5278", \
          "0.0221475, 0.130414, 0.208785, 0.339079, 0.557331, 0.921238, 1.52782", \
          "0.0227042, 0.13076, 0.209021, 0.339562, 0.557486, 0.921366, 1.52781", \
          "0.0238815, 0.131027, 0.209012, 0.339069, 0.557786, 0.921471, 1.52837", \
          "0.0265797, 0.131677, 0.209578, 0.339591, 0.558345, 0.922917, 1.52824", \
          "0.0317612, 0.133242, 0.210753, 0.339875, 0.558552, 0.921979, 1.52854" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.110348, 0.172621, 0.211549, 0.275633, 0.382795, 0.561322, 0.858821", \
          "0.142063, 0.204563, 0.243505, 0.307578, 0.414736, 0.593264, 0.890759", \
          "0.16483, 0.227426, 0.266434, 0.330533, 0.437728, 0.616244, 0.913731", \
          "0.199105, 0.262127, 0.301166, 0.365497, 0.472595, 0.651127, 0.948642", \
          "0.248028, 0.312046, 0.351207, 0.415603, 0.522977, 0.701186, 0.998773", \
          "0.315237, 0.381524, 0.420793, 0.485229, 0.593211, 0.77522, 1.07646", \
          "0.405119, 0.4753, 0.514912, 0.579109, 0.685604, 0.861922, 1.16061" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0163117, 0.0881832, 0.140058, 0.226572, 0.371792, 0.613925, 1.0175", \
          "0.0165396, 0.0882893, 0.140135, 0.226657, 0.371818, 0.61394, 1.01752", \
          "0.0168354, 0.088474, 0.14022, 0.22666, 0.371848, 0.614001, 1.01756", \
          "0.0174573, 0.0885694, 0.140259, 0.226801, 0.371952, 0.614048, 1.01761", \
          "0.0188707, 0.088988, 0.140624, 0.227055, 0.371995, 0.615101, 1.01821", \
          "0.0219172, 0.090186, 0.141299, 0.227374, 0.372487, 0.614241, 1.0194", \
          "0.0268444, 0.0926901, 0.142792, 0.228217, 0.372741, 0.61476, 1.01952" \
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
          "0.124138, 0.20941, 0.264204, 0.354421, 0.505235, 0.756449, 1.17506", \
          "0.157824, 0.243248, 0.298044, 0.388257, 0.539074, 0.79029, 1.2089", \
          "0.181949, 0.267556, 0.32228, 0.412515, 0.563332, 0.814568, 1.23318", \
          "0.217453, 0.303193, 0.358191, 0.448505, 0.599336, 0.850525, 1.26909", \
          "0.266467, 0.352731, 0.407995, 0.49869, 0.64899, 0.899374, 1.31793", \
          "0.330671, 0.418235, 0.473451, 0.564514, 0.718159, 0.968024, 1.38716", \
          "0.410528, 0.500461, 0.555523, 0.645214, 0.795676, 1.04064, 1.44318" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0218527, 0.130249, 0.208627, 0.338884, 0.557224, 0.921179, 1.52779", \
          "0.0220325, 0.130404, 0.208716, 0.338932, 0.557248, 0.921194, 1.52779", \
          "0.0221994, 0.130492, 0.208749, 0.339055, 0.557316, 0.921252, 1.52783", \
          "0.022639, 0.130473, 0.209009, 0.339124, 0.557645, 0.92143, 1.52794", \
          "0.0236519, 0.130694, 0.208815, 0.339294, 0.55833, 0.921815, 1.52829", \
          "0.025745, 0.131426, 0.209403, 0.339692, 0.557668, 0.922349, 1.52969", \
          "0.0295026, 0.132499, 0.21001, 0.339613, 0.558228, 0.922108, 1.52934" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.122496, 0.185432, 0.224527, 0.288755, 0.396042, 0.574676, 0.87227", \
          "0.156659, 0.219746, 0.258802, 0.323046, 0.430328, 0.608953, 0.906549", \
          "0.181732, 0.244928, 0.284081, 0.348379, 0.455641, 0.634292, 0.931876", \
          "0.219827, 0.283223, 0.322568, 0.387087, 0.49479, 0.673436, 0.971017", \
          "0.274227, 0.338004, 0.377319, 0.441983, 0.549663, 0.729006, 1.02648", \
          "0.34985, 0.414821, 0.454178, 0.518877, 0.627085, 0.806598, 1.1043", \
          "0.450911, 0.518307, 0.557868, 0.622642, 0.730805, 0.910046, 1.2059" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0168036, 0.0885919, 0.140425, 0.226897, 0.372083, 0.61419, 1.01775", \
          "0.0169603, 0.0887212, 0.140554, 0.226968, 0.372138, 0.614218, 1.01777", \
          "0.0170927, 0.0888342, 0.140726, 0.227089, 0.372141, 0.614253, 1.01781", \
          "0.0174259, 0.0889421, 0.140777, 0.227285, 0.372613, 0.614385, 1.01797", \
          "0.0181988, 0.0891358, 0.140659, 0.227342, 0.372429, 0.614821, 1.01834", \
          "0.0201272, 0.0896392, 0.141219, 0.22744, 0.372897, 0.614529, 1.01913", \
          "0.0236539, 0.0910358, 0.141915, 0.227971, 0.373015, 0.61491, 1.01843" \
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
          "0.176716, 0.262391, 0.317217, 0.407458, 0.55829, 0.809516, 1.22813", \
          "0.206131, 0.291977, 0.346788, 0.437012, 0.58784, 0.839062, 1.25768", \
          "0.229606, 0.315513, 0.370344, 0.460572, 0.611425, 0.862631, 1.28124", \
          "0.26666, 0.352822, 0.407928, 0.498195, 0.648963, 0.900147, 1.31878", \
          "0.320296, 0.406778, 0.462057, 0.552752, 0.704896, 0.954003, 1.37292", \
          "0.394965, 0.482226, 0.537448, 0.628607, 0.780364, 1.03314, 1.45103", \
          "0.496819, 0.58556, 0.640833, 0.731729, 0.882864, 1.13377, 1.55016" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0224732, 0.13043, 0.208716, 0.338915, 0.557234, 0.921183, 1.52779", \
          "0.0225704, 0.130589, 0.208797, 0.338956, 0.557261, 0.921196, 1.52779", \
          "0.0226787, 0.130578, 0.20898, 0.339015, 0.557272, 0.921245, 1.52782", \
          "0.0229549, 0.130712, 0.208831, 0.339346, 0.557392, 0.921295, 1.52786", \
          "0.0235451, 0.130953, 0.208925, 0.339636, 0.557707, 0.922025, 1.52834", \
          "0.0248225, 0.131201, 0.209441, 0.339766, 0.557925, 0.922021, 1.52942", \
          "0.0271885, 0.132133, 0.209836, 0.339859, 0.558218, 0.921423, 1.53002" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.129705, 0.192645, 0.231739, 0.295966, 0.403254, 0.581887, 0.879482", \
          "0.163262, 0.226389, 0.265471, 0.329697, 0.436984, 0.615615, 0.913208", \
          "0.188325, 0.251502, 0.29077, 0.354999, 0.462267, 0.640897, 0.938494", \
          "0.227155, 0.290495, 0.329769, 0.394239, 0.502055, 0.680666, 0.978232", \
          "0.282027, 0.345824, 0.385121, 0.449693, 0.557279, 0.737684, 1.0348", \
          "0.355083, 0.42, 0.459417, 0.524086, 0.632502, 0.811555, 1.11011", \
          "0.450619, 0.517768, 0.55733, 0.622115, 0.730221, 0.90927, 1.20433" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0168076, 0.0885905, 0.140425, 0.226898, 0.372083, 0.61419, 1.01775", \
          "0.0169302, 0.0887616, 0.140554, 0.226936, 0.372127, 0.614222, 1.01775", \
          "0.0170274, 0.0887622, 0.14052, 0.227045, 0.372262, 0.614281, 1.01778", \
          "0.017355, 0.0889258, 0.140581, 0.22736, 0.372369, 0.614391, 1.0179", \
          "0.0181225, 0.0890996, 0.140689, 0.227158, 0.372626, 0.614575, 1.01852", \
          "0.0199546, 0.0897427, 0.141064, 0.227292, 0.372731, 0.614508, 1.0189", \
          "0.0232707, 0.0909441, 0.141889, 0.228007, 0.373054, 0.614943, 1.01852" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0112427, 0.0122169, 0.0122912, 0.0123412, 0.0123783, 0.0124062, 0.012428", \
          "0.0115216, 0.0118859, 0.0119593, 0.0120014, 0.0120429, 0.0120711, 0.012094", \
          "0.0115604, 0.0118397, 0.0119258, 0.0119732, 0.0120131, 0.0120436, 0.0120694", \
          "0.0117731, 0.0121455, 0.012198, 0.0121801, 0.0122157, 0.0122468, 0.0122714", \
          "0.012464, 0.0128323, 0.012897, 0.0128616, 0.0128628, 0.0128541, 0.012877", \
          "0.0141674, 0.0144642, 0.0145835, 0.01469, 0.0146534, 0.0147453, 0.0148903", \
          "0.0179102, 0.0181146, 0.0181541, 0.0182247, 0.0182017, 0.0182426, 0.0184737" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0112059, 0.0121709, 0.0122171, 0.0122468, 0.0122651, 0.012276, 0.0122831", \
          "0.0115204, 0.0118403, 0.0118615, 0.0119013, 0.0119157, 0.0119298, 0.0119343", \
          "0.0114111, 0.0118086, 0.0118551, 0.011813, 0.0118242, 0.0118344, 0.0118419", \
          "0.0113967, 0.011799, 0.0118488, 0.0118849, 0.0118555, 0.0118227, 0.0118288", \
          "0.0117379, 0.0121434, 0.012216, 0.0122301, 0.0122287, 0.0121628, 0.0121207", \
          "0.0130571, 0.0134173, 0.0134716, 0.0135533, 0.0137682, 0.0145989, 0.0136688", \
          "0.0164138, 0.0167096, 0.0167714, 0.016797, 0.0166616, 0.0163441, 0.0168711" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0130591, 0.0141179, 0.0142111, 0.014277, 0.0143264, 0.0143644, 0.0143955", \
          "0.0128674, 0.013825, 0.0139203, 0.013987, 0.0140346, 0.0140725, 0.0141056", \
          "0.013503, 0.013804, 0.0138683, 0.0139334, 0.0139861, 0.0140311, 0.0140601", \
          "0.0136991, 0.0140579, 0.014097, 0.0140962, 0.0141491, 0.0141907, 0.0142231", \
          "0.0142847, 0.0146373, 0.0146468, 0.0146983, 0.0147672, 0.0147708, 0.0147987", \
          "0.0157389, 0.0160634, 0.0161532, 0.0162075, 0.0158806, 0.0161976, 0.01625", \
          "0.0189957, 0.0192701, 0.0193648, 0.0196328, 0.0194484, 0.0195207, 0.0197516" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0112794, 0.0122027, 0.0122597, 0.0123021, 0.012332, 0.0123538, 0.0123719", \
          "0.0115, 0.0118054, 0.0118882, 0.0119214, 0.0119464, 0.0119707, 0.0119879", \
          "0.0113925, 0.0117979, 0.0118346, 0.0117839, 0.0118263, 0.0118428, 0.0118584", \
          "0.0113566, 0.011782, 0.0118273, 0.0118328, 0.0118186, 0.0117898, 0.0118057", \
          "0.0115931, 0.0119846, 0.0120885, 0.0121738, 0.012105, 0.0120263, 0.0119867", \
          "0.0126498, 0.0130074, 0.0130643, 0.0132128, 0.0132301, 0.0142268, 0.0132721", \
          "0.0156219, 0.0159108, 0.0159693, 0.0160045, 0.0158583, 0.0155092, 0.0162014" \
          );
        }
      }
      internal_power () {
        related_pin : "X1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0107439, 0.011662, 0.0117124, 0.0117385, 0.0117513, 0.0117568, 0.0117593", \
          "0.0109111, 0.0112208, 0.01128, 0.0113101, 0.0113233, 0.0113299, 0.0113328", \
          "0.0109158, 0.011192, 0.0112428, 0.0112859, 0.0113031, 0.0113109, 0.0113154", \
          "0.0111235, 0.0114657, 0.0115542, 0.011538, 0.0115373, 0.011557, 0.0115595", \
          "0.0118286, 0.012156, 0.0122073, 0.0122174, 0.0122566, 0.012232, 0.0122318", \
          "0.0135952, 0.0138746, 0.0139167, 0.0142543, 0.014067, 0.0140614, 0.0141811", \
          "0.0175458, 0.0177477, 0.0178479, 0.0177413, 0.0174924, 0.0180144, 0.0182987" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0103346, 0.0112544, 0.0112933, 0.0113092, 0.0113192, 0.0113248, 0.0113268", \
          "0.0105789, 0.0108646, 0.0109073, 0.010936, 0.0109405, 0.0109422, 0.0109455", \
          "0.0105538, 0.0109397, 0.010973, 0.0109268, 0.0109293, 0.0109319, 0.0109336", \
          "0.0107321, 0.0111182, 0.0111589, 0.0112133, 0.0111931, 0.0111549, 0.011155", \
          "0.0113815, 0.0117738, 0.0118476, 0.0118654, 0.0118422, 0.0118081, 0.0117802", \
          "0.013058, 0.0134051, 0.0134809, 0.0135342, 0.0137491, 0.014573, 0.0136499", \
          "0.0168514, 0.0171291, 0.0171871, 0.0172401, 0.0170749, 0.016702, 0.0173515" \
          );
        }
      }
      internal_power () {
        related_pin : "X2P";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0130055, 0.0138861, 0.0139497, 0.0139856, 0.014006, 0.0140171, 0.0140228", \
          "0.0131988, 0.0135421, 0.0135929, 0.0136326, 0.0136534, 0.013668, 0.0136736", \
          "0.0132271, 0.0134959, 0.0135645, 0.0136146, 0.0136373, 0.0136495, 0.0136544", \
          "0.0134347, 0.0137946, 0.0138554, 0.0138256, 0.0138469, 0.0138626, 0.0138706", \
          "0.0141177, 0.0144869, 0.0145663, 0.0144886, 0.0145494, 0.0145008, 0.0145071", \
          "0.0158248, 0.0161251, 0.0162523, 0.0163349, 0.0162882, 0.0163631, 0.0163807", \
          "0.0196708, 0.0198803, 0.0199222, 0.0199805, 0.0199381, 0.0198993, 0.020011" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0107762, 0.0117447, 0.0118238, 0.0118808, 0.0119235, 0.0119612, 0.0119931", \
          "0.0111137, 0.0114151, 0.0115189, 0.0115682, 0.0116089, 0.0116483, 0.0116801", \
          "0.0111391, 0.0115489, 0.0115749, 0.0115539, 0.0115902, 0.011622, 0.0116525", \
          "0.0113391, 0.011753, 0.011789, 0.0118162, 0.0117966, 0.0117808, 0.0118222", \
          "0.0119741, 0.0123546, 0.0124217, 0.0125712, 0.0125813, 0.0124425, 0.0124078", \
          "0.0135909, 0.0139425, 0.0140279, 0.0141173, 0.0139003, 0.0148099, 0.014202", \
          "0.0172698, 0.0175692, 0.0176656, 0.0178287, 0.017866, 0.0176588, 0.017451" \
          );
        }
      }
      internal_power () {
        related_pin : "ZP";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0139336, 0.0149842, 0.0150737, 0.01514, 0.0151896, 0.0152278, 0.0152592", \
          "0.013791, 0.0148173, 0.0148931, 0.0149602, 0.0150077, 0.0150483, 0.0150786", \
          "0.0144361, 0.0147146, 0.0148056, 0.0148691, 0.0149203, 0.0149595, 0.0149927", \
          "0.0144678, 0.0148597, 0.0148731, 0.0148752, 0.0149083, 0.0149615, 0.0149919", \
          "0.014753, 0.0151188, 0.0151136, 0.015358, 0.0152292, 0.0152306, 0.0152659", \
          "0.015872, 0.0162002, 0.0163378, 0.0166013, 0.0160763, 0.0163207, 0.0164703", \
          "0.0187953, 0.019084, 0.0191539, 0.0194296, 0.0191713, 0.0192269, 0.0195956" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0117526, 0.0127089, 0.0127905, 0.0128445, 0.0128898, 0.0129274, 0.0129593", \
          "0.0121802, 0.0125076, 0.0125841, 0.0126526, 0.0126918, 0.0127303, 0.0127584", \
          "0.0121467, 0.0125739, 0.012578, 0.012547, 0.0125888, 0.0126235, 0.0126611", \
          "0.0121556, 0.0125632, 0.0126111, 0.0126297, 0.012596, 0.0125834, 0.012629", \
          "0.0123982, 0.0127926, 0.0128288, 0.0130032, 0.0131253, 0.0129427, 0.0128752", \
          "0.0134059, 0.0137641, 0.0138279, 0.0138964, 0.0136843, 0.0144413, 0.0140042", \
          "0.0162324, 0.0165467, 0.0166415, 0.0168025, 0.016831, 0.0166493, 0.0163469" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00376118;
      rise_capacitance : 0.00387159;
      rise_capacitance_range (0.00386794, 0.00387159);
      fall_capacitance : 0.00365076;
      fall_capacitance_range (0.00365063, 0.00365076);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0038299;
      rise_capacitance : 0.00421109;
      rise_capacitance_range (0.00420975, 0.00421109);
      fall_capacitance : 0.00344872;
      fall_capacitance_range (0.00344538, 0.00344872);
    }
    pin (X1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00398524;
      rise_capacitance : 0.00395642;
      rise_capacitance_range (0.00395426, 0.00395642);
      fall_capacitance : 0.00401407;
      fall_capacitance_range (0.0040119, 0.00401407);
    }
    pin (X2P) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00406734;
      rise_capacitance : 0.0040889;
      rise_capacitance_range (0.00390775, 0.0040889);
      fall_capacitance : 0.00404577;
      fall_capacitance_range (0.00391151, 0.00404577);
    }
    pin (ZP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00362205;
      rise_capacitance : 0.00368799;
      rise_capacitance_range (0.00368738, 0.00368799);
      fall_capacitance : 0.00355611;
      fall_capacitance_range (0.00355358, 0.00355611);
    }
  }
}

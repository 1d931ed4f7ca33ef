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
          "0.151479, 0.23672, 0.291631, 0.381835, 0.532679, 0.783917, 1.20255", \
          "0.17617, 0.261305, 0.316339, 0.406582, 0.557397, 0.808611, 1.22725", \
          "0.212894, 0.297528, 0.352701, 0.443253, 0.594376, 0.845551, 1.26413", \
          "0.263629, 0.34774, 0.402924, 0.4936, 0.645099, 0.896021, 1.31458", \
          "0.332704, 0.413886, 0.469021, 0.559607, 0.711057, 0.965705, 1.38188", \
          "0.379499, 0.497369, 0.552507, 0.642794, 0.793107, 1.04388, 1.45679" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.021821, 0.130309, 0.208667, 0.338898, 0.557228, 0.92118, 1.52779", \
          "0.0221218, 0.130327, 0.208684, 0.338921, 0.557264, 0.921189, 1.5278", \
          "0.0225054, 0.130369, 0.208753, 0.338965, 0.557289, 0.921241, 1.52782", \
          "0.0241751, 0.130473, 0.208869, 0.339166, 0.557624, 0.921376, 1.52794", \
          "0.0319947, 0.130747, 0.208993, 0.339234, 0.55766, 0.921703, 1.52833", \
          "0.0511458, 0.131413, 0.209375, 0.339319, 0.557436, 0.921898, 1.52849", \
          "0.0751073, 0.132805, 0.210227, 0.339713, 0.557626, 0.921765, 1.52883" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.114622, 0.176948, 0.215912, 0.280031, 0.387222, 0.56577, 0.863284", \
          "0.144966, 0.207351, 0.246397, 0.31049, 0.417683, 0.59623, 0.893745", \
          "0.167356, 0.229901, 0.268915, 0.333041, 0.440284, 0.618825, 0.916331", \
          "0.201736, 0.264365, 0.303439, 0.367642, 0.47503, 0.653495, 0.951016", \
          "0.251757, 0.313641, 0.352813, 0.417117, 0.524587, 0.703359, 1.00049", \
          "0.323258, 0.382384, 0.421628, 0.485898, 0.593363, 0.772737, 1.07391", \
          "0.382744, 0.476736, 0.516258, 0.580525, 0.687552, 0.865392, 1.1608" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0163105, 0.0881792, 0.140053, 0.226569, 0.371793, 0.613926, 1.0175", \
          "0.0168087, 0.0882149, 0.140151, 0.226611, 0.371837, 0.613956, 1.01751", \
          "0.0176227, 0.0882748, 0.140121, 0.226643, 0.371898, 0.613958, 1.01755", \
          "0.0196741, 0.0884224, 0.14023, 0.226663, 0.372011, 0.614097, 1.01757", \
          "0.0229885, 0.088801, 0.14044, 0.226793, 0.37187, 0.614276, 1.01768", \
          "0.0496339, 0.0898728, 0.141015, 0.227028, 0.372043, 0.614266, 1.01809", \
          "0.0679745, 0.0919655, 0.14238, 0.227833, 0.372389, 0.614288, 1.01829" \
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
          "0.204514, 0.290148, 0.345142, 0.435378, 0.586201, 0.837425, 1.25604", \
          "0.231753, 0.31736, 0.372269, 0.462572, 0.613398, 0.86462, 1.28323", \
          "0.273948, 0.359557, 0.414523, 0.505088, 0.655701, 0.906856, 1.32547", \
          "0.33494, 0.419971, 0.475041, 0.565636, 0.717376, 0.971031, 1.38654", \
          "0.410672, 0.50307, 0.55813, 0.648601, 0.799932, 1.04833, 1.46702", \
          "0.542556, 0.615189, 0.670327, 0.760823, 0.912364, 1.16586, 1.58254" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0224797, 0.130434, 0.208717, 0.338914, 0.557233, 0.921183, 1.52779", \
          "0.022862, 0.13045, 0.208815, 0.338968, 0.557248, 0.921202, 1.5278", \
          "0.0237064, 0.130478, 0.208861, 0.339065, 0.557296, 0.921249, 1.52783", \
          "0.0248713, 0.130552, 0.208805, 0.339058, 0.557521, 0.921288, 1.52792", \
          "0.0315718, 0.130721, 0.209011, 0.339112, 0.557373, 0.921644, 1.52819", \
          "0.0490599, 0.131094, 0.209186, 0.339184, 0.557647, 0.92134, 1.52863", \
          "0.0746951, 0.131985, 0.209652, 0.339512, 0.557717, 0.921435, 1.52887" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.123524, 0.186411, 0.225497, 0.28972, 0.397003, 0.575635, 0.873229", \
          "0.155234, 0.218149, 0.257299, 0.321518, 0.428798, 0.607424, 0.905017", \
          "0.17867, 0.241489, 0.280667, 0.344941, 0.452264, 0.630913, 0.928497", \
          "0.215023, 0.277076, 0.31636, 0.380807, 0.488465, 0.667457, 0.96501", \
          "0.263166, 0.32665, 0.365904, 0.430346, 0.537976, 0.716959, 1.01412", \
          "0.33167, 0.391353, 0.430691, 0.49512, 0.602775, 0.782508, 1.0842", \
          "0.376373, 0.473467, 0.512934, 0.57731, 0.684523, 0.862323, 1.1578" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0167116, 0.0885636, 0.140406, 0.226886, 0.372078, 0.614186, 1.01775", \
          "0.0172015, 0.0885903, 0.140448, 0.226927, 0.372131, 0.61422, 1.01776", \
          "0.0175397, 0.0886315, 0.14054, 0.227008, 0.37219, 0.614282, 1.01781", \
          "0.0205148, 0.0887329, 0.140552, 0.227019, 0.372366, 0.614457, 1.01798", \
          "0.0330949, 0.0889949, 0.140722, 0.22713, 0.37225, 0.614442, 1.01838", \
          "0.0435805, 0.0897435, 0.141126, 0.227317, 0.372488, 0.614681, 1.01807", \
          "0.0675972, 0.0913852, 0.142177, 0.227962, 0.372593, 0.614708, 1.01859" \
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
          "0.144118, 0.229332, 0.284156, 0.37435, 0.525132, 0.776327, 1.19492", \
          "0.166491, 0.251623, 0.306495, 0.39663, 0.547432, 0.798652, 1.21724", \
          "0.198728, 0.284002, 0.338936, 0.429222, 0.580128, 0.831335, 1.24995", \
          "0.242514, 0.328767, 0.383769, 0.474103, 0.62493, 0.876114, 1.29556", \
          "0.297016, 0.387648, 0.44272, 0.533252, 0.684456, 0.93596, 1.35682", \
          "0.370156, 0.460547, 0.515885, 0.606362, 0.757536, 1.00847, 1.43221" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0217665, 0.130295, 0.20866, 0.338895, 0.557226, 0.921178, 1.52779", \
          "0.0220896, 0.130318, 0.20873, 0.338943, 0.557252, 0.921198, 1.5278", \
          "0.0226416, 0.130369, 0.208724, 0.339079, 0.557331, 0.921238, 1.52782", \
          "0.0259992, 0.130484, 0.208851, 0.338982, 0.557486, 0.921366, 1.52781", \
          "0.032776, 0.130769, 0.208974, 0.339111, 0.557548, 0.921367, 1.52837", \
          "0.0636975, 0.131621, 0.209463, 0.339338, 0.557515, 0.921617, 1.52898", \
          "0.067733, 0.133164, 0.21056, 0.339783, 0.557613, 0.92193, 1.52807" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.110348, 0.172621, 0.211549, 0.275633, 0.382795, 0.561322, 0.858821", \
          "0.142093, 0.204453, 0.243481, 0.307578, 0.414736, 0.593264, 0.890759", \
          "0.16485, 0.227382, 0.266395, 0.330502, 0.437728, 0.616244, 0.913731", \
          "0.199401, 0.262036, 0.30109, 0.365289, 0.472609, 0.651127, 0.948642", \
          "0.249976, 0.311918, 0.351081, 0.415351, 0.522782, 0.701394, 0.998553", \
          "0.320936, 0.381454, 0.420692, 0.48494, 0.592389, 0.771646, 1.07265", \
          "0.378532, 0.475285, 0.514873, 0.579127, 0.686149, 0.863979, 1.15946" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0163117, 0.0881832, 0.140058, 0.226572, 0.371792, 0.613925, 1.0175", \
          "0.0168961, 0.0882311, 0.140182, 0.226657, 0.371818, 0.61394, 1.01752", \
          "0.0179531, 0.0883083, 0.140185, 0.226639, 0.371848, 0.614001, 1.01756", \
          "0.0191128, 0.088462, 0.140211, 0.226716, 0.37207, 0.614048, 1.01761", \
          "0.0248752, 0.088891, 0.140403, 0.226824, 0.371874, 0.614326, 1.01776", \
          "0.05472, 0.0901376, 0.141158, 0.227005, 0.372008, 0.614245, 1.01812", \
          "0.0678305, 0.0926002, 0.142755, 0.228018, 0.372357, 0.614313, 1.01829" \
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
          "0.157868, 0.243096, 0.298044, 0.388257, 0.539074, 0.79029, 1.2089", \
          "0.182066, 0.267282, 0.322318, 0.412515, 0.563332, 0.814568, 1.23318", \
          "0.217976, 0.302976, 0.358044, 0.448445, 0.599336, 0.850525, 1.26909", \
          "0.267005, 0.352525, 0.407579, 0.498174, 0.649343, 0.900408, 1.31793", \
          "0.33646, 0.418028, 0.473095, 0.563638, 0.715175, 0.969373, 1.38662", \
          "0.381045, 0.500421, 0.555458, 0.645816, 0.795919, 1.04653, 1.45875" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0218527, 0.130249, 0.208627, 0.338884, 0.557224, 0.921179, 1.52779", \
          "0.0222375, 0.130267, 0.208716, 0.338932, 0.557248, 0.921194, 1.52779", \
          "0.0233866, 0.130303, 0.208811, 0.339055, 0.557316, 0.921252, 1.52783", \
          "0.023953, 0.130388, 0.208827, 0.339031, 0.557645, 0.92143, 1.52794", \
          "0.035008, 0.130609, 0.208787, 0.339183, 0.55766, 0.92171, 1.52829", \
          "0.0493355, 0.131181, 0.209145, 0.339189, 0.55735, 0.921894, 1.52832", \
          "0.075643, 0.132456, 0.209913, 0.339558, 0.557705, 0.921806, 1.52886" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.122496, 0.185432, 0.224527, 0.288755, 0.396042, 0.574676, 0.87227", \
          "0.156709, 0.219649, 0.258809, 0.323046, 0.430328, 0.608953, 0.906549", \
          "0.181907, 0.244801, 0.284038, 0.348322, 0.455641, 0.634292, 0.931876", \
          "0.220194, 0.283064, 0.32235, 0.386787, 0.494414, 0.673436, 0.971017", \
          "0.27702, 0.337906, 0.37718, 0.441579, 0.54931, 0.728261, 1.0267", \
          "0.339267, 0.414737, 0.454038, 0.518477, 0.62612, 0.805617, 1.10418", \
          "0.455111, 0.518217, 0.557703, 0.622194, 0.729895, 0.909307, 1.20762" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0168036, 0.0885919, 0.140425, 0.226897, 0.372083, 0.61419, 1.01775", \
          "0.0172692, 0.0886231, 0.140505, 0.226968, 0.372138, 0.614218, 1.01777", \
          "0.0186258, 0.0886691, 0.14055, 0.226957, 0.372141, 0.614253, 1.01781", \
          "0.0189964, 0.0887449, 0.140614, 0.227082, 0.372369, 0.614385, 1.01797", \
          "0.0313758, 0.0889706, 0.140629, 0.227152, 0.372307, 0.614672, 1.01853", \
          "0.0533391, 0.0896097, 0.141026, 0.227293, 0.372447, 0.614357, 1.01838", \
          "0.0445163, 0.0909559, 0.14189, 0.227683, 0.372454, 0.614462, 1.01804" \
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
          "0.206183, 0.291811, 0.346788, 0.437012, 0.58784, 0.839062, 1.25768", \
          "0.229707, 0.315341, 0.370277, 0.460572, 0.611425, 0.862631, 1.28124", \
          "0.26719, 0.352537, 0.407631, 0.498226, 0.648963, 0.900147, 1.31878", \
          "0.322055, 0.406526, 0.461632, 0.552282, 0.703651, 0.956055, 1.37292", \
          "0.402988, 0.481982, 0.537087, 0.627613, 0.779294, 1.03148, 1.45184", \
          "0.49042, 0.585423, 0.640527, 0.731051, 0.882615, 1.13422, 1.55198" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0224732, 0.13043, 0.208716, 0.338915, 0.557234, 0.921183, 1.52779", \
          "0.0227612, 0.130445, 0.208797, 0.338956, 0.557261, 0.921196, 1.52779", \
          "0.0236609, 0.130469, 0.208788, 0.339015, 0.557272, 0.921245, 1.52782", \
          "0.0252995, 0.130535, 0.208831, 0.339092, 0.557392, 0.921295, 1.52786", \
          "0.0337304, 0.130697, 0.209007, 0.339153, 0.557343, 0.921928, 1.52834", \
          "0.0477824, 0.131063, 0.209169, 0.339197, 0.557382, 0.921712, 1.52887", \
          "0.0689897, 0.13185, 0.209499, 0.339321, 0.557639, 0.921601, 1.52894" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.129705, 0.192645, 0.231739, 0.295966, 0.403254, 0.581887, 0.879482", \
          "0.163313, 0.226242, 0.265473, 0.329697, 0.436984, 0.615615, 0.913208", \
          "0.188572, 0.251378, 0.290611, 0.354963, 0.462267, 0.640897, 0.938494", \
          "0.22783, 0.290386, 0.329631, 0.394009, 0.501505, 0.680666, 0.978232", \
          "0.282663, 0.34571, 0.384982, 0.449362, 0.556914, 0.735826, 1.03538", \
          "0.342841, 0.41995, 0.459239, 0.523667, 0.631352, 0.811098, 1.10903", \
          "0.454549, 0.51768, 0.557169, 0.621674, 0.729374, 0.908713, 1.20685" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0168076, 0.0885905, 0.140425, 0.226898, 0.372083, 0.61419, 1.01775", \
          "0.0173054, 0.0886119, 0.140534, 0.226936, 0.372127, 0.614222, 1.01775", \
          "0.017536, 0.0886497, 0.140555, 0.227085, 0.372262, 0.614281, 1.01778", \
          "0.0196951, 0.0887312, 0.1406, 0.227043, 0.372204, 0.614391, 1.0179", \
          "0.0264509, 0.0889539, 0.140677, 0.227015, 0.372385, 0.614662, 1.01853", \
          "0.0624924, 0.089647, 0.141058, 0.22726, 0.37238, 0.614342, 1.01847", \
          "0.0447767, 0.0908787, 0.141876, 0.22773, 0.372462, 0.614439, 1.01804" \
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
          "0.0115209, 0.011863, 0.0119593, 0.0120014, 0.0120429, 0.0120711, 0.012094", \
          "0.0115584, 0.0118272, 0.0119239, 0.0119732, 0.0120131, 0.0120436, 0.0120694", \
          "0.0118176, 0.0121339, 0.0121921, 0.0121572, 0.0122157, 0.0122468, 0.0122714", \
          "0.0119795, 0.012793, 0.0128993, 0.0129453, 0.0128591, 0.0128513, 0.012877", \
          "0.0151438, 0.0144521, 0.014537, 0.0146378, 0.0147218, 0.0147367, 0.0147063", \
          "0.0179123, 0.0181308, 0.0181907, 0.0182093, 0.0182772, 0.0182315, 0.0182576" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0112059, 0.0121709, 0.0122171, 0.0122468, 0.0122651, 0.012276, 0.0122831", \
          "0.0115267, 0.0118117, 0.0118787, 0.0119013, 0.0119157, 0.0119298, 0.0119343", \
          "0.0113912, 0.0118211, 0.0118295, 0.0118115, 0.0118242, 0.0118344, 0.0118419", \
          "0.0114128, 0.0117997, 0.0118419, 0.0118788, 0.0118671, 0.0118227, 0.0118288", \
          "0.011007, 0.0121259, 0.0121966, 0.0122493, 0.0122638, 0.0122454, 0.0121361", \
          "0.0138448, 0.0134137, 0.0134784, 0.0135186, 0.0135717, 0.0137833, 0.0146093", \
          "0.016463, 0.0167124, 0.0167792, 0.016823, 0.0168225, 0.0167095, 0.0163358" \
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
          "0.0128715, 0.0138163, 0.0139203, 0.013987, 0.0140346, 0.0140725, 0.0141056", \
          "0.0135087, 0.0137844, 0.0138749, 0.0139334, 0.0139861, 0.0140311, 0.0140601", \
          "0.0136312, 0.0140679, 0.0140926, 0.0140851, 0.0141491, 0.0141907, 0.0142231", \
          "0.0145238, 0.0146333, 0.0147051, 0.0146949, 0.0146739, 0.0147623, 0.0147987", \
          "0.0153578, 0.0160551, 0.0161362, 0.0162051, 0.0162374, 0.0159019, 0.0161685", \
          "0.0193247, 0.0192649, 0.0193445, 0.0194088, 0.0195726, 0.0194712, 0.0195447" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0112794, 0.0122027, 0.0122597, 0.0123021, 0.012332, 0.0123538, 0.0123719", \
          "0.0114999, 0.0117957, 0.0118653, 0.0119214, 0.0119464, 0.0119707, 0.0119879", \
          "0.011447, 0.0118016, 0.0118228, 0.0118007, 0.0118263, 0.0118428, 0.0118584", \
          "0.0114228, 0.0117594, 0.0118284, 0.0118595, 0.0118086, 0.0117898, 0.0118057", \
          "0.0108816, 0.0119807, 0.0120418, 0.0121273, 0.0121837, 0.0121219, 0.0119962", \
          "0.0145676, 0.0130034, 0.0130723, 0.0131163, 0.0132342, 0.0132444, 0.0142319", \
          "0.0156306, 0.015914, 0.0159838, 0.0160265, 0.0160584, 0.0159072, 0.0154906" \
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
          "0.0109114, 0.011208, 0.01128, 0.0113101, 0.0113233, 0.0113299, 0.0113328", \
          "0.0109244, 0.0111883, 0.011243, 0.0112859, 0.0113031, 0.0113109, 0.0113154", \
          "0.0111239, 0.0114791, 0.0115134, 0.011513, 0.0115373, 0.011557, 0.0115595", \
          "0.0117036, 0.0121522, 0.012222, 0.0122554, 0.0122142, 0.0122179, 0.0122318", \
          "0.0122956, 0.0138715, 0.0139481, 0.0139722, 0.0142918, 0.0141093, 0.0140163", \
          "0.0182708, 0.0177471, 0.0178215, 0.0178902, 0.0177912, 0.0175307, 0.018022" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0103346, 0.0112544, 0.0112933, 0.0113092, 0.0113192, 0.0113248, 0.0113268", \
          "0.0105813, 0.010862, 0.0109064, 0.010936, 0.0109405, 0.0109422, 0.0109455", \
          "0.0105155, 0.0109523, 0.0109586, 0.0109263, 0.0109293, 0.0109319, 0.0109336", \
          "0.0107331, 0.0111246, 0.0111613, 0.0111859, 0.0111911, 0.0111549, 0.011155", \
          "0.0107455, 0.0117589, 0.0118281, 0.0118806, 0.0118865, 0.0118533, 0.0117755", \
          "0.013655, 0.0134024, 0.0134691, 0.0135307, 0.0135516, 0.013762, 0.0145795", \
          "0.0168281, 0.0171307, 0.0171989, 0.0172432, 0.0172664, 0.0171221, 0.0166913" \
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
          "0.013198, 0.0135104, 0.0135929, 0.0136326, 0.0136534, 0.013668, 0.0136736", \
          "0.0132215, 0.0134981, 0.0135628, 0.0136146, 0.0136373, 0.0136495, 0.0136544", \
          "0.0134326, 0.0138028, 0.0138436, 0.0138239, 0.0138469, 0.0138626, 0.0138706", \
          "0.0135726, 0.0144556, 0.0145572, 0.0146166, 0.0144867, 0.0145263, 0.0145071", \
          "0.0171105, 0.0161175, 0.0161977, 0.0163103, 0.0163698, 0.0163187, 0.016319", \
          "0.0197119, 0.0198954, 0.019956, 0.0199914, 0.0200364, 0.0199689, 0.0199217" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0107762, 0.0117447, 0.0118238, 0.0118808, 0.0119235, 0.0119612, 0.0119931", \
          "0.0111191, 0.0114129, 0.0114957, 0.0115682, 0.0116089, 0.0116483, 0.0116801", \
          "0.0111889, 0.0115426, 0.0115704, 0.011547, 0.0115902, 0.011622, 0.0116525", \
          "0.0113533, 0.0117345, 0.0118015, 0.0118238, 0.0117919, 0.0117808, 0.0118222", \
          "0.0120124, 0.012354, 0.0124119, 0.0124601, 0.0126044, 0.0125993, 0.0124138", \
          "0.0157598, 0.0139404, 0.0140106, 0.0140573, 0.0141404, 0.0139203, 0.0148159", \
          "0.0178519, 0.0175661, 0.0176416, 0.0177142, 0.0178633, 0.0179151, 0.0176504" \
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
          "0.0137961, 0.014793, 0.0148931, 0.0149602, 0.0150077, 0.0150483, 0.0150786", \
          "0.0144396, 0.0147181, 0.0148105, 0.0148691, 0.0149203, 0.0149595, 0.0149927", \
          "0.0144185, 0.0148427, 0.0148966, 0.014862, 0.0149083, 0.0149615, 0.0149919", \
          "0.0151001, 0.0151105, 0.0151852, 0.0151571, 0.0153385, 0.0152273, 0.0152659", \
          "0.0169457, 0.0161994, 0.0162705, 0.0163881, 0.0166304, 0.0160949, 0.0162859", \
          "0.0188448, 0.0190792, 0.0191583, 0.0191969, 0.0194798, 0.0191999, 0.0192475" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0117526, 0.0127089, 0.0127905, 0.0128445, 0.0128898, 0.0129274, 0.0129593", \
          "0.0121902, 0.0124867, 0.012569, 0.0126526, 0.0126918, 0.0127303, 0.0127584", \
          "0.0121715, 0.0125556, 0.0125918, 0.0125446, 0.0125888, 0.0126235, 0.0126611", \
          "0.0121663, 0.0125577, 0.012609, 0.0126432, 0.0126018, 0.0125834, 0.012629", \
          "0.0130075, 0.0127856, 0.0128463, 0.0128649, 0.013021, 0.0131404, 0.012912", \
          "0.0154872, 0.0137641, 0.0138336, 0.0138967, 0.0139196, 0.0137021, 0.0144464", \
          "0.0168831, 0.0165406, 0.0166183, 0.0166891, 0.0167181, 0.0168784, 0.0166404" \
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

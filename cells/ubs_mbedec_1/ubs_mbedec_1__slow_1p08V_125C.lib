/* ubs_mbedec_1 at slow_1p08V_125C (mos_ss, 1.08 V, 125.0 C).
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
library (ubs_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 1256.89;
    leakage_power () {
      value : 956.74;
      when : "!A&!B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 1020.72;
      when : "!A&!B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 1100.48;
      when : "!A&!B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 1381.04;
      when : "!A&!B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 1022.41;
      when : "!A&!B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 1086.39;
      when : "!A&!B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 1166.15;
      when : "!A&!B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 1446.71;
      when : "!A&!B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 1020.72;
      when : "!A&B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 1019.55;
      when : "!A&B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 1267.91;
      when : "!A&B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 1085.27;
      when : "!A&B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 1086.39;
      when : "!A&B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 1085.22;
      when : "!A&B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 1333.57;
      when : "!A&B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 1150.94;
      when : "!A&B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 1036.64;
      when : "A&!B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 1100.61;
      when : "A&!B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 1180.37;
      when : "A&!B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 1460.93;
      when : "A&!B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 1298.05;
      when : "A&!B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 1362.03;
      when : "A&!B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 1441.79;
      when : "A&!B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 2027.66;
      when : "A&!B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 1100.61;
      when : "A&B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 1099.44;
      when : "A&B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 1347.8;
      when : "A&B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 1165.17;
      when : "A&B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 1362.03;
      when : "A&B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 1360.86;
      when : "A&B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 1914.52;
      when : "A&B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 1731.89;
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
          "0.181427, 0.314572, 0.400237, 0.541349, 0.777287, 1.1703, 1.82519", \
          "0.22159, 0.35467, 0.440343, 0.581453, 0.81739, 1.21041, 1.86532", \
          "0.253874, 0.386862, 0.472678, 0.613763, 0.849713, 1.24272, 1.89763", \
          "0.304428, 0.437458, 0.523126, 0.664274, 0.90018, 1.29322, 1.94813", \
          "0.377857, 0.510755, 0.596727, 0.737982, 0.973436, 1.36763, 2.02251", \
          "0.477893, 0.610754, 0.696816, 0.838235, 1.07428, 1.46762, 2.12297", \
          "0.587811, 0.739572, 0.825654, 0.967116, 1.20383, 1.60093, 2.25281" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03439, 0.201849, 0.322914, 0.524105, 0.861362, 1.42355, 2.36055", \
          "0.0345654, 0.201861, 0.322923, 0.524142, 0.861382, 1.42356, 2.36056", \
          "0.0350274, 0.201886, 0.323087, 0.524151, 0.861442, 1.42359, 2.36058", \
          "0.0369105, 0.201966, 0.32314, 0.524226, 0.861568, 1.42372, 2.36065", \
          "0.0413961, 0.202172, 0.323094, 0.524368, 0.861534, 1.42414, 2.36079", \
          "0.0524162, 0.202737, 0.323524, 0.524473, 0.861606, 1.42433, 2.36108", \
          "0.124892, 0.204296, 0.324171, 0.524712, 0.861625, 1.42454, 2.36227" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.179862, 0.282409, 0.347603, 0.455022, 0.634661, 0.933915, 1.43258", \
          "0.216627, 0.319156, 0.384424, 0.491836, 0.671477, 0.970734, 1.4694", \
          "0.246383, 0.34896, 0.414347, 0.521746, 0.701396, 1.00065, 1.49932", \
          "0.294739, 0.397433, 0.462734, 0.570357, 0.749976, 1.04921, 1.54789", \
          "0.367299, 0.470242, 0.535643, 0.643087, 0.82289, 1.12282, 1.62151", \
          "0.466969, 0.573284, 0.638746, 0.746257, 0.926024, 1.22502, 1.7219", \
          "0.595065, 0.714938, 0.780582, 0.888192, 1.06815, 1.36867, 1.87369" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0262023, 0.145935, 0.232432, 0.376402, 0.617861, 1.02038, 1.69127", \
          "0.0265284, 0.145954, 0.232504, 0.376427, 0.617877, 1.0204, 1.69127", \
          "0.0270743, 0.145989, 0.232603, 0.376513, 0.617951, 1.02044, 1.69128", \
          "0.0295492, 0.146108, 0.232669, 0.376697, 0.618141, 1.02048, 1.69134", \
          "0.0330304, 0.146401, 0.2327, 0.37673, 0.618338, 1.02086, 1.69143", \
          "0.0461133, 0.147218, 0.233166, 0.376785, 0.618222, 1.02062, 1.69254", \
          "0.131829, 0.149528, 0.23448, 0.377455, 0.618244, 1.02066, 1.69158" \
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
          "0.270271, 0.403841, 0.489551, 0.630683, 0.866618, 1.25962, 1.91449", \
          "0.304021, 0.437578, 0.523326, 0.664451, 0.900383, 1.29338, 1.94826", \
          "0.336911, 0.470391, 0.556466, 0.697567, 0.933489, 1.32648, 1.98136", \
          "0.392667, 0.526018, 0.612097, 0.753552, 0.989545, 1.38253, 2.03739", \
          "0.478116, 0.610081, 0.696223, 0.83766, 1.07313, 1.46629, 2.12122", \
          "0.596957, 0.727353, 0.813418, 0.955206, 1.1921, 1.58853, 2.24118", \
          "0.747659, 0.884031, 0.969967, 1.11156, 1.34841, 1.7425, 2.39546" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0352673, 0.201999, 0.322973, 0.524124, 0.861369, 1.42355, 2.36056", \
          "0.0354833, 0.202011, 0.323028, 0.52413, 0.861386, 1.42356, 2.36057", \
          "0.0357472, 0.202032, 0.323069, 0.524217, 0.861433, 1.42358, 2.36058", \
          "0.0373045, 0.20209, 0.32325, 0.524497, 0.861637, 1.42365, 2.3606", \
          "0.0431073, 0.202221, 0.323295, 0.524319, 0.862055, 1.42395, 2.36091", \
          "0.0744006, 0.202554, 0.32346, 0.524307, 0.862092, 1.4247, 2.36101", \
          "0.148485, 0.20353, 0.323766, 0.52448, 0.86185, 1.42395, 2.36239" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.193027, 0.296335, 0.361731, 0.469333, 0.649142, 0.948557, 1.44738", \
          "0.231556, 0.334856, 0.400328, 0.507927, 0.687728, 0.987143, 1.48597", \
          "0.262243, 0.365623, 0.431125, 0.538667, 0.718487, 1.0179, 1.51671", \
          "0.312067, 0.415675, 0.481167, 0.588715, 0.768678, 1.06807, 1.56687", \
          "0.387789, 0.490726, 0.556341, 0.664166, 0.844212, 1.14386, 1.64263", \
          "0.494402, 0.594414, 0.660136, 0.768108, 0.948406, 1.24827, 1.74613", \
          "0.631492, 0.729067, 0.794832, 0.90277, 1.08313, 1.38365, 1.8887" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0266655, 0.146524, 0.233014, 0.376963, 0.618392, 1.02089, 1.69176", \
          "0.0268273, 0.14654, 0.23309, 0.377008, 0.618414, 1.0209, 1.69176", \
          "0.0273282, 0.146567, 0.233143, 0.377079, 0.61849, 1.02095, 1.69177", \
          "0.0297057, 0.14665, 0.233125, 0.377262, 0.618678, 1.02111, 1.69188", \
          "0.0324368, 0.146831, 0.233326, 0.377287, 0.618558, 1.02135, 1.69224", \
          "0.0451992, 0.147358, 0.233586, 0.377319, 0.618777, 1.02118, 1.69258", \
          "0.12288, 0.149091, 0.234504, 0.37771, 0.618798, 1.02163, 1.6922" \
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
          "0.174246, 0.307356, 0.392955, 0.533978, 0.769827, 1.16277, 1.81761", \
          "0.212418, 0.345452, 0.431089, 0.572126, 0.807983, 1.20093, 1.85577", \
          "0.242391, 0.375344, 0.461063, 0.602119, 0.837983, 1.23094, 1.88577", \
          "0.288454, 0.421595, 0.507366, 0.64829, 0.884161, 1.2771, 1.93194", \
          "0.35461, 0.487762, 0.573671, 0.714599, 0.951569, 1.34315, 1.99802", \
          "0.440937, 0.577778, 0.663549, 0.804599, 1.04058, 1.43052, 2.08823", \
          "0.558968, 0.693816, 0.780007, 0.921509, 1.15817, 1.55229, 2.21058" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0343077, 0.20183, 0.322902, 0.524097, 0.861357, 1.42355, 2.36055", \
          "0.0345325, 0.201844, 0.322918, 0.524133, 0.861376, 1.42356, 2.36056", \
          "0.0351858, 0.201874, 0.323093, 0.524201, 0.861407, 1.42359, 2.36057", \
          "0.0363093, 0.201966, 0.32311, 0.524557, 0.861627, 1.42363, 2.3606", \
          "0.0427656, 0.202193, 0.32327, 0.524223, 0.86154, 1.42407, 2.36086", \
          "0.0589842, 0.202838, 0.323371, 0.524499, 0.861525, 1.42451, 2.36172", \
          "0.0766147, 0.204606, 0.324551, 0.524947, 0.861575, 1.42423, 2.36119" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.17288, 0.275349, 0.340484, 0.447844, 0.627432, 0.926649, 1.42529", \
          "0.209735, 0.312238, 0.377413, 0.484777, 0.664371, 0.963587, 1.46223", \
          "0.239653, 0.342221, 0.407596, 0.514982, 0.694561, 0.993785, 1.49242", \
          "0.287045, 0.389731, 0.455104, 0.562687, 0.742314, 1.04149, 1.54011", \
          "0.356745, 0.460182, 0.525598, 0.633147, 0.813177, 1.11346, 1.61187", \
          "0.450957, 0.559967, 0.625361, 0.732695, 0.912069, 1.21006, 1.7072", \
          "0.56483, 0.695129, 0.760813, 0.868361, 1.04834, 1.34853, 1.85185" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0262057, 0.145937, 0.232434, 0.376403, 0.617862, 1.02038, 1.69127", \
          "0.0266017, 0.14597, 0.232466, 0.37644, 0.617889, 1.02039, 1.69128", \
          "0.0271265, 0.146028, 0.232584, 0.37658, 0.617954, 1.0204, 1.6913", \
          "0.0278612, 0.146148, 0.232621, 0.376687, 0.618003, 1.02059, 1.69134", \
          "0.0341759, 0.146478, 0.232796, 0.376543, 0.618235, 1.02093, 1.6916", \
          "0.040735, 0.147435, 0.233264, 0.376849, 0.618161, 1.02073, 1.6925", \
          "0.103938, 0.150153, 0.234786, 0.377536, 0.618486, 1.02107, 1.69209" \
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
          "0.193357, 0.326355, 0.412021, 0.553118, 0.789027, 1.18201, 1.83688", \
          "0.232974, 0.365935, 0.451623, 0.592719, 0.828636, 1.22162, 1.87649", \
          "0.264997, 0.397859, 0.483844, 0.624936, 0.860832, 1.25383, 1.90869", \
          "0.315575, 0.448134, 0.534031, 0.67536, 0.911358, 1.30433, 1.95918", \
          "0.388008, 0.521054, 0.60703, 0.748492, 0.984174, 1.37752, 2.03238", \
          "0.488867, 0.620671, 0.706748, 0.84816, 1.08397, 1.47661, 2.12929", \
          "0.608378, 0.750009, 0.836049, 0.977624, 1.21455, 1.61118, 2.26409" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0343459, 0.20174, 0.322852, 0.524082, 0.861355, 1.42355, 2.36055", \
          "0.0346401, 0.201754, 0.322889, 0.524116, 0.86137, 1.42356, 2.36056", \
          "0.0349296, 0.201772, 0.322935, 0.524209, 0.861389, 1.42355, 2.36057", \
          "0.0363436, 0.201841, 0.323092, 0.524485, 0.861526, 1.42369, 2.36064", \
          "0.0423252, 0.201995, 0.32304, 0.524413, 0.861538, 1.42402, 2.3609", \
          "0.0501055, 0.202477, 0.323281, 0.524362, 0.861718, 1.42454, 2.3613", \
          "0.132994, 0.203766, 0.324036, 0.52483, 0.861664, 1.42422, 2.36231" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.19121, 0.294596, 0.360003, 0.467614, 0.647428, 0.946847, 1.44567", \
          "0.230066, 0.333456, 0.398948, 0.50656, 0.686368, 0.985787, 1.48461", \
          "0.262277, 0.365731, 0.431254, 0.538807, 0.718633, 1.01805, 1.51687", \
          "0.313713, 0.417379, 0.482864, 0.590433, 0.770425, 1.06982, 1.56862", \
          "0.39131, 0.494499, 0.560134, 0.668006, 0.848186, 1.14773, 1.64643", \
          "0.501371, 0.603733, 0.669479, 0.777506, 0.957922, 1.2582, 1.75666", \
          "0.660114, 0.753008, 0.818784, 0.926723, 1.10711, 1.40776, 1.90832" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0268044, 0.146565, 0.233039, 0.376979, 0.618402, 1.02089, 1.69176", \
          "0.0270444, 0.146584, 0.233103, 0.377026, 0.618429, 1.02091, 1.69177", \
          "0.0275031, 0.146615, 0.23317, 0.377095, 0.618501, 1.02095, 1.69177", \
          "0.0296827, 0.146696, 0.233139, 0.377292, 0.618654, 1.02112, 1.69187", \
          "0.0316662, 0.146855, 0.233351, 0.377323, 0.618583, 1.02145, 1.69227", \
          "0.0406864, 0.147294, 0.23356, 0.377407, 0.618658, 1.02114, 1.6923", \
          "0.0839777, 0.148709, 0.234285, 0.377594, 0.618787, 1.02166, 1.69219" \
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
          "0.275948, 0.409517, 0.495226, 0.636358, 0.872293, 1.26529, 1.92017", \
          "0.310559, 0.444115, 0.529859, 0.670972, 0.906912, 1.29991, 1.95478", \
          "0.340228, 0.473719, 0.559782, 0.700882, 0.936821, 1.3298, 1.98468", \
          "0.391085, 0.524338, 0.610437, 0.75189, 0.987892, 1.38087, 2.03572", \
          "0.469132, 0.602807, 0.688843, 0.830005, 1.06528, 1.45859, 2.11352", \
          "0.581545, 0.713677, 0.799737, 0.941463, 1.17819, 1.57171, 2.22733", \
          "0.704138, 0.863491, 0.949509, 1.0911, 1.32792, 1.7212, 2.37747" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0352667, 0.201999, 0.322972, 0.524124, 0.861369, 1.42355, 2.36056", \
          "0.035525, 0.202002, 0.323019, 0.524154, 0.86138, 1.42357, 2.36056", \
          "0.0358034, 0.202023, 0.323147, 0.524167, 0.861449, 1.42359, 2.36059", \
          "0.0368937, 0.202067, 0.323255, 0.52452, 0.861631, 1.42363, 2.36059", \
          "0.0438254, 0.202196, 0.323296, 0.524536, 0.861921, 1.42374, 2.36096", \
          "0.0734003, 0.202514, 0.323407, 0.524279, 0.861741, 1.42464, 2.36138", \
          "0.140584, 0.203455, 0.323756, 0.52465, 0.862079, 1.42386, 2.36209" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.202877, 0.306263, 0.371671, 0.479282, 0.659095, 0.958514, 1.45734", \
          "0.243061, 0.346444, 0.411916, 0.519521, 0.699331, 0.998747, 1.49757", \
          "0.275673, 0.379006, 0.444547, 0.552172, 0.731979, 1.0314, 1.53021", \
          "0.329192, 0.432618, 0.498207, 0.605865, 0.785829, 1.08524, 1.58406", \
          "0.413439, 0.514519, 0.580242, 0.688258, 0.868941, 1.16886, 1.66744", \
          "0.525647, 0.629682, 0.695376, 0.803273, 0.98372, 1.28395, 1.78479", \
          "0.666888, 0.782782, 0.84857, 0.956509, 1.13688, 1.43789, 1.93776" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0267996, 0.146565, 0.23304, 0.376979, 0.618403, 1.02089, 1.69176", \
          "0.0270331, 0.146579, 0.233117, 0.377012, 0.618412, 1.02091, 1.69176", \
          "0.0278952, 0.1466, 0.233194, 0.377145, 0.618509, 1.02094, 1.69178", \
          "0.0299641, 0.146671, 0.233207, 0.377123, 0.618723, 1.02098, 1.69186", \
          "0.03736, 0.146838, 0.233232, 0.377117, 0.618598, 1.02166, 1.69224", \
          "0.0649838, 0.14729, 0.233489, 0.377394, 0.618834, 1.02143, 1.69279", \
          "0.0836713, 0.148561, 0.234261, 0.377757, 0.618834, 1.02143, 1.69212" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00906424, 0.00979234, 0.00984897, 0.00988816, 0.00991804, 0.00994096, 0.00995993", \
          "0.00879834, 0.00952009, 0.00956964, 0.00961124, 0.00964076, 0.00966458, 0.00968492", \
          "0.0091828, 0.00942158, 0.00947688, 0.00951789, 0.00955007, 0.00957424, 0.00959505", \
          "0.0091859, 0.00944277, 0.00945534, 0.0095038, 0.00953446, 0.00955787, 0.0095799", \
          "0.00931655, 0.00963702, 0.00969054, 0.00966056, 0.00967963, 0.00972384, 0.00974855", \
          "0.00967297, 0.0101728, 0.0102287, 0.0102452, 0.0102385, 0.0102325, 0.0102362", \
          "0.00986495, 0.0115229, 0.0115824, 0.0116572, 0.011662, 0.0120567, 0.0117732" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00901739, 0.00970527, 0.00974101, 0.00976133, 0.00977444, 0.00978263, 0.00978786", \
          "0.00916932, 0.00946634, 0.00950174, 0.00952381, 0.00953757, 0.00954679, 0.00955149", \
          "0.00913842, 0.00935933, 0.00940032, 0.00942027, 0.00943431, 0.00944512, 0.00945011", \
          "0.00901281, 0.00936251, 0.00938115, 0.00933785, 0.00935641, 0.00936684, 0.00937498", \
          "0.00904365, 0.00935753, 0.00938951, 0.00941338, 0.00932442, 0.00937655, 0.0093914", \
          "0.00961595, 0.00965586, 0.00970986, 0.00971832, 0.00973617, 0.00969814, 0.00964914", \
          "0.00941052, 0.0107596, 0.0108116, 0.0108672, 0.0109154, 0.0109375, 0.0117511" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0104662, 0.0112531, 0.0113265, 0.0113806, 0.011423, 0.011457, 0.0114869", \
          "0.0102215, 0.0110184, 0.0110939, 0.0111492, 0.0111896, 0.011223, 0.0112529", \
          "0.0104617, 0.0109418, 0.0110385, 0.0110926, 0.0111357, 0.011169, 0.0111987", \
          "0.0107053, 0.0109128, 0.0110123, 0.0110446, 0.0110901, 0.0111295, 0.0111594", \
          "0.0109022, 0.0111606, 0.0112128, 0.0111467, 0.0112057, 0.0112496, 0.0112765", \
          "0.0119495, 0.0116315, 0.011684, 0.0116974, 0.0118891, 0.0117245, 0.0117402", \
          "0.0141836, 0.0128108, 0.0128675, 0.0128969, 0.0130386, 0.0128997, 0.0129226" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00906394, 0.00972905, 0.00977584, 0.00981068, 0.00983559, 0.00985535, 0.00987217", \
          "0.00907597, 0.00947521, 0.00953393, 0.00956696, 0.00959109, 0.00960809, 0.00962581", \
          "0.00913249, 0.00935083, 0.00940924, 0.00944423, 0.00946978, 0.00949124, 0.00950656", \
          "0.00905424, 0.00936274, 0.00937282, 0.0093443, 0.00937812, 0.00939724, 0.00940916", \
          "0.00906954, 0.0093488, 0.00938174, 0.00942972, 0.00941404, 0.00937254, 0.00938318", \
          "0.00868846, 0.00956997, 0.00963053, 0.00968513, 0.00969393, 0.00967555, 0.00959052", \
          "0.0102235, 0.0104848, 0.0105377, 0.0106033, 0.0106811, 0.0105879, 0.0114331" \
          );
        }
      }
      internal_power () {
        related_pin : "X1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.008673, 0.00936733, 0.00940307, 0.00942025, 0.00942757, 0.00942965, 0.00942998", \
          "0.00832083, 0.00900445, 0.00904312, 0.00906469, 0.00907247, 0.00907514, 0.00907611", \
          "0.00868674, 0.00889293, 0.00894259, 0.00896259, 0.00896858, 0.00897485, 0.00897548", \
          "0.00866312, 0.00892405, 0.0089114, 0.00893343, 0.00894739, 0.00895695, 0.00895592", \
          "0.00885666, 0.00910819, 0.00913542, 0.00908569, 0.00914106, 0.00916218, 0.00916203", \
          "0.00925236, 0.00966424, 0.00969435, 0.00969627, 0.00972472, 0.00974116, 0.00974723", \
          "0.00929141, 0.0110944, 0.0111502, 0.0111822, 0.0113926, 0.011136, 0.0112805" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00837469, 0.00904243, 0.00906619, 0.00907781, 0.00908347, 0.00908611, 0.00908754", \
          "0.00845755, 0.00872386, 0.00875704, 0.0087619, 0.00876877, 0.00877249, 0.00877435", \
          "0.00841732, 0.00863219, 0.00867799, 0.0086876, 0.0086928, 0.00869227, 0.00869352", \
          "0.00841663, 0.00871306, 0.00874234, 0.00868108, 0.00869115, 0.00869451, 0.00869235", \
          "0.00851448, 0.00887935, 0.00891305, 0.00891135, 0.00885101, 0.00891484, 0.0089241", \
          "0.00934572, 0.00944953, 0.0094947, 0.00949336, 0.00952777, 0.00941437, 0.00946799", \
          "0.00853187, 0.0108856, 0.0109342, 0.0109746, 0.0109845, 0.0111625, 0.0117009" \
          );
        }
      }
      internal_power () {
        related_pin : "X2P";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0103367, 0.0110101, 0.0110544, 0.01108, 0.0110938, 0.0111005, 0.0111034", \
          "0.0101042, 0.010706, 0.010748, 0.0107711, 0.0107851, 0.0107934, 0.0107958", \
          "0.010398, 0.0106175, 0.0106683, 0.0106953, 0.010711, 0.0107176, 0.0107209", \
          "0.0103949, 0.0106539, 0.0106542, 0.0106893, 0.0107054, 0.0107126, 0.0107175", \
          "0.0105823, 0.0108528, 0.0108995, 0.0108925, 0.0108841, 0.0108863, 0.0108939", \
          "0.0106922, 0.0113877, 0.0114559, 0.0114722, 0.0114283, 0.0114603, 0.0114034", \
          "0.0114795, 0.0127628, 0.0128212, 0.0129019, 0.0129006, 0.013304, 0.0129251" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00871738, 0.00943402, 0.00949622, 0.00954689, 0.00958764, 0.00962306, 0.00965547", \
          "0.00875827, 0.00918731, 0.00926233, 0.00931044, 0.00935, 0.00938235, 0.00941551", \
          "0.00888305, 0.00910079, 0.00917546, 0.00922629, 0.00926782, 0.00930518, 0.00933599", \
          "0.00893689, 0.00922773, 0.0092423, 0.00921334, 0.00926338, 0.00929847, 0.00932596", \
          "0.00915022, 0.00942084, 0.00945752, 0.00950086, 0.00950601, 0.00946271, 0.009489", \
          "0.0087054, 0.00999081, 0.0100481, 0.0101152, 0.010143, 0.0100818, 0.0100455", \
          "0.0128122, 0.0113908, 0.0114457, 0.0114856, 0.0115549, 0.0113791, 0.0121649" \
          );
        }
      }
      internal_power () {
        related_pin : "ZP";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0110744, 0.0118636, 0.011937, 0.0119911, 0.0120334, 0.0120673, 0.012097", \
          "0.0109974, 0.0117394, 0.011814, 0.0118642, 0.0119056, 0.011941, 0.0119694", \
          "0.0111718, 0.0116821, 0.0117744, 0.0118291, 0.0118724, 0.0119055, 0.011935", \
          "0.0114146, 0.0116173, 0.0117197, 0.0117509, 0.0117951, 0.0118336, 0.0118627", \
          "0.0114626, 0.0117354, 0.0117695, 0.0117182, 0.0117697, 0.0118065, 0.0118415", \
          "0.0124098, 0.0119561, 0.012014, 0.0120086, 0.0122051, 0.0120274, 0.0120573", \
          "0.0144234, 0.0128462, 0.0129043, 0.0129694, 0.0131292, 0.0130894, 0.0129343" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00941255, 0.0101401, 0.0102051, 0.0102536, 0.0102945, 0.01033, 0.0103627", \
          "0.00944157, 0.00999871, 0.0100664, 0.0101161, 0.0101566, 0.010192, 0.0102229", \
          "0.00969962, 0.00992125, 0.0100017, 0.0100554, 0.0100951, 0.010127, 0.0101618", \
          "0.00972232, 0.00998829, 0.0100185, 0.00997521, 0.0100144, 0.0100523, 0.0100869", \
          "0.00974805, 0.0100102, 0.0100614, 0.0100978, 0.0101203, 0.0100332, 0.0100741", \
          "0.00912497, 0.010235, 0.0102805, 0.0103227, 0.0104227, 0.0103881, 0.0103333", \
          "0.0127822, 0.011099, 0.0111526, 0.0111973, 0.0111708, 0.0110986, 0.0113614" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00332317;
      rise_capacitance : 0.00343138;
      rise_capacitance_range (0.00342914, 0.00343138);
      fall_capacitance : 0.00321496;
      fall_capacitance_range (0.00321241, 0.00321496);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00324741;
      rise_capacitance : 0.00355765;
      rise_capacitance_range (0.00355729, 0.00355765);
      fall_capacitance : 0.00293716;
      fall_capacitance_range (0.00293668, 0.00293716);
    }
    pin (X1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0034831;
      rise_capacitance : 0.00341468;
      rise_capacitance_range (0.00341136, 0.00341468);
      fall_capacitance : 0.00355153;
      fall_capacitance_range (0.00354685, 0.00355153);
    }
    pin (X2P) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00353495;
      rise_capacitance : 0.00357311;
      rise_capacitance_range (0.00320827, 0.00357311);
      fall_capacitance : 0.00349678;
      fall_capacitance_range (0.00341809, 0.00349678);
    }
    pin (ZP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00321038;
      rise_capacitance : 0.00324758;
      rise_capacitance_range (0.00324655, 0.00324758);
      fall_capacitance : 0.00317318;
      fall_capacitance_range (0.00317244, 0.00317318);
    }
  }
}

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
          "0.181425, 0.314582, 0.400503, 0.541785, 0.777669, 1.17068, 1.82552", \
          "0.22158, 0.354699, 0.440383, 0.581517, 0.817471, 1.21046, 1.86537", \
          "0.253772, 0.387021, 0.472559, 0.613702, 0.849619, 1.24267, 1.89756", \
          "0.304282, 0.437517, 0.523092, 0.664352, 0.900292, 1.2933, 1.94821", \
          "0.377107, 0.510812, 0.596797, 0.737881, 0.973834, 1.36686, 2.02175", \
          "0.47601, 0.610978, 0.696934, 0.838084, 1.07411, 1.46714, 2.12205", \
          "0.601866, 0.739524, 0.825727, 0.966893, 1.20293, 1.59595, 2.25088" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03439, 0.201855, 0.323138, 0.524295, 0.861504, 1.42362, 2.36057", \
          "0.0344898, 0.201953, 0.323178, 0.524317, 0.861471, 1.42363, 2.3606", \
          "0.0346106, 0.202065, 0.323101, 0.524201, 0.861468, 1.42364, 2.36057", \
          "0.034995, 0.202169, 0.323104, 0.524271, 0.861436, 1.42365, 2.36059", \
          "0.0358979, 0.202217, 0.323142, 0.524356, 0.861401, 1.42358, 2.36062", \
          "0.0382236, 0.203207, 0.323605, 0.524377, 0.861491, 1.42362, 2.36062", \
          "0.0433453, 0.204285, 0.324493, 0.524645, 0.861557, 1.42363, 2.36063" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.179859, 0.282412, 0.347696, 0.45531, 0.635036, 0.934269, 1.43291", \
          "0.216597, 0.319189, 0.384389, 0.491811, 0.671485, 0.97073, 1.46939", \
          "0.246303, 0.349003, 0.414317, 0.521875, 0.701528, 1.00078, 1.49945", \
          "0.294501, 0.397471, 0.46265, 0.570357, 0.750021, 1.04928, 1.54795", \
          "0.366437, 0.470275, 0.535701, 0.643284, 0.822862, 1.12214, 1.6208", \
          "0.467793, 0.573231, 0.638909, 0.746284, 0.925911, 1.22517, 1.72384", \
          "0.605316, 0.714855, 0.780794, 0.888235, 1.06779, 1.36699, 1.86563" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0262024, 0.145939, 0.232589, 0.376533, 0.617947, 1.02027, 1.6911", \
          "0.0263279, 0.145977, 0.232477, 0.376578, 0.617956, 1.0205, 1.69132", \
          "0.0265569, 0.146114, 0.23258, 0.376455, 0.618064, 1.02049, 1.69134", \
          "0.0270342, 0.146157, 0.23264, 0.376696, 0.618052, 1.0205, 1.69131", \
          "0.028215, 0.146579, 0.233062, 0.37655, 0.617934, 1.0205, 1.69131", \
          "0.0309258, 0.147423, 0.23325, 0.376673, 0.617983, 1.02042, 1.69131", \
          "0.0367876, 0.14964, 0.234747, 0.377393, 0.618131, 1.02051, 1.69131" \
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
          "0.270269, 0.403864, 0.490157, 0.631485, 0.867435, 1.26038, 1.91524", \
          "0.304008, 0.437644, 0.523355, 0.664501, 0.900423, 1.29341, 1.94827", \
          "0.336786, 0.47072, 0.556424, 0.697609, 0.933534, 1.32655, 1.98141", \
          "0.392289, 0.526361, 0.612294, 0.753383, 0.989322, 1.38235, 2.03721", \
          "0.47596, 0.610278, 0.696332, 0.837455, 1.07343, 1.46642, 2.12131", \
          "0.59242, 0.727529, 0.813691, 0.954827, 1.19077, 1.58382, 2.23872", \
          "0.746984, 0.883873, 0.970089, 1.11129, 1.34726, 1.74033, 2.39525" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0352676, 0.20201, 0.323162, 0.524278, 0.861428, 1.4236, 2.3605", \
          "0.0353744, 0.202068, 0.323221, 0.524246, 0.861468, 1.42364, 2.36057", \
          "0.0354498, 0.202236, 0.323121, 0.524386, 0.861536, 1.42358, 2.36062", \
          "0.0356801, 0.20221, 0.323168, 0.524401, 0.861527, 1.42359, 2.36062", \
          "0.0362612, 0.202596, 0.323421, 0.524363, 0.861548, 1.42359, 2.36062", \
          "0.037707, 0.20261, 0.323347, 0.524262, 0.861564, 1.42365, 2.3606", \
          "0.0408445, 0.203528, 0.324011, 0.524617, 0.861582, 1.42366, 2.36062" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.193027, 0.296339, 0.361872, 0.469651, 0.649453, 0.948852, 1.44766", \
          "0.231526, 0.334915, 0.400339, 0.507921, 0.687754, 0.987158, 1.48597", \
          "0.262223, 0.365631, 0.431024, 0.538713, 0.718519, 1.01795, 1.51676", \
          "0.312098, 0.415568, 0.481115, 0.588715, 0.768612, 1.06802, 1.56684", \
          "0.386715, 0.490732, 0.556503, 0.66417, 0.843961, 1.1434, 1.64221", \
          "0.489157, 0.594511, 0.660502, 0.768183, 0.948019, 1.24748, 1.74631", \
          "0.620831, 0.729038, 0.795046, 0.902811, 1.08266, 1.3821, 1.88092" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0266656, 0.146525, 0.233176, 0.377224, 0.618576, 1.02094, 1.69175", \
          "0.0267445, 0.146553, 0.233122, 0.377255, 0.618601, 1.02101, 1.6918", \
          "0.0268832, 0.146611, 0.233186, 0.377054, 0.618551, 1.02095, 1.69183", \
          "0.0272532, 0.146772, 0.233158, 0.377262, 0.618606, 1.02098, 1.69182", \
          "0.0280466, 0.1469, 0.233598, 0.377217, 0.618538, 1.02103, 1.69183", \
          "0.0300107, 0.14755, 0.233722, 0.377285, 0.618539, 1.021, 1.69185", \
          "0.0348352, 0.149145, 0.234634, 0.377912, 0.618704, 1.0211, 1.69184" \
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
          "0.174245, 0.307369, 0.393231, 0.534486, 0.770339, 1.16325, 1.81805", \
          "0.212405, 0.345497, 0.431159, 0.572255, 0.808056, 1.20102, 1.85584", \
          "0.242299, 0.375448, 0.461, 0.602074, 0.837969, 1.23091, 1.88575", \
          "0.288433, 0.421534, 0.507336, 0.648337, 0.884257, 1.27723, 1.93207", \
          "0.35404, 0.48798, 0.573882, 0.714948, 0.950887, 1.34387, 1.99871", \
          "0.442755, 0.577661, 0.663566, 0.804725, 1.04064, 1.43367, 2.08856", \
          "0.555402, 0.693881, 0.780109, 0.921247, 1.15724, 1.55025, 2.20514" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0343077, 0.201836, 0.322957, 0.524187, 0.861391, 1.42363, 2.36056", \
          "0.0344007, 0.201921, 0.323037, 0.524356, 0.861523, 1.42359, 2.36061", \
          "0.0345659, 0.202052, 0.322984, 0.52417, 0.861508, 1.4236, 2.36061", \
          "0.0350515, 0.202124, 0.323081, 0.524306, 0.861512, 1.42362, 2.36059", \
          "0.0361714, 0.202233, 0.323448, 0.524254, 0.861515, 1.42358, 2.36061", \
          "0.0388043, 0.203016, 0.323427, 0.524427, 0.861406, 1.42362, 2.36058", \
          "0.0448048, 0.204798, 0.324617, 0.524632, 0.861478, 1.42357, 2.36059" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.17288, 0.275353, 0.340617, 0.448175, 0.627814, 0.927014, 1.42564", \
          "0.20972, 0.312247, 0.377403, 0.484752, 0.664372, 0.963577, 1.46221", \
          "0.23956, 0.342305, 0.407579, 0.515057, 0.694661, 0.993877, 1.49253", \
          "0.286744, 0.389826, 0.455159, 0.562687, 0.742314, 1.04152, 1.54016", \
          "0.356233, 0.460349, 0.525753, 0.633242, 0.812858, 1.11206, 1.61069", \
          "0.45388, 0.559916, 0.625311, 0.732698, 0.9123, 1.21151, 1.71015", \
          "0.58409, 0.695097, 0.761006, 0.868393, 1.04794, 1.34713, 1.84574" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0262057, 0.145944, 0.232538, 0.376663, 0.618067, 1.02045, 1.69128", \
          "0.0263714, 0.145984, 0.232529, 0.376692, 0.618061, 1.02051, 1.69131", \
          "0.0266579, 0.146162, 0.232522, 0.37649, 0.618029, 1.02043, 1.69135", \
          "0.0272355, 0.146208, 0.23267, 0.376687, 0.618084, 1.02046, 1.69134", \
          "0.0286901, 0.146595, 0.232893, 0.37678, 0.618068, 1.02049, 1.69134", \
          "0.0320665, 0.14764, 0.233479, 0.376895, 0.618079, 1.02042, 1.69132", \
          "0.0386717, 0.150719, 0.234931, 0.377351, 0.618228, 1.02047, 1.69132" \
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
          "0.193357, 0.326369, 0.412296, 0.553487, 0.789382, 1.18232, 1.83716", \
          "0.23297, 0.365976, 0.451608, 0.592753, 0.828638, 1.22162, 1.87648", \
          "0.264871, 0.398041, 0.483652, 0.624746, 0.860647, 1.25365, 1.90851", \
          "0.315024, 0.448372, 0.533977, 0.675364, 0.911315, 1.30432, 1.95919", \
          "0.387403, 0.521083, 0.607038, 0.748229, 0.984174, 1.37719, 2.03209", \
          "0.485874, 0.620847, 0.706882, 0.848026, 1.08405, 1.47711, 2.13201", \
          "0.612278, 0.749972, 0.836194, 0.977365, 1.21335, 1.60643, 2.26136" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0343459, 0.20175, 0.322941, 0.524285, 0.86146, 1.42361, 2.36054", \
          "0.0344917, 0.201774, 0.322998, 0.524281, 0.861495, 1.42362, 2.36059", \
          "0.0346205, 0.201948, 0.322925, 0.524277, 0.861507, 1.42358, 2.36061", \
          "0.0349536, 0.201907, 0.322998, 0.524299, 0.861506, 1.42361, 2.3606", \
          "0.0358612, 0.202023, 0.323042, 0.524362, 0.861421, 1.42364, 2.3606", \
          "0.0380156, 0.203028, 0.323485, 0.524332, 0.861495, 1.42365, 2.3606", \
          "0.0424226, 0.203837, 0.323916, 0.524618, 0.861482, 1.42364, 2.3606" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.19121, 0.294601, 0.360159, 0.467958, 0.647778, 0.947175, 1.44599", \
          "0.230048, 0.33351, 0.398946, 0.506549, 0.686378, 0.985787, 1.4846", \
          "0.262257, 0.36574, 0.431139, 0.538879, 0.718692, 1.01812, 1.51695", \
          "0.313749, 0.417311, 0.48284, 0.590432, 0.770308, 1.06973, 1.56855", \
          "0.390388, 0.494562, 0.560352, 0.668028, 0.847818, 1.14727, 1.6461", \
          "0.498662, 0.60377, 0.66984, 0.777555, 0.957413, 1.25685, 1.7557", \
          "0.645241, 0.752947, 0.819019, 0.92676, 1.10663, 1.40606, 1.90491" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0268044, 0.146568, 0.233199, 0.377238, 0.618575, 1.02088, 1.69164", \
          "0.0268932, 0.146599, 0.233162, 0.377274, 0.618618, 1.02101, 1.69182", \
          "0.0270838, 0.146656, 0.233215, 0.377076, 0.618566, 1.02096, 1.69184", \
          "0.0274008, 0.146837, 0.233171, 0.377292, 0.61862, 1.02101, 1.69183", \
          "0.0281197, 0.146924, 0.233593, 0.377133, 0.618508, 1.02104, 1.69182", \
          "0.0299422, 0.147672, 0.233698, 0.377396, 0.618662, 1.02103, 1.69182", \
          "0.0344121, 0.148718, 0.234451, 0.377762, 0.618732, 1.02108, 1.69186" \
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
          "0.275945, 0.409536, 0.495822, 0.637289, 0.873197, 1.26614, 1.92102", \
          "0.310545, 0.444187, 0.529817, 0.671001, 0.906879, 1.29988, 1.95474", \
          "0.340123, 0.474027, 0.55973, 0.700934, 0.936856, 1.32985, 1.98471", \
          "0.39064, 0.524637, 0.610381, 0.751723, 0.987667, 1.38068, 2.03554", \
          "0.468682, 0.602883, 0.688907, 0.830025, 1.06597, 1.45894, 2.11384", \
          "0.578799, 0.71382, 0.799965, 0.941116, 1.17708, 1.57008, 2.22497", \
          "0.726805, 0.86337, 0.949686, 1.09081, 1.32682, 1.71985, 2.37476" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.035267, 0.202007, 0.32304, 0.524222, 0.861455, 1.42359, 2.36054", \
          "0.0353663, 0.202067, 0.32304, 0.524374, 0.861531, 1.42361, 2.36061", \
          "0.0353921, 0.202201, 0.323168, 0.524382, 0.861526, 1.4236, 2.36062", \
          "0.035624, 0.202176, 0.323379, 0.524381, 0.86152, 1.42361, 2.36061", \
          "0.0361182, 0.202371, 0.323447, 0.524257, 0.8615, 1.42365, 2.36058", \
          "0.0374161, 0.20263, 0.323574, 0.524316, 0.861446, 1.42364, 2.36062", \
          "0.0401974, 0.20378, 0.323992, 0.524572, 0.86158, 1.42361, 2.36063" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.202877, 0.30627, 0.371891, 0.479704, 0.659536, 0.958923, 1.45772", \
          "0.243044, 0.346458, 0.411892, 0.519492, 0.699333, 0.998739, 1.49755", \
          "0.275549, 0.379043, 0.444457, 0.552032, 0.731852, 1.03129, 1.53011", \
          "0.329015, 0.432739, 0.498306, 0.605865, 0.785694, 1.0851, 1.58392", \
          "0.410477, 0.51462, 0.580582, 0.688368, 0.868166, 1.1676, 1.66642", \
          "0.524608, 0.629696, 0.695601, 0.803311, 0.983153, 1.28257, 1.78141", \
          "0.675274, 0.782812, 0.848816, 0.956563, 1.13641, 1.43583, 1.93468" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0267996, 0.146564, 0.233155, 0.377097, 0.618548, 1.02081, 1.69159", \
          "0.0269036, 0.146589, 0.233096, 0.377099, 0.61851, 1.02099, 1.69182", \
          "0.0269901, 0.14663, 0.233218, 0.377116, 0.618567, 1.02103, 1.69179", \
          "0.0272661, 0.146777, 0.233211, 0.377125, 0.618537, 1.02099, 1.69183", \
          "0.0279716, 0.146955, 0.233328, 0.377173, 0.61856, 1.02104, 1.69184", \
          "0.0296667, 0.147464, 0.233787, 0.377415, 0.618669, 1.02103, 1.69182", \
          "0.0337699, 0.148642, 0.234581, 0.377803, 0.618723, 1.02111, 1.69184" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00904738, 0.00979226, 0.00984659, 0.0098863, 0.00991675, 0.00994037, 0.00995949", \
          "0.00877786, 0.0095165, 0.00957297, 0.00961344, 0.00964443, 0.00966911, 0.00968938", \
          "0.00918132, 0.00942031, 0.00947956, 0.00952194, 0.0095537, 0.00957925, 0.00960043", \
          "0.00919328, 0.00944849, 0.00945143, 0.00949494, 0.00952936, 0.00955683, 0.00957966", \
          "0.00936743, 0.0096383, 0.00969228, 0.00967131, 0.00967711, 0.00970779, 0.00973276", \
          "0.00992725, 0.0101763, 0.0102304, 0.0102687, 0.0102864, 0.0102334, 0.010263", \
          "0.0113087, 0.0115253, 0.0115808, 0.0116262, 0.0116603, 0.0116822, 0.0116562" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00900992, 0.00970437, 0.00973858, 0.00975937, 0.0097732, 0.00978149, 0.00978703", \
          "0.00916297, 0.0094655, 0.00950034, 0.00952326, 0.00953775, 0.00954718, 0.00955342", \
          "0.00914318, 0.00935588, 0.00939304, 0.0094129, 0.00942813, 0.00943843, 0.00944543", \
          "0.00905248, 0.00936498, 0.00938806, 0.00933583, 0.00935382, 0.00936571, 0.00937405", \
          "0.00905407, 0.00936092, 0.00939989, 0.00942524, 0.00942594, 0.00937099, 0.00938044", \
          "0.00936535, 0.00966001, 0.00970419, 0.00973362, 0.00975253, 0.00976452, 0.00970478", \
          "0.0104934, 0.0107582, 0.0108117, 0.0108494, 0.0108744, 0.0108912, 0.0109031" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0104491, 0.0112532, 0.0113238, 0.0113772, 0.0114196, 0.0114539, 0.0114837", \
          "0.0102141, 0.0110164, 0.0110905, 0.0111462, 0.0111892, 0.011224, 0.0112541", \
          "0.0104555, 0.0109409, 0.011015, 0.0110716, 0.0111151, 0.0111503, 0.0111807", \
          "0.0107108, 0.0109093, 0.0109883, 0.011045, 0.0110908, 0.0111276, 0.0111589", \
          "0.0108797, 0.0111639, 0.0112064, 0.0111561, 0.0112081, 0.0112487, 0.0112824", \
          "0.0113666, 0.0116357, 0.0116857, 0.0117229, 0.0117353, 0.0116902, 0.0117299", \
          "0.0125703, 0.0128108, 0.0128673, 0.0129108, 0.0129424, 0.0129617, 0.0129267" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.009045, 0.00972625, 0.00977557, 0.00980943, 0.0098346, 0.00985466, 0.0098716", \
          "0.00907348, 0.00947389, 0.00952462, 0.00956052, 0.00958647, 0.0096069, 0.00962419", \
          "0.00913254, 0.0093515, 0.00940276, 0.00943282, 0.00945992, 0.00948109, 0.00949888", \
          "0.0090524, 0.00936515, 0.00939742, 0.00933992, 0.00937179, 0.00939401, 0.00941243", \
          "0.00904818, 0.0093519, 0.00939237, 0.0094178, 0.00941692, 0.00936728, 0.00938675", \
          "0.00927916, 0.00957183, 0.00961919, 0.00965133, 0.0096726, 0.00968439, 0.00961836", \
          "0.0102169, 0.0104818, 0.010537, 0.0105779, 0.0106062, 0.0106247, 0.0106361" \
          );
        }
      }
      internal_power () {
        related_pin : "X1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00866027, 0.00936467, 0.00939979, 0.00941802, 0.00942581, 0.00942847, 0.00942916", \
          "0.0083078, 0.00900292, 0.00904248, 0.00906268, 0.00907173, 0.00907522, 0.00907606", \
          "0.00868363, 0.00889494, 0.00893741, 0.00896155, 0.00897288, 0.00897771, 0.00897937", \
          "0.00867135, 0.00892668, 0.0089059, 0.00893207, 0.00894765, 0.00895513, 0.00895839", \
          "0.00884229, 0.00911491, 0.00916198, 0.00914474, 0.00912852, 0.00913943, 0.00914466", \
          "0.00942402, 0.00966736, 0.00972184, 0.00976068, 0.00977848, 0.00971818, 0.00972694", \
          "0.0108896, 0.0110968, 0.0111527, 0.0111989, 0.0112334, 0.0112549, 0.0112286" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00835611, 0.00903882, 0.00906384, 0.00907561, 0.00908227, 0.00908551, 0.00908741", \
          "0.00845387, 0.00872226, 0.00875205, 0.00876699, 0.00877391, 0.00877737, 0.00877927", \
          "0.00842492, 0.00863139, 0.00866574, 0.00867907, 0.00868722, 0.00869131, 0.0086935", \
          "0.00841083, 0.00871648, 0.00873457, 0.00867341, 0.00868303, 0.00868901, 0.0086923", \
          "0.00858471, 0.00888503, 0.00892549, 0.0089475, 0.00894572, 0.00888528, 0.00888983", \
          "0.00916864, 0.00945206, 0.00949817, 0.00952817, 0.00954624, 0.00955514, 0.00949274", \
          "0.0106332, 0.0108861, 0.0109396, 0.0109784, 0.0110039, 0.0110194, 0.0110283" \
          );
        }
      }
      internal_power () {
        related_pin : "X2P";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0103324, 0.0110079, 0.0110532, 0.011078, 0.0110922, 0.0110993, 0.0111022", \
          "0.0100333, 0.0107029, 0.0107497, 0.0107776, 0.0107928, 0.0108006, 0.0108043", \
          "0.0104004, 0.0106182, 0.0106673, 0.0106974, 0.0107137, 0.0107223, 0.0107264", \
          "0.0104051, 0.0106539, 0.0106545, 0.0106863, 0.010705, 0.0107152, 0.0107202", \
          "0.0105767, 0.010854, 0.0109029, 0.0108804, 0.0108752, 0.0108887, 0.0108957", \
          "0.0111353, 0.0113897, 0.0114452, 0.0114853, 0.0115038, 0.0114467, 0.0114573", \
          "0.0125418, 0.0127625, 0.0128195, 0.0128671, 0.0129033, 0.0129265, 0.0129001" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00870109, 0.00943211, 0.00949678, 0.00954637, 0.00958736, 0.00962307, 0.0096551", \
          "0.00875488, 0.00918568, 0.0092506, 0.00930225, 0.00934414, 0.00938032, 0.00941313", \
          "0.00888278, 0.00910276, 0.00916879, 0.00921628, 0.00925938, 0.00929637, 0.00932959", \
          "0.00892181, 0.00923102, 0.00926674, 0.00921013, 0.00925698, 0.00929506, 0.0093291", \
          "0.0091269, 0.00942395, 0.00946749, 0.00949467, 0.0094949, 0.00945435, 0.00948953", \
          "0.00970672, 0.00999278, 0.0100401, 0.0100742, 0.0100971, 0.01011, 0.0100436", \
          "0.0111328, 0.0113923, 0.0114479, 0.0114894, 0.0115186, 0.0115379, 0.0115499" \
          );
        }
      }
      internal_power () {
        related_pin : "ZP";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0110591, 0.0118632, 0.011934, 0.0119876, 0.0120298, 0.0120639, 0.0120937", \
          "0.0109335, 0.0117367, 0.0118102, 0.0118657, 0.0119084, 0.011943, 0.0119728", \
          "0.0111677, 0.0116799, 0.0117542, 0.0118105, 0.0118536, 0.0118884, 0.0119184", \
          "0.011416, 0.0116156, 0.0116934, 0.0117505, 0.0117952, 0.0118313, 0.011862", \
          "0.0114496, 0.0117375, 0.0117795, 0.01173, 0.0117776, 0.0118171, 0.01185", \
          "0.0116848, 0.0119607, 0.0120091, 0.0120448, 0.0120562, 0.0120086, 0.0120469", \
          "0.0125974, 0.0128454, 0.0129017, 0.0129436, 0.0129734, 0.0129912, 0.0129561" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00940812, 0.0101392, 0.0102041, 0.0102541, 0.0102947, 0.0103299, 0.0103623", \
          "0.00943329, 0.00999498, 0.0100607, 0.0101124, 0.0101543, 0.0101905, 0.0102232", \
          "0.00969512, 0.00991925, 0.00998695, 0.0100409, 0.0100841, 0.0101212, 0.0101544", \
          "0.0096789, 0.00999024, 0.0100214, 0.0099661, 0.010011, 0.0100495, 0.0100837", \
          "0.00970893, 0.010013, 0.0100504, 0.0100768, 0.0100737, 0.0100374, 0.0100747", \
          "0.00994379, 0.0102365, 0.0102826, 0.0103142, 0.0103353, 0.0103467, 0.0102758", \
          "0.0108331, 0.0111019, 0.0111545, 0.0111939, 0.0112214, 0.0112393, 0.0112504" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00332374;
      rise_capacitance : 0.00343227;
      rise_capacitance_range (0.00343174, 0.00343227);
      fall_capacitance : 0.0032152;
      fall_capacitance_range (0.00321436, 0.0032152);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00324922;
      rise_capacitance : 0.00355979;
      rise_capacitance_range (0.003558, 0.00355979);
      fall_capacitance : 0.00293865;
      fall_capacitance_range (0.00293743, 0.00293865);
    }
    pin (X1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00348336;
      rise_capacitance : 0.00341499;
      rise_capacitance_range (0.00341438, 0.00341499);
      fall_capacitance : 0.00355172;
      fall_capacitance_range (0.00354809, 0.00355172);
    }
    pin (X2P) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00353755;
      rise_capacitance : 0.00357705;
      rise_capacitance_range (0.00320918, 0.00357705);
      fall_capacitance : 0.00349806;
      fall_capacitance_range (0.00342042, 0.00349806);
    }
    pin (ZP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00321202;
      rise_capacitance : 0.00324951;
      rise_capacitance_range (0.00324789, 0.00324951);
      fall_capacitance : 0.00317453;
      fall_capacitance_range (0.00317347, 0.00317453);
    }
  }
}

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
          "0.221581, 0.354699, 0.440343, 0.581453, 0.81739, 1.21041, 1.86532", \
          "0.253774, 0.387054, 0.472678, 0.613763, 0.849713, 1.24272, 1.89763", \
          "0.304285, 0.437551, 0.523158, 0.664252, 0.90018, 1.29322, 1.94813", \
          "0.377218, 0.51103, 0.596862, 0.737716, 0.974705, 1.36763, 2.02251", \
          "0.476094, 0.611187, 0.697107, 0.838249, 1.07469, 1.46821, 2.12297", \
          "0.601937, 0.739808, 0.826101, 0.968052, 1.20821, 1.59867, 2.25402" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03439, 0.201849, 0.322914, 0.524105, 0.861362, 1.42355, 2.36055", \
          "0.0345636, 0.201874, 0.322923, 0.524142, 0.861382, 1.42356, 2.36056", \
          "0.0345927, 0.202188, 0.323087, 0.524151, 0.861442, 1.42359, 2.36058", \
          "0.0350097, 0.20208, 0.323426, 0.52437, 0.861568, 1.42372, 2.36065", \
          "0.0359662, 0.202513, 0.323182, 0.524646, 0.861545, 1.42414, 2.36079", \
          "0.0382235, 0.20307, 0.323553, 0.525274, 0.861933, 1.42406, 2.36108", \
          "0.0434003, 0.204332, 0.324683, 0.52549, 0.861872, 1.42424, 2.36308" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.179862, 0.282409, 0.347603, 0.455022, 0.634661, 0.933915, 1.43258", \
          "0.2166, 0.31923, 0.384424, 0.491836, 0.671477, 0.970734, 1.4694", \
          "0.246304, 0.349176, 0.414326, 0.521746, 0.701396, 1.00065, 1.49932", \
          "0.294501, 0.397576, 0.462911, 0.570354, 0.749976, 1.04921, 1.54789", \
          "0.366602, 0.470385, 0.535702, 0.64333, 0.823684, 1.12287, 1.62151", \
          "0.467901, 0.573448, 0.638909, 0.746443, 0.925741, 1.22328, 1.7227", \
          "0.605411, 0.714999, 0.780794, 0.888617, 1.0695, 1.37529, 1.87509" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0262023, 0.145935, 0.232432, 0.376402, 0.617861, 1.02038, 1.69127", \
          "0.0263292, 0.145996, 0.232504, 0.376427, 0.617877, 1.0204, 1.69127", \
          "0.0265292, 0.146236, 0.232591, 0.376513, 0.617951, 1.02044, 1.69128", \
          "0.0270381, 0.146206, 0.232595, 0.376987, 0.618141, 1.02048, 1.69134", \
          "0.0282242, 0.146714, 0.233062, 0.376969, 0.61877, 1.02092, 1.69143", \
          "0.0309838, 0.147484, 0.23325, 0.377059, 0.618765, 1.02093, 1.69212", \
          "0.0368043, 0.149652, 0.234747, 0.37783, 0.618464, 1.02146, 1.69203" \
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
          "0.30401, 0.437626, 0.523326, 0.664451, 0.900383, 1.29338, 1.94826", \
          "0.336789, 0.470797, 0.556466, 0.697567, 0.933489, 1.32648, 1.98136", \
          "0.392291, 0.526406, 0.612589, 0.753557, 0.989545, 1.38253, 2.03739", \
          "0.476063, 0.610487, 0.696595, 0.837314, 1.07341, 1.46629, 2.12122", \
          "0.59251, 0.727717, 0.814167, 0.956179, 1.19606, 1.58615, 2.24118", \
          "0.747059, 0.88411, 0.970324, 1.11272, 1.34946, 1.74068, 2.41066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0352673, 0.201999, 0.322973, 0.524124, 0.861369, 1.42355, 2.36056", \
          "0.0353821, 0.202098, 0.323028, 0.52413, 0.861386, 1.42356, 2.36057", \
          "0.0354597, 0.202261, 0.323069, 0.524217, 0.861433, 1.42358, 2.36058", \
          "0.0357075, 0.202554, 0.323329, 0.524585, 0.861637, 1.42365, 2.3606", \
          "0.036324, 0.202601, 0.323581, 0.524993, 0.861741, 1.42395, 2.36091", \
          "0.0377046, 0.202654, 0.323851, 0.524404, 0.863051, 1.42442, 2.36101", \
          "0.0408819, 0.20387, 0.324178, 0.525147, 0.862263, 1.42422, 2.36555" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.193027, 0.296335, 0.361731, 0.469333, 0.649142, 0.948557, 1.44738", \
          "0.231528, 0.334943, 0.400328, 0.507927, 0.687728, 0.987143, 1.48597", \
          "0.262227, 0.36576, 0.431061, 0.538667, 0.718487, 1.0179, 1.51671", \
          "0.312098, 0.415738, 0.481127, 0.588905, 0.768678, 1.06807, 1.56687", \
          "0.386715, 0.490905, 0.556502, 0.664411, 0.844508, 1.14394, 1.64263", \
          "0.489284, 0.594647, 0.660502, 0.768563, 0.948847, 1.24743, 1.74457", \
          "0.620907, 0.729139, 0.795047, 0.903298, 1.08426, 1.39004, 1.88737" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0266655, 0.146524, 0.233014, 0.376963, 0.618392, 1.02089, 1.69176", \
          "0.0267544, 0.146641, 0.23309, 0.377008, 0.618414, 1.0209, 1.69176", \
          "0.0268956, 0.146641, 0.233153, 0.377079, 0.61849, 1.02095, 1.69177", \
          "0.0272609, 0.146917, 0.233235, 0.377305, 0.618678, 1.02111, 1.69188", \
          "0.0280702, 0.146904, 0.233598, 0.377626, 0.618757, 1.02129, 1.69224", \
          "0.0300491, 0.147435, 0.233722, 0.377644, 0.619135, 1.02153, 1.69281", \
          "0.03484, 0.14915, 0.234634, 0.37794, 0.618982, 1.0226, 1.6927" \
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
          "0.212405, 0.345493, 0.431089, 0.572126, 0.807983, 1.20093, 1.85577", \
          "0.242301, 0.375466, 0.461063, 0.602119, 0.837983, 1.23094, 1.88577", \
          "0.288434, 0.421753, 0.507181, 0.64829, 0.884161, 1.2771, 1.93194", \
          "0.354152, 0.488036, 0.573552, 0.715705, 0.950334, 1.34315, 1.99802", \
          "0.442833, 0.577878, 0.663528, 0.804831, 1.03729, 1.43325, 2.08823", \
          "0.555472, 0.694103, 0.780321, 0.922254, 1.15922, 1.55621, 2.20367" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0343077, 0.20183, 0.322902, 0.524097, 0.861357, 1.42355, 2.36055", \
          "0.0344602, 0.201871, 0.322918, 0.524133, 0.861376, 1.42356, 2.36056", \
          "0.0346419, 0.202127, 0.323093, 0.524201, 0.861407, 1.42359, 2.36057", \
          "0.0350655, 0.202253, 0.323161, 0.524547, 0.861627, 1.42363, 2.3606", \
          "0.0360815, 0.202598, 0.323594, 0.524469, 0.862237, 1.42407, 2.36086", \
          "0.0388071, 0.202985, 0.323444, 0.52451, 0.861815, 1.42543, 2.36172", \
          "0.0447697, 0.204724, 0.324753, 0.525717, 0.862408, 1.42595, 2.36469" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.17288, 0.275349, 0.340484, 0.447844, 0.627432, 0.926649, 1.42529", \
          "0.209721, 0.312279, 0.377413, 0.484777, 0.664371, 0.963587, 1.46223", \
          "0.239561, 0.342435, 0.407636, 0.514982, 0.694561, 0.993785, 1.49242", \
          "0.286745, 0.389913, 0.455301, 0.56275, 0.742314, 1.04149, 1.54011", \
          "0.356345, 0.460353, 0.525755, 0.633633, 0.814393, 1.11329, 1.61187", \
          "0.45395, 0.560071, 0.625311, 0.732486, 0.910845, 1.20852, 1.70932", \
          "0.584152, 0.695186, 0.761006, 0.868737, 1.04949, 1.35352, 1.85909" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0262057, 0.145937, 0.232434, 0.376403, 0.617862, 1.02038, 1.69127", \
          "0.0264313, 0.146069, 0.232466, 0.37644, 0.617889, 1.02039, 1.69128", \
          "0.0266786, 0.146267, 0.232644, 0.37658, 0.617954, 1.0204, 1.6913", \
          "0.0272416, 0.14628, 0.232923, 0.376968, 0.618003, 1.02059, 1.69134", \
          "0.028723, 0.146777, 0.232888, 0.376821, 0.619034, 1.02097, 1.6916", \
          "0.0320954, 0.147526, 0.233479, 0.376971, 0.619, 1.02094, 1.69256", \
          "0.0387013, 0.15047, 0.234931, 0.377779, 0.618413, 1.02136, 1.69247" \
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
          "0.232969, 0.36597, 0.451623, 0.592719, 0.828636, 1.22162, 1.87649", \
          "0.264876, 0.398127, 0.483844, 0.624936, 0.860832, 1.25383, 1.90869", \
          "0.315026, 0.448341, 0.534258, 0.675364, 0.911358, 1.30433, 1.95918", \
          "0.387539, 0.521282, 0.607421, 0.748429, 0.984505, 1.37752, 2.03238", \
          "0.485968, 0.620985, 0.706991, 0.847908, 1.08357, 1.47459, 2.12929", \
          "0.612353, 0.75019, 0.836513, 0.97851, 1.21833, 1.60985, 2.26729" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0343459, 0.20174, 0.322852, 0.524082, 0.861355, 1.42355, 2.36055", \
          "0.0345002, 0.20181, 0.322889, 0.524116, 0.86137, 1.42356, 2.36056", \
          "0.0345938, 0.201865, 0.322935, 0.524209, 0.861389, 1.42355, 2.36057", \
          "0.0349776, 0.202216, 0.323133, 0.524411, 0.861526, 1.42369, 2.36064", \
          "0.0359143, 0.202064, 0.323159, 0.524913, 0.861625, 1.42402, 2.3609", \
          "0.0380264, 0.202865, 0.323543, 0.524999, 0.861999, 1.42444, 2.3613", \
          "0.0424923, 0.203965, 0.324403, 0.525543, 0.861977, 1.4245, 2.36266" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.19121, 0.294596, 0.360003, 0.467614, 0.647428, 0.946847, 1.44567", \
          "0.230051, 0.333554, 0.398948, 0.50656, 0.686368, 0.985787, 1.48461", \
          "0.262259, 0.365874, 0.431188, 0.538807, 0.718633, 1.01805, 1.51687", \
          "0.313749, 0.417437, 0.482837, 0.590643, 0.770425, 1.06982, 1.56862", \
          "0.390508, 0.494702, 0.560352, 0.668391, 0.848351, 1.14772, 1.64643", \
          "0.498739, 0.603972, 0.66984, 0.778108, 0.958798, 1.25797, 1.75532", \
          "0.645293, 0.753121, 0.819019, 0.927348, 1.10892, 1.40954, 1.90954" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0268044, 0.146565, 0.233039, 0.376979, 0.618402, 1.02089, 1.69176", \
          "0.0269302, 0.146707, 0.233103, 0.377026, 0.618429, 1.02091, 1.69177", \
          "0.0270572, 0.146688, 0.233187, 0.377095, 0.618501, 1.02095, 1.69177", \
          "0.0273969, 0.14685, 0.233194, 0.37739, 0.618654, 1.02112, 1.69187", \
          "0.0281094, 0.146915, 0.233593, 0.377512, 0.61879, 1.02141, 1.69227", \
          "0.0299861, 0.147553, 0.233698, 0.377321, 0.619493, 1.02162, 1.69314", \
          "0.0343988, 0.148976, 0.234451, 0.378072, 0.619004, 1.02297, 1.69248" \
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
          "0.310548, 0.444168, 0.529859, 0.670972, 0.906912, 1.29991, 1.95478", \
          "0.340127, 0.474095, 0.559782, 0.700882, 0.936821, 1.3298, 1.98468", \
          "0.390643, 0.52473, 0.610948, 0.751902, 0.987892, 1.38087, 2.03572", \
          "0.468818, 0.603179, 0.688943, 0.829489, 1.06573, 1.45859, 2.11352", \
          "0.578907, 0.714088, 0.800325, 0.942377, 1.17914, 1.57221, 2.22733", \
          "0.726899, 0.863644, 0.950025, 1.09184, 1.32829, 1.72257, 2.38663" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0352667, 0.201999, 0.322972, 0.524124, 0.861369, 1.42355, 2.36056", \
          "0.0354059, 0.202082, 0.323019, 0.524154, 0.86138, 1.42357, 2.36056", \
          "0.0353994, 0.202344, 0.323147, 0.524167, 0.861449, 1.42359, 2.36059", \
          "0.03564, 0.202523, 0.323364, 0.524585, 0.861631, 1.42363, 2.36059", \
          "0.0362027, 0.202448, 0.32372, 0.524609, 0.861695, 1.42374, 2.36096", \
          "0.0374458, 0.202589, 0.323385, 0.524721, 0.862292, 1.42498, 2.36138", \
          "0.0401959, 0.203766, 0.32392, 0.524783, 0.863166, 1.42397, 2.36543" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.202877, 0.306263, 0.371671, 0.479282, 0.659095, 0.958514, 1.45734", \
          "0.243043, 0.346514, 0.411916, 0.519521, 0.699331, 0.998747, 1.49757", \
          "0.275553, 0.379181, 0.444554, 0.552172, 0.731979, 1.0314, 1.53021", \
          "0.329016, 0.43279, 0.49826, 0.606022, 0.785829, 1.08524, 1.58406", \
          "0.410539, 0.514771, 0.580582, 0.689164, 0.869449, 1.16865, 1.66744", \
          "0.524722, 0.629872, 0.695601, 0.803864, 0.984534, 1.28611, 1.78127", \
          "0.67535, 0.78291, 0.848816, 0.957036, 1.13819, 1.43893, 1.94752" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0267996, 0.146565, 0.23304, 0.376979, 0.618403, 1.02089, 1.69176", \
          "0.0269091, 0.146626, 0.233117, 0.377012, 0.618412, 1.02091, 1.69176", \
          "0.0270086, 0.146658, 0.233161, 0.377145, 0.618509, 1.02094, 1.69178", \
          "0.027271, 0.146854, 0.233198, 0.377522, 0.618723, 1.02098, 1.69186", \
          "0.0280048, 0.14704, 0.233328, 0.377189, 0.61886, 1.02173, 1.69224", \
          "0.0297028, 0.147397, 0.233787, 0.3777, 0.619419, 1.02132, 1.69361", \
          "0.033816, 0.148686, 0.234581, 0.378215, 0.61941, 1.02251, 1.69223" \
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
          "0.00879547, 0.00951381, 0.00956964, 0.00961124, 0.00964076, 0.00966458, 0.00968492", \
          "0.00918109, 0.00942502, 0.00947688, 0.00951789, 0.00955007, 0.00957424, 0.00959505", \
          "0.00919309, 0.00944307, 0.00946385, 0.00949531, 0.00953446, 0.00955787, 0.0095799", \
          "0.00936569, 0.00964633, 0.00967443, 0.00967552, 0.00969191, 0.00972384, 0.00974855", \
          "0.00992553, 0.0101782, 0.0102081, 0.0102205, 0.0102737, 0.0102225, 0.0102362", \
          "0.0113079, 0.0115286, 0.0116087, 0.0116376, 0.0120389, 0.0117845, 0.0118397" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00901739, 0.00970527, 0.00974101, 0.00976133, 0.00977444, 0.00978263, 0.00978786", \
          "0.00916482, 0.00947357, 0.00950174, 0.00952381, 0.00953757, 0.00954679, 0.00955149", \
          "0.00914311, 0.00936938, 0.00939634, 0.00942027, 0.00943431, 0.00944512, 0.00945011", \
          "0.00905228, 0.0093553, 0.00939065, 0.0093535, 0.00935641, 0.00936684, 0.00937498", \
          "0.00905291, 0.00935482, 0.0093893, 0.00931749, 0.0094219, 0.00937848, 0.0093914", \
          "0.0093641, 0.00966205, 0.00968774, 0.00972299, 0.00968868, 0.00968547, 0.00965949", \
          "0.0104926, 0.0107609, 0.0108101, 0.0108911, 0.0109264, 0.0117382, 0.0110132" \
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
          "0.0102167, 0.0110236, 0.0110939, 0.0111492, 0.0111896, 0.011223, 0.0112529", \
          "0.0104557, 0.0109744, 0.0110385, 0.0110926, 0.0111357, 0.011169, 0.0111987", \
          "0.0107105, 0.0109338, 0.011003, 0.0110498, 0.0110901, 0.0111295, 0.0111594", \
          "0.0108783, 0.0111699, 0.0111918, 0.0111605, 0.0112058, 0.0112496, 0.0112765", \
          "0.0113657, 0.0116348, 0.0116611, 0.0118777, 0.0117437, 0.011708, 0.0117402", \
          "0.0125696, 0.0128114, 0.0128541, 0.0130151, 0.0128841, 0.0129366, 0.0130187" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00906394, 0.00972905, 0.00977584, 0.00981068, 0.00983559, 0.00985535, 0.00987217", \
          "0.00907481, 0.00949351, 0.00953393, 0.00956696, 0.00959109, 0.00960809, 0.00962581", \
          "0.00913246, 0.00938305, 0.00940757, 0.00944423, 0.00946978, 0.00949124, 0.00950656", \
          "0.00905233, 0.0093439, 0.00938932, 0.00936808, 0.00937812, 0.00939724, 0.00940916", \
          "0.00904391, 0.00934218, 0.00940238, 0.00940815, 0.00940699, 0.00935783, 0.00938318", \
          "0.00927857, 0.00958648, 0.00965229, 0.0096779, 0.00966555, 0.00963294, 0.00956068", \
          "0.0102166, 0.010488, 0.0105421, 0.0106543, 0.0105525, 0.0114213, 0.010747" \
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
          "0.00836335, 0.00901411, 0.00904312, 0.00906469, 0.00907247, 0.00907514, 0.00907611", \
          "0.00868361, 0.00889226, 0.00894259, 0.00896259, 0.00896858, 0.00897485, 0.00897548", \
          "0.00867134, 0.00891978, 0.0089064, 0.00893637, 0.00894739, 0.00895695, 0.00895592", \
          "0.00884058, 0.00909127, 0.00909838, 0.00915387, 0.00915117, 0.00916218, 0.00916203", \
          "0.00942258, 0.00964465, 0.00965998, 0.00970615, 0.0097788, 0.00975953, 0.00974723", \
          "0.0108888, 0.0110973, 0.0111345, 0.0113651, 0.0111124, 0.011291, 0.0113409" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00837469, 0.00904243, 0.00906619, 0.00907781, 0.00908347, 0.00908611, 0.00908754", \
          "0.00845481, 0.0087223, 0.00875704, 0.0087619, 0.00876877, 0.00877249, 0.00877435", \
          "0.00842466, 0.00864034, 0.00867287, 0.0086876, 0.0086928, 0.00869227, 0.00869352", \
          "0.00841066, 0.00871615, 0.00873347, 0.00869615, 0.00869115, 0.00869451, 0.00869235", \
          "0.00858202, 0.00887829, 0.00888909, 0.00885011, 0.00896497, 0.00891775, 0.0089241", \
          "0.00916708, 0.00944861, 0.00946145, 0.0095149, 0.00940416, 0.00950557, 0.00949656", \
          "0.0106325, 0.0108877, 0.0109312, 0.0109597, 0.0111478, 0.0116854, 0.0110127" \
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
          "0.0100895, 0.0107053, 0.010748, 0.0107711, 0.0107851, 0.0107934, 0.0107958", \
          "0.0103999, 0.0106294, 0.0106683, 0.0106953, 0.010711, 0.0107176, 0.0107209", \
          "0.0104048, 0.0106516, 0.0106602, 0.0106928, 0.0107054, 0.0107126, 0.0107175", \
          "0.0105752, 0.0108536, 0.0109087, 0.0108854, 0.0108822, 0.0108863, 0.0108939", \
          "0.0111341, 0.0114032, 0.011434, 0.0114106, 0.0115067, 0.0114077, 0.0114034", \
          "0.0125409, 0.012764, 0.012851, 0.0128684, 0.0132851, 0.012936, 0.0129471" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00871738, 0.00943402, 0.00949622, 0.00954689, 0.00958764, 0.00962306, 0.00965547", \
          "0.00875647, 0.0092078, 0.00926233, 0.00931044, 0.00935, 0.00938235, 0.00941551", \
          "0.00888261, 0.0091348, 0.00917363, 0.00922629, 0.00926782, 0.00930518, 0.00933599", \
          "0.00892172, 0.00921229, 0.00925501, 0.0092373, 0.00926338, 0.00929847, 0.00932596", \
          "0.00912178, 0.00941601, 0.00947149, 0.00949912, 0.0094887, 0.00944756, 0.009489", \
          "0.00970545, 0.0100002, 0.0100813, 0.0101248, 0.01007, 0.0100876, 0.0100254", \
          "0.011132, 0.0113938, 0.0114479, 0.011531, 0.0113358, 0.0121516, 0.0116462" \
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
          "0.010946, 0.0117451, 0.011814, 0.0118642, 0.0119056, 0.011941, 0.0119694", \
          "0.0111678, 0.0117091, 0.0117744, 0.0118291, 0.0118724, 0.0119055, 0.011935", \
          "0.0114157, 0.0116427, 0.0117106, 0.011756, 0.0117951, 0.0118336, 0.0118627", \
          "0.0114486, 0.0117275, 0.011761, 0.0117256, 0.0117728, 0.0118065, 0.0118415", \
          "0.0116837, 0.0119656, 0.0119747, 0.0121932, 0.0120548, 0.0120286, 0.0120573", \
          "0.0125969, 0.0128442, 0.0129264, 0.0131058, 0.0130689, 0.0129484, 0.0129976" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00941255, 0.0101401, 0.0102051, 0.0102536, 0.0102945, 0.01033, 0.0103627", \
          "0.0094374, 0.0100101, 0.0100664, 0.0101161, 0.0101566, 0.010192, 0.0102229", \
          "0.00969516, 0.00995941, 0.0100059, 0.0100554, 0.0100951, 0.010127, 0.0101618", \
          "0.00967919, 0.00999172, 0.0100123, 0.00998247, 0.0100144, 0.0100523, 0.0100869", \
          "0.00970629, 0.0100224, 0.0100691, 0.0101159, 0.0100614, 0.0100328, 0.0100741", \
          "0.00994284, 0.0102373, 0.0102922, 0.0104059, 0.0103772, 0.0103778, 0.01027", \
          "0.0108325, 0.0110972, 0.0111646, 0.0111485, 0.0111401, 0.0113523, 0.0113249" \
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

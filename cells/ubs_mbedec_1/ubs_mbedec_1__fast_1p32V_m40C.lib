/* ubs_mbedec_1 at fast_1p32V_m40C (mos_ff, 1.32 V, -40.0 C).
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
library (ubs_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
    cell_leakage_power : 659.635;
    leakage_power () {
      value : 590.54;
      when : "!A&!B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 646.391;
      when : "!A&!B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 544.995;
      when : "!A&!B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 556.287;
      when : "!A&!B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 540.53;
      when : "!A&!B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 596.381;
      when : "!A&!B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 494.985;
      when : "!A&!B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 506.282;
      when : "!A&!B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 646.391;
      when : "!A&B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 699.348;
      when : "!A&B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 613.996;
      when : "!A&B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 647.17;
      when : "!A&B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 596.381;
      when : "!A&B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 649.338;
      when : "!A&B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 563.986;
      when : "!A&B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 597.159;
      when : "!A&B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 646.926;
      when : "A&!B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 702.777;
      when : "A&!B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 601.381;
      when : "A&!B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 612.678;
      when : "A&!B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 720.926;
      when : "A&!B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 776.777;
      when : "A&!B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 675.378;
      when : "A&!B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 764.593;
      when : "A&!B&X1&X2P&ZP";
    }
    leakage_power () {
      value : 702.777;
      when : "A&B&!X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 755.735;
      when : "A&B&!X1&!X2P&ZP";
    }
    leakage_power () {
      value : 670.382;
      when : "A&B&!X1&X2P&!ZP";
    }
    leakage_power () {
      value : 703.556;
      when : "A&B&!X1&X2P&ZP";
    }
    leakage_power () {
      value : 776.778;
      when : "A&B&X1&!X2P&!ZP";
    }
    leakage_power () {
      value : 829.735;
      when : "A&B&X1&!X2P&ZP";
    }
    leakage_power () {
      value : 822.297;
      when : "A&B&X1&X2P&!ZP";
    }
    leakage_power () {
      value : 855.465;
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
          "0.0799585, 0.135316, 0.170141, 0.2274, 0.323079, 0.482419, 0.747906", \
          "0.106556, 0.161866, 0.196789, 0.254027, 0.349726, 0.509055, 0.774551", \
          "0.123455, 0.178699, 0.213712, 0.271206, 0.366913, 0.526243, 0.791716", \
          "0.14731, 0.20254, 0.237546, 0.295099, 0.391289, 0.550754, 0.816254", \
          "0.178276, 0.234891, 0.269932, 0.327453, 0.423692, 0.584354, 0.849062", \
          "0.214717, 0.276654, 0.311737, 0.369126, 0.464713, 0.623394, 0.887033", \
          "0.257028, 0.327831, 0.363058, 0.420565, 0.516547, 0.676268, 0.941902" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.014847, 0.0839556, 0.133952, 0.21726, 0.357064, 0.590158, 0.978668", \
          "0.0152106, 0.0839937, 0.134027, 0.217357, 0.35711, 0.59017, 0.978685", \
          "0.0160765, 0.0840522, 0.13409, 0.217438, 0.357176, 0.59019, 0.978702", \
          "0.0209156, 0.0841999, 0.134171, 0.217398, 0.357278, 0.590353, 0.978815", \
          "0.0355173, 0.0845542, 0.134335, 0.217483, 0.357284, 0.590621, 0.979428", \
          "0.0348882, 0.0852537, 0.134774, 0.217749, 0.357414, 0.59059, 0.979478", \
          "0.0821402, 0.0867188, 0.135665, 0.218301, 0.357632, 0.590772, 0.979089" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0784917, 0.120196, 0.146163, 0.188861, 0.26023, 0.379101, 0.577171", \
          "0.10107, 0.142785, 0.168824, 0.211548, 0.282927, 0.401793, 0.599856", \
          "0.116378, 0.158138, 0.184212, 0.227083, 0.298563, 0.417467, 0.615538", \
          "0.140179, 0.180979, 0.207075, 0.249914, 0.321564, 0.441103, 0.638711", \
          "0.170523, 0.214472, 0.240617, 0.28344, 0.355047, 0.474348, 0.673978", \
          "0.212916, 0.261482, 0.287767, 0.330596, 0.402107, 0.521008, 0.718999", \
          "0.254991, 0.324074, 0.350462, 0.393457, 0.465008, 0.584186, 0.78337" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0110663, 0.0600926, 0.0955301, 0.154646, 0.253914, 0.419444, 0.695347", \
          "0.0118963, 0.0601519, 0.0956049, 0.154707, 0.253941, 0.419478, 0.695368", \
          "0.0122118, 0.0602346, 0.0956217, 0.154748, 0.254032, 0.419586, 0.695436", \
          "0.0181407, 0.0604323, 0.0957145, 0.15482, 0.254054, 0.419546, 0.69562", \
          "0.0260488, 0.0609229, 0.0959954, 0.15489, 0.254081, 0.419766, 0.695907", \
          "0.0257455, 0.0618864, 0.0966851, 0.155229, 0.254159, 0.419786, 0.695894", \
          "0.0797196, 0.0639903, 0.0978679, 0.15605, 0.254741, 0.419961, 0.695986" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=0 X1=1 X2P=1 ZP=0; fall tables: input rises with A=1 X1=0 X2P=1 ZP=0 */
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.113742, 0.169373, 0.204222, 0.261486, 0.357161, 0.516495, 0.781975", \
          "0.141421, 0.197026, 0.231957, 0.289202, 0.384865, 0.544202, 0.809673", \
          "0.161288, 0.216992, 0.251894, 0.309126, 0.404811, 0.564168, 0.829621", \
          "0.190823, 0.246606, 0.281537, 0.338869, 0.434629, 0.594214, 0.859685", \
          "0.232742, 0.289398, 0.324385, 0.381714, 0.477357, 0.635767, 0.900284", \
          "0.284753, 0.349862, 0.384891, 0.442362, 0.53851, 0.698789, 0.96539", \
          "0.363621, 0.435441, 0.470546, 0.527975, 0.623845, 0.783526, 1.04651" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0153052, 0.0840626, 0.133999, 0.217277, 0.357068, 0.590159, 0.978669", \
          "0.0157846, 0.0841011, 0.134048, 0.217316, 0.357121, 0.590186, 0.978687", \
          "0.0165141, 0.0841523, 0.134127, 0.217444, 0.357243, 0.59025, 0.978731", \
          "0.0187112, 0.0842477, 0.134158, 0.217479, 0.357338, 0.590554, 0.978924", \
          "0.0222536, 0.084458, 0.13425, 0.217505, 0.35712, 0.590252, 0.979376", \
          "0.053353, 0.084992, 0.134568, 0.217582, 0.357369, 0.590648, 0.979226", \
          "0.0595698, 0.0859631, 0.135132, 0.217894, 0.357398, 0.59066, 0.979342" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0847889, 0.126891, 0.152939, 0.195701, 0.267122, 0.386039, 0.58415", \
          "0.108307, 0.150435, 0.176578, 0.2194, 0.290803, 0.409728, 0.60783", \
          "0.124091, 0.166175, 0.192334, 0.235238, 0.30696, 0.425854, 0.623943", \
          "0.146066, 0.1886, 0.214771, 0.257626, 0.329339, 0.448882, 0.646788", \
          "0.172905, 0.218664, 0.244862, 0.287789, 0.359495, 0.479103, 0.679314", \
          "0.206328, 0.256756, 0.283028, 0.325939, 0.397385, 0.516086, 0.713486", \
          "0.254542, 0.300408, 0.326731, 0.369793, 0.441423, 0.560731, 0.759148" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114103, 0.0603428, 0.0957496, 0.154836, 0.254074, 0.419583, 0.69547", \
          "0.0119349, 0.0603905, 0.0958461, 0.154908, 0.254137, 0.41963, 0.69548", \
          "0.0129286, 0.0604426, 0.0958663, 0.15497, 0.254267, 0.419676, 0.695517", \
          "0.017261, 0.060581, 0.095931, 0.155002, 0.254268, 0.419862, 0.695718", \
          "0.0313034, 0.0609656, 0.0961477, 0.15507, 0.254329, 0.419877, 0.695919", \
          "0.031076, 0.061739, 0.0966453, 0.15541, 0.254468, 0.419814, 0.696041", \
          "0.0781243, 0.0634272, 0.0975951, 0.155984, 0.254768, 0.420182, 0.69585" \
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
          "0.0764116, 0.131742, 0.166542, 0.223763, 0.319407, 0.478718, 0.744184", \
          "0.100506, 0.155773, 0.190682, 0.247888, 0.343541, 0.502856, 0.768321", \
          "0.115404, 0.170555, 0.205552, 0.262899, 0.358629, 0.517921, 0.783398", \
          "0.136691, 0.191394, 0.226427, 0.283873, 0.379994, 0.539652, 0.805054", \
          "0.165175, 0.219192, 0.254227, 0.311699, 0.407634, 0.567146, 0.833844", \
          "0.189893, 0.253155, 0.28828, 0.345591, 0.441348, 0.600106, 0.864416", \
          "0.253981, 0.289549, 0.324851, 0.382466, 0.478381, 0.638353, 0.906502" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0148097, 0.0839429, 0.133947, 0.217257, 0.357062, 0.590156, 0.978668", \
          "0.0154089, 0.0839897, 0.134034, 0.217313, 0.357083, 0.590191, 0.97867", \
          "0.0158636, 0.0840561, 0.134078, 0.21732, 0.35722, 0.590259, 0.978726", \
          "0.0207419, 0.0842115, 0.134109, 0.217315, 0.357134, 0.590307, 0.978826", \
          "0.0298203, 0.0846227, 0.134349, 0.217448, 0.357342, 0.590338, 0.979308", \
          "0.0365506, 0.0855033, 0.134986, 0.217848, 0.357445, 0.590593, 0.978907", \
          "0.081329, 0.0871263, 0.135932, 0.218577, 0.35783, 0.59074, 0.979474" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0759963, 0.117669, 0.143616, 0.18629, 0.257638, 0.376495, 0.574556", \
          "0.10111, 0.142846, 0.16887, 0.211575, 0.282938, 0.401789, 0.599839", \
          "0.117859, 0.159693, 0.185775, 0.228615, 0.300077, 0.419039, 0.617092", \
          "0.143291, 0.184913, 0.210999, 0.25382, 0.325483, 0.445019, 0.642915", \
          "0.175163, 0.222054, 0.248184, 0.290977, 0.362546, 0.48215, 0.682831", \
          "0.229621, 0.274211, 0.300519, 0.343397, 0.415036, 0.53438, 0.732895", \
          "0.25616, 0.347198, 0.373674, 0.416712, 0.488191, 0.607293, 0.805831" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0110589, 0.0600962, 0.0955282, 0.154646, 0.253913, 0.419444, 0.695347", \
          "0.0119611, 0.0601727, 0.0956191, 0.154716, 0.253945, 0.419479, 0.695367", \
          "0.0122004, 0.0602573, 0.0956626, 0.154707, 0.254076, 0.419595, 0.695431", \
          "0.0159492, 0.06046, 0.095773, 0.154756, 0.254113, 0.419623, 0.695622", \
          "0.034167, 0.0610553, 0.0960708, 0.154893, 0.254126, 0.419662, 0.695789", \
          "0.0218284, 0.0621553, 0.0968228, 0.155248, 0.254218, 0.419717, 0.695655", \
          "0.0814386, 0.0646261, 0.0982323, 0.156128, 0.254702, 0.419745, 0.695683" \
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
          "0.0840601, 0.139392, 0.174213, 0.231459, 0.327124, 0.48645, 0.751926", \
          "0.109827, 0.165154, 0.200095, 0.257293, 0.352974, 0.512302, 0.777777", \
          "0.126079, 0.181436, 0.216369, 0.273705, 0.369372, 0.528681, 0.794138", \
          "0.148842, 0.204453, 0.239424, 0.296873, 0.392782, 0.552292, 0.817782", \
          "0.17851, 0.23536, 0.270367, 0.327817, 0.424042, 0.584452, 0.84928", \
          "0.20941, 0.273827, 0.308826, 0.366135, 0.461553, 0.619466, 0.882506", \
          "0.256609, 0.31693, 0.351973, 0.409459, 0.505435, 0.665228, 0.930602" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.014887, 0.083908, 0.13392, 0.217246, 0.357059, 0.590156, 0.978668", \
          "0.0154533, 0.0839466, 0.134023, 0.217309, 0.357076, 0.590189, 0.97867", \
          "0.0165259, 0.083999, 0.133978, 0.217387, 0.35721, 0.590224, 0.978724", \
          "0.0215689, 0.084131, 0.134104, 0.2173, 0.357247, 0.590385, 0.978834", \
          "0.0356489, 0.0844572, 0.134273, 0.217444, 0.357281, 0.590612, 0.979426", \
          "0.0379948, 0.0851275, 0.13461, 0.217597, 0.357402, 0.590501, 0.979412", \
          "0.0812445, 0.0865289, 0.135346, 0.218101, 0.357572, 0.590483, 0.979328" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0849497, 0.127095, 0.15315, 0.195917, 0.267342, 0.38626, 0.584372", \
          "0.112514, 0.154692, 0.180823, 0.223664, 0.295066, 0.413986, 0.6121", \
          "0.131175, 0.173432, 0.199537, 0.242308, 0.313893, 0.43266, 0.630786", \
          "0.159392, 0.201242, 0.227428, 0.270339, 0.34202, 0.461502, 0.659627", \
          "0.200392, 0.242176, 0.268368, 0.311284, 0.382956, 0.502494, 0.70077", \
          "0.262488, 0.29954, 0.325777, 0.368692, 0.44034, 0.560003, 0.75879", \
          "0.300738, 0.379562, 0.405653, 0.448664, 0.520261, 0.6396, 0.838586" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114874, 0.0603696, 0.0957662, 0.154844, 0.25408, 0.419586, 0.695472", \
          "0.0122127, 0.0604147, 0.0958319, 0.15498, 0.254143, 0.419604, 0.6955", \
          "0.0130745, 0.0604638, 0.0958226, 0.15499, 0.254169, 0.419724, 0.695566", \
          "0.0172805, 0.0605707, 0.095936, 0.155005, 0.254159, 0.419834, 0.695655", \
          "0.024241, 0.0608647, 0.0961037, 0.155062, 0.254198, 0.419666, 0.695885", \
          "0.0408859, 0.0615606, 0.0965073, 0.155247, 0.25443, 0.419871, 0.695663", \
          "0.122912, 0.063518, 0.0974033, 0.155824, 0.254592, 0.419922, 0.695909" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=0 B=0 X1=1 X2P=1; fall tables: input rises with A=1 B=0 X1=0 X2P=1 */
        related_pin : "ZP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.116453, 0.172084, 0.206932, 0.264196, 0.359872, 0.519205, 0.784685", \
          "0.139297, 0.194918, 0.229839, 0.28709, 0.382768, 0.542102, 0.807575", \
          "0.155557, 0.211159, 0.24613, 0.303388, 0.39903, 0.558384, 0.823848", \
          "0.179879, 0.235615, 0.270598, 0.327972, 0.42364, 0.583311, 0.848754", \
          "0.215295, 0.271803, 0.306835, 0.364229, 0.459895, 0.620343, 0.885339", \
          "0.272911, 0.322914, 0.357994, 0.41548, 0.511572, 0.671432, 0.936577", \
          "0.27661, 0.391452, 0.426345, 0.483842, 0.579846, 0.739671, 1.00537" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0153061, 0.0840664, 0.134002, 0.217275, 0.357068, 0.590159, 0.978669", \
          "0.0159026, 0.0840927, 0.134079, 0.217317, 0.357098, 0.59019, 0.978676", \
          "0.0169941, 0.0841377, 0.134081, 0.217427, 0.357109, 0.590222, 0.97869", \
          "0.0180045, 0.0842338, 0.134106, 0.217408, 0.357258, 0.590531, 0.978818", \
          "0.0278674, 0.0844442, 0.134268, 0.21749, 0.357233, 0.590633, 0.979175", \
          "0.0378748, 0.0848987, 0.134475, 0.21759, 0.357318, 0.590595, 0.979307", \
          "0.115849, 0.0857709, 0.13504, 0.217795, 0.357472, 0.590568, 0.978896" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0895185, 0.131665, 0.157719, 0.200486, 0.271911, 0.390829, 0.588941", \
          "0.114912, 0.157089, 0.183216, 0.22605, 0.297446, 0.416364, 0.614477", \
          "0.132247, 0.174503, 0.200615, 0.2434, 0.314997, 0.433773, 0.631892", \
          "0.158212, 0.199777, 0.225949, 0.26883, 0.340443, 0.459813, 0.657982", \
          "0.194217, 0.234939, 0.261138, 0.304061, 0.375749, 0.495298, 0.695582", \
          "0.236426, 0.282661, 0.308936, 0.35188, 0.423578, 0.542997, 0.741759", \
          "0.256222, 0.345784, 0.372072, 0.415069, 0.486718, 0.60598, 0.804453" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114877, 0.0603696, 0.095766, 0.154847, 0.254082, 0.419585, 0.695472", \
          "0.0121281, 0.0604075, 0.0958551, 0.154933, 0.254165, 0.41963, 0.695497", \
          "0.013395, 0.0604576, 0.0958214, 0.154986, 0.254167, 0.419734, 0.695565", \
          "0.0185283, 0.0605738, 0.0958994, 0.155017, 0.254151, 0.419874, 0.695611", \
          "0.029911, 0.0608986, 0.096119, 0.155101, 0.254323, 0.419725, 0.695714", \
          "0.0289441, 0.0615279, 0.0964799, 0.155241, 0.254436, 0.419838, 0.695693", \
          "0.0815542, 0.0628905, 0.0972743, 0.15573, 0.254666, 0.41988, 0.695723" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0137039, 0.0150185, 0.0151151, 0.0151821, 0.0152288, 0.015263, 0.0152889", \
          "0.0145088, 0.0148142, 0.0149305, 0.0149976, 0.0150485, 0.0150874, 0.0151131", \
          "0.0149012, 0.0153157, 0.0153654, 0.0153397, 0.0154018, 0.0154461, 0.0154772", \
          "0.0163409, 0.0163762, 0.0164886, 0.0166156, 0.0164703, 0.0164367, 0.0164745", \
          "0.0202239, 0.0189307, 0.0190384, 0.0191441, 0.0193089, 0.0192846, 0.0193077", \
          "0.024292, 0.0244728, 0.0245752, 0.0246475, 0.024684, 0.0247036, 0.0249594", \
          "0.0358464, 0.0358413, 0.035914, 0.0360119, 0.0359997, 0.0358504, 0.036279" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0137779, 0.014998, 0.0150693, 0.0151075, 0.0151325, 0.0151498, 0.0151593", \
          "0.0142812, 0.0147506, 0.0147308, 0.0147475, 0.0147788, 0.0147949, 0.0148038", \
          "0.0143708, 0.0148241, 0.0149142, 0.0149438, 0.0148512, 0.0148687, 0.0148758", \
          "0.0149963, 0.0154633, 0.015547, 0.0156421, 0.0156978, 0.0155879, 0.0154464", \
          "0.0193011, 0.0175993, 0.01768, 0.0177347, 0.0177163, 0.0182579, 0.0180342", \
          "0.0222097, 0.0227614, 0.0228583, 0.0229493, 0.0229628, 0.0229596, 0.022903", \
          "0.034055, 0.0336556, 0.0337268, 0.0338065, 0.033876, 0.0341008, 0.0333473" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0159959, 0.0174756, 0.0175873, 0.0176708, 0.01773, 0.0177749, 0.0178089", \
          "0.01694, 0.0172651, 0.0173891, 0.0174775, 0.0175358, 0.017576, 0.0176121", \
          "0.0172983, 0.0176981, 0.0176889, 0.0177303, 0.0178008, 0.0178389, 0.0178813", \
          "0.0182046, 0.0185886, 0.0186549, 0.0186978, 0.0186724, 0.0187193, 0.0187621", \
          "0.0206344, 0.0207591, 0.020829, 0.0209125, 0.0208887, 0.020907, 0.0207929", \
          "0.0219083, 0.0255523, 0.025647, 0.025762, 0.0257155, 0.0264768, 0.0260475", \
          "0.0361033, 0.0354966, 0.0355861, 0.0356552, 0.035596, 0.0355694, 0.0346509" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0138766, 0.0150347, 0.0151121, 0.0151691, 0.0152048, 0.0152306, 0.0152511", \
          "0.0141741, 0.0146896, 0.014656, 0.0146926, 0.0147334, 0.014751, 0.0147756", \
          "0.0141672, 0.0147054, 0.0147685, 0.0148232, 0.0147325, 0.0147418, 0.0147685", \
          "0.0153345, 0.0151519, 0.0152275, 0.0153136, 0.0154685, 0.0152812, 0.015166", \
          "0.0184523, 0.0168595, 0.01695, 0.0169916, 0.0170355, 0.0174049, 0.0173124", \
          "0.0210366, 0.0213682, 0.0214634, 0.021544, 0.0215402, 0.0215282, 0.0214782", \
          "0.0301419, 0.0311144, 0.0311968, 0.0313051, 0.0313058, 0.031211, 0.0310195" \
          );
        }
      }
      internal_power () {
        related_pin : "X1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0130155, 0.0142887, 0.0143612, 0.0144013, 0.0144218, 0.0144327, 0.0144389", \
          "0.0137076, 0.0140062, 0.0140921, 0.0141425, 0.0141708, 0.0141874, 0.0141955", \
          "0.0141061, 0.014501, 0.0145501, 0.0145423, 0.014573, 0.0145901, 0.0145972", \
          "0.0151144, 0.0155524, 0.0156686, 0.0157192, 0.0156567, 0.01566, 0.0156763", \
          "0.0182262, 0.0181126, 0.018214, 0.0182533, 0.0186004, 0.0184303, 0.0184984", \
          "0.0237905, 0.023731, 0.0237963, 0.0238312, 0.0239134, 0.0239739, 0.023972", \
          "0.036189, 0.0353748, 0.0354576, 0.0355416, 0.0357052, 0.035441, 0.0349657" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0125638, 0.0137931, 0.0138462, 0.0138771, 0.0138906, 0.0138979, 0.0139028", \
          "0.0132408, 0.0136963, 0.0136683, 0.0136708, 0.0136929, 0.0137008, 0.0137035", \
          "0.0135486, 0.0140097, 0.0140906, 0.0141113, 0.0140278, 0.0140436, 0.0140448", \
          "0.0148711, 0.0149801, 0.0150541, 0.0151589, 0.015243, 0.0150889, 0.0149481", \
          "0.0189508, 0.0174172, 0.0175019, 0.0175498, 0.0176259, 0.0179316, 0.017819", \
          "0.0231725, 0.0228602, 0.0229552, 0.0230597, 0.0231877, 0.0232088, 0.0230022", \
          "0.0345679, 0.034245, 0.034326, 0.0344036, 0.0344949, 0.0343572, 0.0337639" \
          );
        }
      }
      internal_power () {
        related_pin : "X2P";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0159645, 0.0172147, 0.0172946, 0.0173461, 0.0173754, 0.0173927, 0.0174029", \
          "0.016695, 0.017002, 0.0170817, 0.0171397, 0.0171756, 0.0171977, 0.0172098", \
          "0.0170354, 0.017488, 0.0175188, 0.0175071, 0.0175358, 0.017551, 0.0175699", \
          "0.0184911, 0.0185135, 0.0186148, 0.0187476, 0.0185825, 0.0185808, 0.0186004", \
          "0.0222575, 0.0210162, 0.0211157, 0.0212265, 0.021419, 0.0212879, 0.0212412", \
          "0.0263765, 0.0265505, 0.0266361, 0.0267054, 0.0267386, 0.0267642, 0.0269636", \
          "0.0375418, 0.0380669, 0.0381482, 0.0382269, 0.0384915, 0.0380557, 0.0375359" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.013219, 0.0144568, 0.0145531, 0.014627, 0.0146783, 0.0147202, 0.0147531", \
          "0.0138917, 0.0143993, 0.0143423, 0.0144159, 0.0144771, 0.0145188, 0.0145516", \
          "0.014118, 0.0147217, 0.014776, 0.0148221, 0.0147646, 0.0148005, 0.01483", \
          "0.0155234, 0.0156526, 0.0157297, 0.0157641, 0.0159417, 0.0157539, 0.0158173", \
          "0.0184158, 0.0180008, 0.0180962, 0.0181303, 0.0181317, 0.0180619, 0.0183128", \
          "0.0232357, 0.0232983, 0.0233906, 0.023477, 0.0235291, 0.0239899, 0.0236364", \
          "0.0361488, 0.0344435, 0.0345312, 0.0346167, 0.0346493, 0.0343802, 0.035593" \
          );
        }
      }
      internal_power () {
        related_pin : "ZP";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.017163, 0.0186322, 0.0187513, 0.018834, 0.0188923, 0.018936, 0.0189702", \
          "0.0180666, 0.0183862, 0.0185131, 0.0185863, 0.0186487, 0.018696, 0.0187315", \
          "0.0181206, 0.0186091, 0.0186079, 0.0186472, 0.0187, 0.0187506, 0.0187865", \
          "0.0186379, 0.0191669, 0.0192354, 0.0192338, 0.0192536, 0.0193153, 0.0193483", \
          "0.0202781, 0.0210322, 0.0211343, 0.0211122, 0.0211485, 0.0213329, 0.0211801", \
          "0.0234444, 0.0255588, 0.0256589, 0.025712, 0.02604, 0.0257811, 0.0259963", \
          "0.0358342, 0.0350816, 0.0351642, 0.0352632, 0.0354352, 0.035797, 0.0358299" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0145141, 0.015746, 0.0158458, 0.0159138, 0.0159683, 0.0160081, 0.0160422", \
          "0.0151338, 0.0156297, 0.0155611, 0.0156633, 0.0157076, 0.015751, 0.0157846", \
          "0.0151296, 0.0156938, 0.0157466, 0.0158009, 0.0157313, 0.0157857, 0.0158164", \
          "0.0160701, 0.0161422, 0.0162191, 0.0162396, 0.0164241, 0.0162351, 0.0163072", \
          "0.0186036, 0.0178141, 0.0178975, 0.0179851, 0.0180594, 0.0179888, 0.0181801", \
          "0.0224521, 0.022229, 0.0223263, 0.0224027, 0.0226093, 0.0226963, 0.0223639", \
          "0.0323309, 0.0317436, 0.031821, 0.0318997, 0.0320168, 0.0322286, 0.0318911" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00410226;
      rise_capacitance : 0.00421439;
      rise_capacitance_range (0.00420505, 0.00421439);
      fall_capacitance : 0.00399012;
      fall_capacitance_range (0.00398864, 0.00399012);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00434548;
      rise_capacitance : 0.00457906;
      rise_capacitance_range (0.00457722, 0.00457906);
      fall_capacitance : 0.00411191;
      fall_capacitance_range (0.00411039, 0.00411191);
    }
    pin (X1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00437845;
      rise_capacitance : 0.00437722;
      rise_capacitance_range (0.00436343, 0.00437722);
      fall_capacitance : 0.00437967;
      fall_capacitance_range (0.00437728, 0.00437967);
    }
    pin (X2P) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00438816;
      rise_capacitance : 0.00438501;
      rise_capacitance_range (0.00434585, 0.00438501);
      fall_capacitance : 0.00439132;
      fall_capacitance_range (0.00437171, 0.00439132);
    }
    pin (ZP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00402964;
      rise_capacitance : 0.00405895;
      rise_capacitance_range (0.00405699, 0.00405895);
      fall_capacitance : 0.00400033;
      fall_capacitance_range (0.00400018, 0.00400033);
    }
  }
}

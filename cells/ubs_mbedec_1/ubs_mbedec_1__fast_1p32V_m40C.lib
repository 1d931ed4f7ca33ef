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
          "0.106503, 0.162018, 0.196812, 0.254027, 0.349726, 0.509055, 0.774551", \
          "0.123268, 0.178889, 0.213954, 0.271225, 0.366913, 0.526243, 0.791716", \
          "0.146899, 0.202708, 0.237849, 0.295527, 0.391494, 0.550754, 0.816254", \
          "0.178681, 0.235036, 0.270218, 0.328112, 0.425179, 0.583649, 0.849307", \
          "0.219328, 0.276748, 0.311868, 0.36903, 0.464202, 0.621861, 0.886245", \
          "0.268262, 0.327817, 0.363227, 0.420887, 0.517012, 0.676609, 0.952571" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.014847, 0.0839556, 0.133952, 0.21726, 0.357064, 0.590158, 0.978668", \
          "0.0150458, 0.0841649, 0.134112, 0.217357, 0.35711, 0.59017, 0.978685", \
          "0.015241, 0.0842256, 0.134064, 0.21736, 0.357176, 0.59019, 0.978702", \
          "0.0157109, 0.0843518, 0.134096, 0.217554, 0.357357, 0.590353, 0.978815", \
          "0.01675, 0.0846981, 0.134358, 0.217463, 0.357586, 0.59088, 0.97925", \
          "0.0186739, 0.0854342, 0.134929, 0.218047, 0.357677, 0.590282, 0.98013", \
          "0.0219992, 0.0867668, 0.135876, 0.218466, 0.358165, 0.591597, 0.979455" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0784917, 0.120196, 0.146163, 0.188861, 0.26023, 0.379101, 0.577171", \
          "0.100964, 0.142853, 0.168902, 0.21155, 0.282927, 0.401793, 0.599856", \
          "0.116152, 0.158241, 0.184404, 0.227239, 0.298614, 0.417467, 0.615538", \
          "0.138609, 0.181071, 0.207221, 0.250238, 0.322214, 0.440767, 0.638711", \
          "0.171191, 0.214538, 0.240711, 0.28372, 0.355529, 0.475893, 0.677343", \
          "0.216586, 0.261552, 0.28786, 0.330724, 0.402243, 0.521105, 0.716453", \
          "0.276198, 0.324031, 0.350535, 0.3936, 0.465455, 0.58538, 0.787727" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0110663, 0.0600926, 0.0955301, 0.154646, 0.253914, 0.419444, 0.695347", \
          "0.0113006, 0.0602839, 0.0956383, 0.154703, 0.253941, 0.419478, 0.695368", \
          "0.0115705, 0.0603331, 0.0957885, 0.154866, 0.254168, 0.419586, 0.695436", \
          "0.0121597, 0.0605651, 0.095854, 0.154749, 0.254056, 0.419846, 0.69562", \
          "0.0134538, 0.0610782, 0.096192, 0.154935, 0.25426, 0.420266, 0.696581", \
          "0.0156443, 0.0619602, 0.09676, 0.155517, 0.254402, 0.420114, 0.696804", \
          "0.0190832, 0.0637467, 0.0978668, 0.156217, 0.2547, 0.42051, 0.696925" \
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
          "0.141343, 0.197117, 0.231929, 0.289202, 0.384865, 0.544202, 0.809673", \
          "0.161223, 0.217086, 0.251902, 0.309151, 0.404811, 0.564168, 0.829621", \
          "0.190657, 0.246701, 0.281572, 0.339003, 0.434877, 0.594214, 0.859685", \
          "0.233034, 0.28953, 0.324401, 0.38168, 0.476569, 0.634759, 0.900285", \
          "0.292521, 0.349959, 0.385034, 0.442761, 0.539685, 0.699786, 0.965713", \
          "0.376346, 0.4355, 0.470667, 0.528235, 0.624262, 0.781196, 1.04368" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0153052, 0.0840626, 0.133999, 0.217277, 0.357068, 0.590159, 0.978669", \
          "0.0154663, 0.0841928, 0.134116, 0.217316, 0.357121, 0.590186, 0.978687", \
          "0.0156103, 0.0843126, 0.134314, 0.217487, 0.357243, 0.59025, 0.978731", \
          "0.0159354, 0.0843152, 0.134162, 0.217546, 0.357708, 0.590554, 0.978924", \
          "0.016616, 0.0845156, 0.134288, 0.217733, 0.357146, 0.591341, 0.978915", \
          "0.0179273, 0.0851738, 0.134545, 0.217659, 0.357416, 0.591446, 0.980781", \
          "0.0202317, 0.0860551, 0.135341, 0.218022, 0.357743, 0.591152, 0.979244" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0847889, 0.126891, 0.152939, 0.195701, 0.267122, 0.386039, 0.58415", \
          "0.108248, 0.150525, 0.176655, 0.219399, 0.290803, 0.409728, 0.60783", \
          "0.123882, 0.166259, 0.192461, 0.235551, 0.306958, 0.425854, 0.623943", \
          "0.146054, 0.188672, 0.214882, 0.257895, 0.330004, 0.448777, 0.646788", \
          "0.175446, 0.218724, 0.245009, 0.288072, 0.360179, 0.481231, 0.680898", \
          "0.212215, 0.256801, 0.283085, 0.325973, 0.39727, 0.515574, 0.711505", \
          "0.253384, 0.300372, 0.326829, 0.369976, 0.441897, 0.561189, 0.762259" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114103, 0.0603428, 0.0957496, 0.154836, 0.254074, 0.419583, 0.69547", \
          "0.0115812, 0.0605287, 0.0958532, 0.154957, 0.254137, 0.41963, 0.69548", \
          "0.0117584, 0.0604783, 0.0959864, 0.154969, 0.254206, 0.419676, 0.695517", \
          "0.0122166, 0.0607141, 0.0959708, 0.155194, 0.254303, 0.419846, 0.695718", \
          "0.0133156, 0.0610506, 0.0961636, 0.15515, 0.254597, 0.420196, 0.696652", \
          "0.0153752, 0.0618682, 0.0967732, 0.15552, 0.254551, 0.420234, 0.696927", \
          "0.0185871, 0.0633439, 0.0977178, 0.156134, 0.254914, 0.420414, 0.695953" \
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
          "0.100421, 0.155877, 0.190657, 0.247888, 0.343541, 0.502856, 0.768321", \
          "0.115121, 0.170752, 0.205696, 0.263027, 0.358629, 0.517921, 0.783398", \
          "0.135722, 0.19161, 0.22662, 0.284338, 0.380344, 0.539652, 0.805054", \
          "0.162836, 0.219314, 0.254457, 0.312051, 0.407848, 0.568411, 0.833757", \
          "0.195408, 0.253248, 0.288331, 0.345683, 0.440706, 0.59936, 0.863289", \
          "0.229069, 0.289584, 0.325016, 0.382681, 0.479311, 0.641358, 0.903386" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0148097, 0.0839429, 0.133947, 0.217257, 0.357062, 0.590156, 0.978668", \
          "0.0150372, 0.0841264, 0.134012, 0.217313, 0.357083, 0.590191, 0.97867", \
          "0.0152714, 0.0842443, 0.134268, 0.217558, 0.35722, 0.590259, 0.978726", \
          "0.0157916, 0.0843694, 0.134212, 0.217672, 0.357277, 0.590307, 0.978826", \
          "0.0170211, 0.0847212, 0.134545, 0.217468, 0.357693, 0.590921, 0.97899", \
          "0.0193599, 0.0855741, 0.135198, 0.218149, 0.357913, 0.590801, 0.979938", \
          "0.0232387, 0.0870897, 0.135997, 0.21886, 0.358414, 0.591139, 0.980233" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0759963, 0.117669, 0.143616, 0.18629, 0.257638, 0.376495, 0.574556", \
          "0.101013, 0.142906, 0.168942, 0.211576, 0.282938, 0.401789, 0.599839", \
          "0.117677, 0.159795, 0.185949, 0.228797, 0.300203, 0.419039, 0.617092", \
          "0.142465, 0.18499, 0.211136, 0.254118, 0.326178, 0.444974, 0.642915", \
          "0.178524, 0.222104, 0.248291, 0.291264, 0.363287, 0.484792, 0.682787", \
          "0.22878, 0.274282, 0.300618, 0.343696, 0.415503, 0.53492, 0.731259", \
          "0.298269, 0.347161, 0.373717, 0.416861, 0.488596, 0.607861, 0.805212" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0110589, 0.0600962, 0.0955282, 0.154646, 0.253913, 0.419444, 0.695347", \
          "0.0113667, 0.0603075, 0.0956543, 0.15471, 0.253945, 0.419479, 0.695367", \
          "0.0116546, 0.0603903, 0.0957684, 0.15476, 0.254174, 0.419595, 0.695431", \
          "0.0123535, 0.0604997, 0.0958544, 0.154958, 0.254103, 0.4198, 0.695622", \
          "0.0138215, 0.0611343, 0.0961832, 0.155052, 0.254474, 0.420021, 0.696505", \
          "0.0162431, 0.0622692, 0.0969848, 0.155308, 0.254601, 0.419851, 0.696521", \
          "0.0201113, 0.0644347, 0.098414, 0.156359, 0.254825, 0.419957, 0.696871" \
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
          "0.109776, 0.165253, 0.200054, 0.257293, 0.352974, 0.512302, 0.777777", \
          "0.12596, 0.181531, 0.216423, 0.273646, 0.369372, 0.528681, 0.794138", \
          "0.148718, 0.204598, 0.239622, 0.297025, 0.393005, 0.552292, 0.817782", \
          "0.178983, 0.235501, 0.270595, 0.328459, 0.425271, 0.583873, 0.849584", \
          "0.216257, 0.273883, 0.308848, 0.365893, 0.460195, 0.617402, 0.882295", \
          "0.25703, 0.316937, 0.352137, 0.409681, 0.505997, 0.665186, 0.938679" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.014887, 0.083908, 0.13392, 0.217246, 0.357059, 0.590156, 0.978668", \
          "0.015078, 0.0840015, 0.133991, 0.217309, 0.357076, 0.590189, 0.97867", \
          "0.0153074, 0.0840754, 0.134123, 0.21733, 0.35721, 0.590224, 0.978724", \
          "0.0157661, 0.0842441, 0.134132, 0.217452, 0.35741, 0.590385, 0.978834", \
          "0.0167499, 0.0846327, 0.134406, 0.21741, 0.357569, 0.590869, 0.979258", \
          "0.0184548, 0.0853305, 0.134588, 0.217921, 0.357476, 0.590626, 0.980147", \
          "0.0213154, 0.086514, 0.13557, 0.218313, 0.357953, 0.591411, 0.97949" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0849497, 0.127095, 0.15315, 0.195917, 0.267342, 0.38626, 0.584372", \
          "0.112466, 0.15477, 0.180915, 0.223658, 0.295066, 0.413986, 0.6121", \
          "0.131122, 0.173487, 0.199524, 0.242492, 0.313745, 0.43266, 0.630786", \
          "0.158723, 0.201343, 0.227539, 0.270574, 0.342641, 0.461548, 0.659627", \
          "0.199114, 0.242261, 0.268483, 0.311585, 0.38358, 0.502708, 0.699263", \
          "0.255245, 0.299581, 0.325894, 0.368945, 0.441054, 0.560797, 0.761271", \
          "0.332689, 0.379302, 0.405733, 0.448846, 0.520742, 0.640107, 0.844044" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114874, 0.0603696, 0.0957662, 0.154844, 0.25408, 0.419586, 0.695472", \
          "0.0116533, 0.0604571, 0.0959638, 0.154915, 0.254143, 0.419604, 0.6955", \
          "0.011834, 0.0605304, 0.0958347, 0.155164, 0.254215, 0.419724, 0.695566", \
          "0.0122356, 0.0606103, 0.0960471, 0.155168, 0.254217, 0.420053, 0.695655", \
          "0.0131801, 0.0609158, 0.0962281, 0.155148, 0.254512, 0.419789, 0.696089", \
          "0.0150301, 0.0616997, 0.0965635, 0.155476, 0.254721, 0.420504, 0.695865", \
          "0.0181839, 0.0630557, 0.0974991, 0.155914, 0.254929, 0.420428, 0.696522" \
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
          "0.139248, 0.195034, 0.229835, 0.28709, 0.382768, 0.542102, 0.807575", \
          "0.155407, 0.211289, 0.24617, 0.303353, 0.39903, 0.558384, 0.823848", \
          "0.179679, 0.235755, 0.270729, 0.328102, 0.424117, 0.583311, 0.848754", \
          "0.21547, 0.271954, 0.307023, 0.364203, 0.460926, 0.620104, 0.885261", \
          "0.265784, 0.323066, 0.358148, 0.415898, 0.512138, 0.671409, 0.935167", \
          "0.332582, 0.39133, 0.426516, 0.484226, 0.580573, 0.740131, 1.00271" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0153061, 0.0840664, 0.134002, 0.217275, 0.357068, 0.590159, 0.978669", \
          "0.015397, 0.0842494, 0.13403, 0.217317, 0.357098, 0.59019, 0.978676", \
          "0.0155524, 0.0842014, 0.134178, 0.217424, 0.357109, 0.590222, 0.97869", \
          "0.0158642, 0.0843081, 0.134139, 0.217503, 0.357639, 0.590531, 0.978818", \
          "0.0164741, 0.0845258, 0.134404, 0.217631, 0.357626, 0.59135, 0.979419", \
          "0.0176388, 0.0850429, 0.134551, 0.21789, 0.357382, 0.590326, 0.97979", \
          "0.0196735, 0.0857853, 0.135129, 0.217932, 0.357968, 0.591553, 0.980595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0895185, 0.131665, 0.157719, 0.200486, 0.271911, 0.390829, 0.588941", \
          "0.114874, 0.157166, 0.183265, 0.226047, 0.297446, 0.416364, 0.614477", \
          "0.132196, 0.174577, 0.200613, 0.243604, 0.314866, 0.433773, 0.631892", \
          "0.157241, 0.199856, 0.22606, 0.269027, 0.340956, 0.45989, 0.657982", \
          "0.191847, 0.235018, 0.261243, 0.304327, 0.376391, 0.49754, 0.692912", \
          "0.238482, 0.282723, 0.30903, 0.352184, 0.424075, 0.54381, 0.740439", \
          "0.299514, 0.345746, 0.372126, 0.415246, 0.487178, 0.606445, 0.803676" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114877, 0.0603696, 0.095766, 0.154847, 0.254082, 0.419585, 0.695472", \
          "0.011629, 0.0604632, 0.0959611, 0.154963, 0.254165, 0.41963, 0.695497", \
          "0.0117937, 0.0605124, 0.0958374, 0.155161, 0.254204, 0.419734, 0.695565", \
          "0.0122034, 0.0606198, 0.0960236, 0.155118, 0.254222, 0.420007, 0.695611", \
          "0.0131369, 0.060935, 0.0962311, 0.155284, 0.254271, 0.419727, 0.69636", \
          "0.0148401, 0.0616762, 0.0966579, 0.155305, 0.254421, 0.42013, 0.696248", \
          "0.0176368, 0.0627711, 0.097398, 0.155981, 0.25483, 0.420087, 0.697033" \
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
          "0.0145005, 0.0148278, 0.0149224, 0.0149976, 0.0150485, 0.0150874, 0.0151131", \
          "0.0148865, 0.0153237, 0.0153594, 0.0153632, 0.0154018, 0.0154461, 0.0154772", \
          "0.0159872, 0.0164065, 0.0165598, 0.0165149, 0.0164041, 0.0164367, 0.0164745", \
          "0.0186045, 0.0189467, 0.0190824, 0.0192717, 0.0192806, 0.0193359, 0.0193953", \
          "0.0242407, 0.0244859, 0.0245776, 0.0246264, 0.0246806, 0.0249449, 0.0249881", \
          "0.035727, 0.0358371, 0.0359372, 0.0360644, 0.0358712, 0.0362545, 0.0355947" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0137779, 0.014998, 0.0150693, 0.0151075, 0.0151325, 0.0151498, 0.0151593", \
          "0.014239, 0.0147648, 0.0147437, 0.0147581, 0.0147788, 0.0147949, 0.0148038", \
          "0.0143215, 0.0148584, 0.0149195, 0.0149226, 0.0148511, 0.0148687, 0.0148758", \
          "0.0149862, 0.0154823, 0.0155967, 0.0156644, 0.0156364, 0.0154643, 0.0154464", \
          "0.0171717, 0.0176028, 0.0176857, 0.0176874, 0.0182417, 0.0180145, 0.0181152", \
          "0.0224174, 0.0227757, 0.0228896, 0.0229192, 0.0229273, 0.0229035, 0.0227185", \
          "0.0334164, 0.0336461, 0.0337374, 0.0338338, 0.0339901, 0.0333428, 0.0326596" \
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
          "0.0169392, 0.0172986, 0.0173905, 0.0174775, 0.0175358, 0.017576, 0.0176121", \
          "0.0172695, 0.0176776, 0.0177028, 0.0177336, 0.0178008, 0.0178389, 0.0178813", \
          "0.0181836, 0.0185712, 0.018647, 0.0187332, 0.0186742, 0.0187193, 0.0187621", \
          "0.0203992, 0.0207546, 0.020825, 0.0208471, 0.0209014, 0.0208259, 0.0207884", \
          "0.0252596, 0.0255601, 0.0256856, 0.0256647, 0.0264435, 0.0260321, 0.0260829", \
          "0.0353105, 0.035499, 0.0355666, 0.03553, 0.0355379, 0.0346076, 0.0346569" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0138766, 0.0150347, 0.0151121, 0.0151691, 0.0152048, 0.0152306, 0.0152511", \
          "0.0141879, 0.0147043, 0.0146486, 0.0146833, 0.0147334, 0.014751, 0.0147756", \
          "0.0142105, 0.0147075, 0.0147964, 0.0147806, 0.0147297, 0.0147418, 0.0147685", \
          "0.0146825, 0.0151568, 0.0152658, 0.0154363, 0.0153341, 0.0151641, 0.015166", \
          "0.0164413, 0.0168662, 0.0169374, 0.017007, 0.0173926, 0.0173007, 0.0173846", \
          "0.0210383, 0.0213761, 0.021478, 0.0214917, 0.02149, 0.0214796, 0.0214177", \
          "0.030909, 0.0311118, 0.0312265, 0.0312829, 0.0315082, 0.0309627, 0.0304973" \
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
          "0.0137049, 0.0140129, 0.0141084, 0.0141425, 0.0141708, 0.0141874, 0.0141955", \
          "0.0140748, 0.0145091, 0.0145787, 0.0145422, 0.014573, 0.0145901, 0.0145972", \
          "0.0151695, 0.0155871, 0.0156676, 0.0157093, 0.0156698, 0.01566, 0.0156763", \
          "0.0178001, 0.0181256, 0.0181911, 0.0185567, 0.0184144, 0.0185559, 0.0184844", \
          "0.0235281, 0.023709, 0.0237598, 0.0238546, 0.0239366, 0.0239513, 0.0237942", \
          "0.0353077, 0.0353789, 0.0354869, 0.0355818, 0.0353275, 0.0349604, 0.0357926" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0125638, 0.0137931, 0.0138462, 0.0138771, 0.0138906, 0.0138979, 0.0139028", \
          "0.0132019, 0.0137073, 0.0136745, 0.0136812, 0.0136929, 0.0137008, 0.0137035", \
          "0.013523, 0.0140361, 0.0140914, 0.0141065, 0.0140324, 0.0140436, 0.0140448", \
          "0.0145198, 0.0149894, 0.0151157, 0.0152152, 0.0151453, 0.0149727, 0.0149481", \
          "0.0170087, 0.0174223, 0.017502, 0.0175948, 0.0179267, 0.0178136, 0.0178759", \
          "0.0225439, 0.0228708, 0.022998, 0.0231364, 0.0231783, 0.0230031, 0.0229265", \
          "0.0340524, 0.0342426, 0.0343261, 0.0344046, 0.0345265, 0.0337627, 0.0331961" \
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
          "0.0166848, 0.0170188, 0.0170955, 0.0171397, 0.0171756, 0.0171977, 0.0172098", \
          "0.0170489, 0.0174757, 0.0175197, 0.0174997, 0.0175358, 0.017551, 0.0175699", \
          "0.0181108, 0.0185303, 0.0186911, 0.0186284, 0.0185666, 0.0185808, 0.0186004", \
          "0.0206745, 0.021026, 0.0211616, 0.0213802, 0.021285, 0.0212824, 0.0212899", \
          "0.0263026, 0.0265463, 0.0266312, 0.0266776, 0.0267386, 0.026952, 0.0270393", \
          "0.0379338, 0.0380701, 0.0381545, 0.038416, 0.038084, 0.0374921, 0.0386724" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.013219, 0.0144568, 0.0145531, 0.014627, 0.0146783, 0.0147202, 0.0147531", \
          "0.0139094, 0.0143988, 0.0143509, 0.0144264, 0.0144771, 0.0145188, 0.0145516", \
          "0.0142388, 0.0147101, 0.0147945, 0.0148085, 0.0147565, 0.0148005, 0.01483", \
          "0.0151944, 0.015655, 0.015714, 0.0159107, 0.0158151, 0.0158, 0.0158173", \
          "0.017591, 0.018011, 0.0180756, 0.0180949, 0.0180441, 0.0182928, 0.0183479", \
          "0.022968, 0.0233017, 0.0234134, 0.0234685, 0.0239611, 0.0236264, 0.0238915", \
          "0.0342463, 0.0344417, 0.0345397, 0.0346562, 0.0348612, 0.0341421, 0.0346854" \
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
          "0.0180619, 0.0183946, 0.0185145, 0.0185863, 0.0186487, 0.018696, 0.0187315", \
          "0.0181731, 0.0185921, 0.0186199, 0.0186506, 0.0187, 0.0187506, 0.0187865", \
          "0.0187501, 0.0191545, 0.019184, 0.0193307, 0.0192739, 0.0193153, 0.0193483", \
          "0.0206561, 0.0210501, 0.0210475, 0.0211043, 0.0213417, 0.0212309, 0.0212717", \
          "0.0252459, 0.0255712, 0.0256431, 0.0259865, 0.0257438, 0.0259746, 0.0259418", \
          "0.0348513, 0.0350699, 0.0351793, 0.0353774, 0.0351062, 0.0358124, 0.0342828" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0145141, 0.015746, 0.0158458, 0.0159138, 0.0159683, 0.0160081, 0.0160422", \
          "0.015135, 0.0156221, 0.0155794, 0.0156543, 0.0157076, 0.015751, 0.0157846", \
          "0.0152028, 0.0156833, 0.0157766, 0.0157763, 0.0157391, 0.0157857, 0.0158164", \
          "0.0156738, 0.0161469, 0.0161922, 0.0163942, 0.0162953, 0.0162857, 0.0163072", \
          "0.0173916, 0.0178156, 0.0179319, 0.0180226, 0.0179702, 0.0181614, 0.0181286", \
          "0.021883, 0.0222374, 0.0223396, 0.0225506, 0.0226603, 0.0223569, 0.02251", \
          "0.0314999, 0.0317349, 0.0318229, 0.0319535, 0.0317965, 0.0321693, 0.0306859" \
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

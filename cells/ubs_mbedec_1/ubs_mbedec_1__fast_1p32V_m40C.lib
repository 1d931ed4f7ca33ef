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
      value : 699.349;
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
        /* rise tables: input falls with B=0 X1=1 X2P=1 ZP=0; fall tables: input rises with B=0 X1=1 X2P=1 ZP=0 */
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0799585, 0.135316, 0.170183, 0.227465, 0.323154, 0.48251, 0.747933", \
          "0.106501, 0.161911, 0.196874, 0.254046, 0.349735, 0.509089, 0.774592", \
          "0.123267, 0.178846, 0.213749, 0.271102, 0.367229, 0.526583, 0.792057", \
          "0.146898, 0.202641, 0.237652, 0.295398, 0.390724, 0.550952, 0.816458", \
          "0.178568, 0.234975, 0.269893, 0.327202, 0.423954, 0.583215, 0.848674", \
          "0.219254, 0.276636, 0.311753, 0.36902, 0.464693, 0.624073, 0.889524", \
          "0.268217, 0.3277, 0.363155, 0.420365, 0.516733, 0.676094, 0.94157" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.014847, 0.0839576, 0.134041, 0.217308, 0.35733, 0.590199, 0.978791", \
          "0.015027, 0.0840145, 0.134011, 0.217314, 0.357142, 0.590303, 0.978808", \
          "0.0152296, 0.0840852, 0.134116, 0.217522, 0.357132, 0.590324, 0.978728", \
          "0.0156832, 0.0843135, 0.134115, 0.21744, 0.357285, 0.590341, 0.978733", \
          "0.0167325, 0.084735, 0.134352, 0.217433, 0.357377, 0.590402, 0.978786", \
          "0.0187042, 0.0854613, 0.134784, 0.217663, 0.357375, 0.59042, 0.978751", \
          "0.0220081, 0.0866379, 0.13567, 0.218344, 0.357775, 0.590519, 0.978817" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0784643, 0.120183, 0.146167, 0.18887, 0.260264, 0.37913, 0.577194", \
          "0.100938, 0.142796, 0.16881, 0.211525, 0.282885, 0.40176, 0.599832", \
          "0.116127, 0.158149, 0.184199, 0.227225, 0.298518, 0.417469, 0.61552", \
          "0.138585, 0.181008, 0.207135, 0.250092, 0.321481, 0.441128, 0.639161", \
          "0.170957, 0.214422, 0.240513, 0.283987, 0.355515, 0.474359, 0.672422", \
          "0.216489, 0.261439, 0.287755, 0.330562, 0.402253, 0.521037, 0.719032", \
          "0.276149, 0.323938, 0.350373, 0.39336, 0.465399, 0.584153, 0.782164" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0110636, 0.0601125, 0.0955827, 0.15474, 0.254124, 0.419699, 0.695516", \
          "0.0112932, 0.0602211, 0.0956372, 0.154705, 0.253953, 0.419735, 0.695552", \
          "0.0115672, 0.0603006, 0.0956671, 0.154746, 0.254012, 0.419553, 0.695405", \
          "0.0121545, 0.0604757, 0.0957759, 0.154781, 0.254029, 0.419525, 0.695478", \
          "0.0134788, 0.0610259, 0.0961232, 0.154896, 0.254283, 0.419746, 0.69555", \
          "0.0156297, 0.0619906, 0.0968265, 0.155414, 0.254485, 0.4198, 0.695426", \
          "0.0190649, 0.0637336, 0.0979245, 0.156142, 0.254905, 0.420001, 0.695551" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=1 X1=0 X2P=1 ZP=0; fall tables: input rises with A=0 X1=1 X2P=1 ZP=0 */
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.113745, 0.169379, 0.204304, 0.261601, 0.35734, 0.516635, 0.782107", \
          "0.141345, 0.197103, 0.231964, 0.289263, 0.384931, 0.544258, 0.809773", \
          "0.161226, 0.216996, 0.251892, 0.308996, 0.40481, 0.564171, 0.829631", \
          "0.190658, 0.246574, 0.28152, 0.338862, 0.434294, 0.593595, 0.859029", \
          "0.232756, 0.289394, 0.324226, 0.381719, 0.476957, 0.636259, 0.901774", \
          "0.292454, 0.349791, 0.384793, 0.442705, 0.53865, 0.697938, 0.963456", \
          "0.376315, 0.435378, 0.470519, 0.528186, 0.623911, 0.783183, 1.04866" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0153054, 0.08407, 0.134063, 0.217433, 0.35723, 0.590372, 0.97871", \
          "0.0154604, 0.0841807, 0.134098, 0.217386, 0.357316, 0.59034, 0.978773", \
          "0.0156105, 0.0841805, 0.134126, 0.217511, 0.357164, 0.590339, 0.978816", \
          "0.0159331, 0.0842935, 0.134132, 0.217426, 0.357153, 0.590374, 0.978771", \
          "0.0166224, 0.0845547, 0.134531, 0.217691, 0.357142, 0.590395, 0.9788", \
          "0.0179302, 0.0850841, 0.134534, 0.217616, 0.357497, 0.590418, 0.978727", \
          "0.0202314, 0.0861808, 0.135124, 0.218071, 0.35758, 0.590389, 0.978838" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0847883, 0.126893, 0.152956, 0.195719, 0.26717, 0.386104, 0.58418", \
          "0.108247, 0.150485, 0.176577, 0.219343, 0.290751, 0.409684, 0.607824", \
          "0.123881, 0.166181, 0.1923, 0.235383, 0.306923, 0.425633, 0.623746", \
          "0.146053, 0.18856, 0.21484, 0.257849, 0.329742, 0.448864, 0.646907", \
          "0.175312, 0.218671, 0.244944, 0.288593, 0.360202, 0.479127, 0.677224", \
          "0.212097, 0.256707, 0.282978, 0.325778, 0.39736, 0.516176, 0.714262", \
          "0.25333, 0.300299, 0.326629, 0.37009, 0.441857, 0.560709, 0.758781" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114097, 0.0603519, 0.0958066, 0.154919, 0.254204, 0.4199, 0.695657", \
          "0.0115702, 0.0604399, 0.0958263, 0.154877, 0.254151, 0.419822, 0.695619", \
          "0.0117585, 0.0604679, 0.0958997, 0.154947, 0.254251, 0.419634, 0.695534", \
          "0.0122223, 0.0606637, 0.0959196, 0.155027, 0.254129, 0.419868, 0.695674", \
          "0.0133407, 0.0609891, 0.0961675, 0.155099, 0.254597, 0.419827, 0.695649", \
          "0.0153619, 0.0618383, 0.0967519, 0.155485, 0.254436, 0.41984, 0.695651", \
          "0.0186032, 0.0632067, 0.0977926, 0.156264, 0.255063, 0.420138, 0.695667" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=1 B=0 X2P=1 ZP=0; fall tables: input rises with A=1 B=0 X2P=1 ZP=0 */
        related_pin : "X1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0764116, 0.131745, 0.166571, 0.223829, 0.319437, 0.4788, 0.744207", \
          "0.100419, 0.155834, 0.190708, 0.247873, 0.343542, 0.502857, 0.76836", \
          "0.11512, 0.170677, 0.205604, 0.262721, 0.358548, 0.517891, 0.783331", \
          "0.13572, 0.191485, 0.226496, 0.284188, 0.379499, 0.539217, 0.804628", \
          "0.162632, 0.219198, 0.254309, 0.311372, 0.408228, 0.56746, 0.832958", \
          "0.195323, 0.253138, 0.288265, 0.345271, 0.441023, 0.600409, 0.865822", \
          "0.229027, 0.289465, 0.32486, 0.382322, 0.478539, 0.637797, 0.903297" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0148097, 0.0839435, 0.134054, 0.217401, 0.357357, 0.590259, 0.978795", \
          "0.0150137, 0.0840034, 0.133991, 0.217297, 0.357119, 0.590382, 0.978754", \
          "0.0152595, 0.0841029, 0.134091, 0.217488, 0.357105, 0.590299, 0.978792", \
          "0.0157619, 0.0842899, 0.134142, 0.217414, 0.357168, 0.590243, 0.978797", \
          "0.0170441, 0.0848368, 0.134362, 0.21744, 0.35724, 0.59031, 0.978799", \
          "0.0193566, 0.0855549, 0.135296, 0.217819, 0.357448, 0.590409, 0.978764", \
          "0.0232164, 0.08719, 0.136037, 0.21858, 0.357761, 0.59041, 0.978909" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0759688, 0.117657, 0.143612, 0.186294, 0.257654, 0.376545, 0.574589", \
          "0.100989, 0.142851, 0.168853, 0.211558, 0.282901, 0.401762, 0.599823", \
          "0.117652, 0.159701, 0.185857, 0.228982, 0.300085, 0.418967, 0.617006", \
          "0.142443, 0.184874, 0.211017, 0.253935, 0.325902, 0.445, 0.642998", \
          "0.178406, 0.221993, 0.24813, 0.29133, 0.363269, 0.482132, 0.680168", \
          "0.228706, 0.2742, 0.300532, 0.343448, 0.415494, 0.53434, 0.732357", \
          "0.298225, 0.347088, 0.373596, 0.41678, 0.488561, 0.60729, 0.805291" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0110561, 0.060124, 0.095622, 0.154729, 0.254074, 0.419638, 0.695487", \
          "0.011362, 0.0602413, 0.0956527, 0.154713, 0.253957, 0.419736, 0.695553", \
          "0.0116568, 0.0603618, 0.0957379, 0.154776, 0.25397, 0.419516, 0.695408", \
          "0.0123424, 0.0604958, 0.0957663, 0.154776, 0.254022, 0.419638, 0.695538", \
          "0.0138321, 0.0611578, 0.0961214, 0.154899, 0.254462, 0.419598, 0.695469", \
          "0.0162643, 0.0623756, 0.0968284, 0.155362, 0.254534, 0.419685, 0.695565", \
          "0.0200982, 0.06443, 0.0985158, 0.156635, 0.254852, 0.419741, 0.695566" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=1 B=0 X1=0 ZP=1; fall tables: input rises with A=0 B=0 X1=1 ZP=1 */
        related_pin : "X2P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0840602, 0.139395, 0.174235, 0.231486, 0.32723, 0.486536, 0.751971", \
          "0.109775, 0.165187, 0.200113, 0.257335, 0.353017, 0.512363, 0.777834", \
          "0.12596, 0.181447, 0.216451, 0.273696, 0.369713, 0.529049, 0.794529", \
          "0.148717, 0.204548, 0.239516, 0.297152, 0.392244, 0.552514, 0.817998", \
          "0.178766, 0.235376, 0.270446, 0.327445, 0.424264, 0.583523, 0.848979", \
          "0.216169, 0.273769, 0.308732, 0.36597, 0.461439, 0.620769, 0.886235", \
          "0.256983, 0.316835, 0.352011, 0.409302, 0.505513, 0.664793, 0.93028" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.014887, 0.0839079, 0.134012, 0.21739, 0.357246, 0.590296, 0.978767", \
          "0.015076, 0.0839651, 0.134077, 0.217291, 0.357124, 0.590222, 0.978813", \
          "0.0153051, 0.0840425, 0.134057, 0.217418, 0.357106, 0.59029, 0.978758", \
          "0.0157451, 0.0841534, 0.134077, 0.217386, 0.357301, 0.590332, 0.978753", \
          "0.0167498, 0.0847281, 0.134236, 0.217446, 0.357356, 0.590394, 0.978787", \
          "0.0184493, 0.0852008, 0.134785, 0.217651, 0.357202, 0.590403, 0.978711", \
          "0.0213009, 0.0866078, 0.135626, 0.218024, 0.357481, 0.59034, 0.978847" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0849488, 0.127098, 0.153168, 0.195934, 0.267389, 0.386327, 0.584403", \
          "0.112464, 0.154711, 0.180792, 0.223609, 0.295019, 0.413949, 0.612097", \
          "0.131122, 0.173386, 0.199489, 0.242328, 0.313824, 0.4326, 0.630696", \
          "0.158721, 0.20117, 0.22743, 0.270628, 0.342268, 0.461466, 0.659576", \
          "0.198895, 0.242169, 0.268302, 0.311061, 0.383589, 0.502503, 0.700574", \
          "0.255179, 0.299522, 0.32569, 0.368945, 0.441009, 0.559947, 0.758058", \
          "0.332651, 0.37923, 0.405604, 0.448934, 0.520686, 0.639574, 0.837616" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114868, 0.0603761, 0.0958268, 0.154922, 0.254203, 0.419903, 0.695658", \
          "0.01166, 0.0604392, 0.0958465, 0.15488, 0.254226, 0.41972, 0.695541", \
          "0.0118274, 0.0605366, 0.095851, 0.154953, 0.25415, 0.419648, 0.69555", \
          "0.0122158, 0.0605906, 0.0959856, 0.155054, 0.254146, 0.419805, 0.695524", \
          "0.0132033, 0.0609961, 0.0962554, 0.155069, 0.254534, 0.419662, 0.695654", \
          "0.0150262, 0.061589, 0.0965599, 0.15541, 0.254637, 0.419825, 0.695559", \
          "0.01818, 0.0630857, 0.0973718, 0.156234, 0.25505, 0.41994, 0.69571" \
          );
        }
      }
      timing () {
        /* rise tables: input falls with A=0 B=0 X1=1 X2P=1; fall tables: input rises with A=0 B=0 X1=1 X2P=1 */
        related_pin : "ZP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.116454, 0.172084, 0.207001, 0.264356, 0.360061, 0.519358, 0.784853", \
          "0.139247, 0.195001, 0.229848, 0.287137, 0.38281, 0.542145, 0.807655", \
          "0.155407, 0.211174, 0.246079, 0.303326, 0.398995, 0.558368, 0.823827", \
          "0.179679, 0.23571, 0.270595, 0.328259, 0.424279, 0.583147, 0.848635", \
          "0.214963, 0.271803, 0.306514, 0.364005, 0.460308, 0.619641, 0.885064", \
          "0.265686, 0.322972, 0.358077, 0.415605, 0.511908, 0.671224, 0.936701", \
          "0.332532, 0.391236, 0.426253, 0.483981, 0.580007, 0.739271, 1.00475" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0153061, 0.0840654, 0.134044, 0.217403, 0.357309, 0.590389, 0.978719", \
          "0.0154065, 0.084137, 0.13409, 0.217395, 0.357342, 0.590303, 0.978791", \
          "0.0155765, 0.0842656, 0.134131, 0.217369, 0.357178, 0.590261, 0.978808", \
          "0.0158819, 0.0842773, 0.134138, 0.217401, 0.357205, 0.59028, 0.978807", \
          "0.0165101, 0.0845377, 0.134357, 0.217477, 0.357259, 0.590303, 0.978781", \
          "0.0176221, 0.0851537, 0.134515, 0.217845, 0.357331, 0.590415, 0.978705", \
          "0.0196484, 0.0856939, 0.13522, 0.218142, 0.357442, 0.590312, 0.978849" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0895177, 0.131669, 0.15773, 0.200516, 0.271922, 0.390916, 0.588989", \
          "0.114873, 0.157086, 0.18321, 0.225975, 0.297396, 0.416317, 0.614472", \
          "0.132197, 0.174463, 0.200616, 0.243463, 0.314985, 0.433684, 0.631776", \
          "0.157241, 0.199673, 0.225926, 0.268983, 0.340895, 0.459788, 0.657876", \
          "0.191559, 0.234944, 0.261005, 0.304235, 0.376323, 0.495236, 0.693315", \
          "0.23838, 0.282626, 0.308914, 0.351897, 0.424041, 0.542973, 0.741069", \
          "0.299466, 0.345627, 0.372009, 0.414856, 0.487185, 0.606012, 0.804092" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0114871, 0.060376, 0.095798, 0.154962, 0.254193, 0.419866, 0.695623", \
          "0.0116196, 0.0604338, 0.0958472, 0.154941, 0.254218, 0.419639, 0.695566", \
          "0.0117981, 0.0605062, 0.0958443, 0.154957, 0.254141, 0.419654, 0.695551", \
          "0.0122023, 0.0605997, 0.0959163, 0.155052, 0.254165, 0.419847, 0.695558", \
          "0.0131577, 0.0609291, 0.0961569, 0.155056, 0.254206, 0.419735, 0.695671", \
          "0.0148536, 0.0616276, 0.0966397, 0.155313, 0.254446, 0.419871, 0.695624", \
          "0.0176259, 0.0628379, 0.0973248, 0.15588, 0.254701, 0.419875, 0.69571" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0136449, 0.0150167, 0.0151142, 0.0151814, 0.0152294, 0.0152639, 0.0152895", \
          "0.0145004, 0.0148218, 0.0149239, 0.0149946, 0.0150466, 0.015085, 0.0151142", \
          "0.0148864, 0.0153256, 0.015375, 0.0153696, 0.0154002, 0.0154408, 0.0154718", \
          "0.015987, 0.0163962, 0.0164557, 0.0165029, 0.0164611, 0.0165117, 0.0165497", \
          "0.0186637, 0.0189433, 0.0190346, 0.0191508, 0.0192198, 0.0192189, 0.019155", \
          "0.0242461, 0.0244855, 0.0245872, 0.0246686, 0.024751, 0.0247867, 0.0248032", \
          "0.0357309, 0.0358412, 0.0359335, 0.0360051, 0.0360907, 0.0361375, 0.0361698" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0137646, 0.0149969, 0.0150634, 0.0151049, 0.0151315, 0.0151484, 0.0151589", \
          "0.0142379, 0.0147594, 0.0147228, 0.014745, 0.014774, 0.0147927, 0.0148049", \
          "0.0143209, 0.014826, 0.014891, 0.0149568, 0.0148521, 0.0148477, 0.0148615", \
          "0.0149857, 0.0154871, 0.0155464, 0.0156032, 0.015531, 0.0155879, 0.0155648", \
          "0.0172439, 0.0176158, 0.0176947, 0.0177761, 0.0178564, 0.0178804, 0.0178772", \
          "0.0224251, 0.0227747, 0.022859, 0.0229338, 0.0230086, 0.023035, 0.0230538", \
          "0.0334227, 0.0336462, 0.0337369, 0.0338061, 0.0338955, 0.0339289, 0.0339516" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0159784, 0.0174711, 0.0175873, 0.0176706, 0.0177305, 0.0177745, 0.017809", \
          "0.0169399, 0.0172689, 0.0173862, 0.0174712, 0.0175344, 0.0175808, 0.0176169", \
          "0.0172704, 0.0177129, 0.0177215, 0.0177463, 0.0178083, 0.0178569, 0.0178943", \
          "0.0181846, 0.0186064, 0.0187147, 0.0187245, 0.0186733, 0.0187312, 0.0187684", \
          "0.0204508, 0.0207838, 0.0208657, 0.0209529, 0.021032, 0.0210186, 0.0209641", \
          "0.0252637, 0.0255668, 0.0256639, 0.0257399, 0.0258157, 0.0258491, 0.0258611", \
          "0.0353137, 0.035506, 0.0356046, 0.0356846, 0.0357755, 0.0358194, 0.035849" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0138077, 0.0150283, 0.0151118, 0.0151667, 0.0152048, 0.0152319, 0.0152522", \
          "0.0141895, 0.0146913, 0.0146358, 0.0146973, 0.014739, 0.014768, 0.0147896", \
          "0.0142114, 0.0147107, 0.0147688, 0.0148075, 0.0147333, 0.014746, 0.0147694", \
          "0.0146831, 0.015166, 0.0152432, 0.0152994, 0.0152353, 0.0152718, 0.0152598", \
          "0.0165225, 0.0168816, 0.0169536, 0.0170353, 0.017145, 0.0171657, 0.0171571", \
          "0.0210455, 0.0213778, 0.0214709, 0.0215537, 0.021643, 0.0216727, 0.0216915", \
          "0.0309149, 0.031112, 0.0312027, 0.0313011, 0.0313775, 0.0314158, 0.0314414" \
          );
        }
      }
      internal_power () {
        related_pin : "X1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0129677, 0.0142856, 0.0143586, 0.0143988, 0.0144204, 0.0144315, 0.0144375", \
          "0.0137055, 0.0140153, 0.0140943, 0.014144, 0.0141718, 0.0141869, 0.014195", \
          "0.0140756, 0.0145109, 0.0145791, 0.0145529, 0.0145675, 0.0145798, 0.014586", \
          "0.0151692, 0.0155644, 0.0156554, 0.0157005, 0.0156684, 0.0156338, 0.0156446", \
          "0.0178649, 0.0181274, 0.0182213, 0.0183013, 0.0183871, 0.0183854, 0.0183064", \
          "0.0235334, 0.0237468, 0.0238451, 0.0239207, 0.024009, 0.0240459, 0.0240616", \
          "0.0353121, 0.0353787, 0.0354569, 0.0355429, 0.0356245, 0.0356696, 0.0357" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0125768, 0.0137895, 0.0138429, 0.0138715, 0.0138872, 0.0138959, 0.0139008", \
          "0.0132011, 0.0137061, 0.0136581, 0.0136707, 0.0136906, 0.0137013, 0.0137073", \
          "0.0135228, 0.0140126, 0.0140813, 0.0141238, 0.0140335, 0.0140226, 0.01403", \
          "0.0145192, 0.0149925, 0.0150631, 0.0151167, 0.0151349, 0.0150827, 0.0150553", \
          "0.0170709, 0.0174303, 0.0175077, 0.017581, 0.0176749, 0.0176887, 0.0176752", \
          "0.0225505, 0.0228691, 0.0229587, 0.0230226, 0.0230916, 0.0231196, 0.0231364", \
          "0.0340578, 0.0342453, 0.0343351, 0.0344154, 0.0344901, 0.0345246, 0.0345463" \
          );
        }
      }
      internal_power () {
        related_pin : "X2P";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0159331, 0.0172087, 0.0172932, 0.0173446, 0.0173749, 0.0173923, 0.0174023", \
          "0.0166845, 0.016999, 0.0170867, 0.0171453, 0.017181, 0.017202, 0.0172142", \
          "0.0170492, 0.0174903, 0.0175381, 0.0175018, 0.0175481, 0.0175718, 0.0175858", \
          "0.0181106, 0.0185347, 0.0186009, 0.0186323, 0.0185786, 0.0186285, 0.0186479", \
          "0.0207004, 0.0210286, 0.0211182, 0.0212357, 0.0212757, 0.0212738, 0.0211983", \
          "0.0263067, 0.0265658, 0.0266697, 0.0267411, 0.0268199, 0.0268567, 0.0268728", \
          "0.0379372, 0.0380684, 0.0381594, 0.0382364, 0.03832, 0.0383686, 0.0384025" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0131664, 0.0144529, 0.014554, 0.0146256, 0.014679, 0.0147207, 0.0147548", \
          "0.0139101, 0.014408, 0.0143477, 0.0144247, 0.0144828, 0.0145267, 0.0145623", \
          "0.0142398, 0.0147308, 0.0147942, 0.0148216, 0.0147473, 0.0148076, 0.0148448", \
          "0.015195, 0.0156636, 0.0157549, 0.0157978, 0.0158026, 0.0157471, 0.015753", \
          "0.017619, 0.0180153, 0.0180946, 0.0181701, 0.0182468, 0.0182704, 0.0182617", \
          "0.0229742, 0.0233088, 0.0234029, 0.0234708, 0.023539, 0.0235731, 0.0235951", \
          "0.0342518, 0.0344507, 0.034544, 0.0346371, 0.0347149, 0.0347549, 0.034782" \
          );
        }
      }
      internal_power () {
        related_pin : "ZP";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0171376, 0.0186319, 0.0187475, 0.0188308, 0.0188905, 0.0189345, 0.018969", \
          "0.018062, 0.0183918, 0.0185087, 0.0185912, 0.0186538, 0.0186997, 0.0187355", \
          "0.0181733, 0.0186187, 0.0186336, 0.0186388, 0.0187099, 0.0187582, 0.0187955", \
          "0.0187507, 0.0191902, 0.019275, 0.0193162, 0.0192294, 0.0193084, 0.0193511", \
          "0.0206448, 0.0210501, 0.0211046, 0.0212198, 0.0212568, 0.0212461, 0.0211882", \
          "0.0252506, 0.0255768, 0.0256763, 0.025772, 0.0258379, 0.0258728, 0.0258861", \
          "0.0348556, 0.0350774, 0.0351618, 0.0352739, 0.0353449, 0.0353846, 0.035411" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0144549, 0.0157428, 0.0158439, 0.0159154, 0.0159688, 0.0160104, 0.0160446", \
          "0.0151359, 0.0156341, 0.0155733, 0.0156533, 0.0157119, 0.0157559, 0.0157916", \
          "0.0152037, 0.015701, 0.0157674, 0.0157855, 0.0157006, 0.0157762, 0.0158143", \
          "0.0156744, 0.016152, 0.0162403, 0.016303, 0.016308, 0.0162274, 0.016237", \
          "0.0174018, 0.0178363, 0.0179038, 0.0179765, 0.0180297, 0.0180555, 0.0180486", \
          "0.0218899, 0.0222396, 0.0223314, 0.0224037, 0.0224697, 0.0225058, 0.0225288", \
          "0.0315059, 0.0317374, 0.0318295, 0.0319073, 0.0320034, 0.0320412, 0.0320663" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00409791;
      rise_capacitance : 0.00420692;
      rise_capacitance_range (0.00420552, 0.00420692);
      fall_capacitance : 0.00398889;
      fall_capacitance_range (0.00398841, 0.00398889);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00434672;
      rise_capacitance : 0.00457833;
      rise_capacitance_range (0.00457769, 0.00457833);
      fall_capacitance : 0.0041151;
      fall_capacitance_range (0.00411207, 0.0041151);
    }
    pin (X1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00437309;
      rise_capacitance : 0.00436573;
      rise_capacitance_range (0.00436358, 0.00436573);
      fall_capacitance : 0.00438044;
      fall_capacitance_range (0.0043774, 0.00438044);
    }
    pin (X2P) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00438826;
      rise_capacitance : 0.00438658;
      rise_capacitance_range (0.00435114, 0.00438658);
      fall_capacitance : 0.00438994;
      fall_capacitance_range (0.00437129, 0.00438994);
    }
    pin (ZP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00403239;
      rise_capacitance : 0.00406095;
      rise_capacitance_range (0.00405934, 0.00406095);
      fall_capacitance : 0.00400384;
      fall_capacitance_range (0.00400036, 0.00400384);
    }
  }
}

/* Written by ceslope: ceslope all --sample .ci/sample.toml --jobs 4 */
library (ceslope_sg13g2_typ_1p20V_25C_sensitivity) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0.0);
  lu_table_template (ceslope_delay_9x10_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (ceslope_delay_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_nor2_2) {
    area : 10.8864;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0066007;
      rise_capacitance : 0.0066007;
      fall_capacitance : 0.0066007;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0067195;
      rise_capacitance : 0.0067195;
      fall_capacitance : 0.0067195;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "(!A&!B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0351284, 0.0436894, 0.0520712, 0.0685698, 0.1011116, 0.1460888, 0.2202193, 0.3441474, 0.5505593, 0.8944885", \
            "0.0424908, 0.0509318, 0.0592705, 0.0757724, 0.108411, 0.1535137, 0.2277685, 0.351799, 0.5582854, 0.9022647", \
            "0.0490541, 0.0575978, 0.0658822, 0.0823281, 0.1149582, 0.1601073, 0.2344344, 0.3585398, 0.5650876, 0.9091115", \
            "0.0581257, 0.0686722, 0.0781142, 0.0948556, 0.1274299, 0.1725874, 0.2469799, 0.3711824, 0.5778263, 0.9219273", \
            "0.0701911, 0.083866, 0.0956625, 0.1162942, 0.1516875, 0.1968616, 0.2712939, 0.3955888, 0.6023561, 0.9465762", \
            "0.0837778, 0.1030422, 0.1192496, 0.1466368, 0.1914073, 0.2437985, 0.3199748, 0.4443981, 0.6512956, 0.9956656", \
            "0.0982846, 0.1254637, 0.1482209, 0.1863154, 0.2470137, 0.3150655, 0.4086819, 0.5423379, 0.7495753, 1.094116", \
            "0.1189374, 0.1553136, 0.1860407, 0.2378747, 0.3208576, 0.4132438, 0.5371407, 0.7065398, 0.9427311, 1.291352", \
            "0.1454969, 0.1942351, 0.2356202, 0.3056754, 0.4182914, 0.5440647, 0.7124012, 0.9391012, 1.244119, 1.663179" \
          );
        }
        rise_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199527, 0.0312054, 0.0424233, 0.0648836, 0.1097364, 0.1721971, 0.2754875, 0.4484318, 0.7366739, 1.217081", \
            "0.0201531, 0.0312386, 0.0424461, 0.0648716, 0.1097323, 0.1721933, 0.2754855, 0.4484327, 0.7366746, 1.217081", \
            "0.0220375, 0.0322276, 0.0427731, 0.064894, 0.1097317, 0.1721955, 0.2754871, 0.4484321, 0.7366739, 1.217081", \
            "0.0277712, 0.0373341, 0.0468628, 0.0671636, 0.1099538, 0.1721952, 0.2754872, 0.4484318, 0.7366739, 1.217081", \
            "0.0376973, 0.0485933, 0.0587795, 0.0776557, 0.1164064, 0.1745434, 0.275493, 0.448432, 0.7366739, 1.217081", \
            "0.0570997, 0.069686, 0.0811321, 0.1021319, 0.1405756, 0.1919435, 0.2844716, 0.4497739, 0.7366742, 1.21708", \
            "0.0923908, 0.1072861, 0.1209541, 0.145616, 0.1891225, 0.2436555, 0.3276314, 0.4758542, 0.7443448, 1.217084", \
            "0.1466706, 0.1662149, 0.1840112, 0.215809, 0.269987, 0.3349292, 0.4296974, 0.5739579, 0.8111942, 1.245568", \
            "0.2298793, 0.2556699, 0.2797106, 0.3229011, 0.3954985, 0.479716, 0.5977642, 0.7671246, 1.016841, 1.405791" \
          );
        }
        cell_fall (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196867, 0.0232682, 0.026677, 0.0332337, 0.0459291, 0.0633053, 0.0918013, 0.1393075, 0.2183141, 0.3498609", \
            "0.0280797, 0.032027, 0.0353873, 0.0419553, 0.0547018, 0.0721178, 0.1006438, 0.1481728, 0.2271944, 0.3587503", \
            "0.0347285, 0.0397168, 0.0438752, 0.0507752, 0.0635237, 0.080957, 0.1095029, 0.1570461, 0.2360795, 0.367643", \
            "0.0450375, 0.0517973, 0.0574487, 0.0667997, 0.0812807, 0.0987168, 0.1272691, 0.1748246, 0.2538678, 0.3854383", \
            "0.0598984, 0.0693956, 0.0774109, 0.0907307, 0.1113736, 0.1334026, 0.1626871, 0.210208, 0.2892333, 0.4207969", \
            "0.0802155, 0.0937763, 0.1053453, 0.1247788, 0.1551644, 0.1876277, 0.2289133, 0.2815591, 0.3604608, 0.4919253", \
            "0.106624, 0.1258867, 0.1424625, 0.1706522, 0.2154751, 0.2639673, 0.3259309, 0.404412, 0.5024295, 0.6349375", \
            "0.1397662, 0.1665876, 0.1900115, 0.2301574, 0.2949718, 0.3664331, 0.459155, 0.5777481, 0.7256939, 0.908745", \
            "0.1799074, 0.2169233, 0.2493113, 0.3055065, 0.3972412, 0.499865, 0.6354386, 0.8121461, 1.03595, 1.313902" \
          );
        }
        fall_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105763, 0.0146623, 0.0188575, 0.0272293, 0.0438571, 0.0670309, 0.1053548, 0.1695259, 0.2764422, 0.4546029", \
            "0.0134425, 0.0165803, 0.0200405, 0.0275899, 0.0438725, 0.0670351, 0.1053599, 0.1695269, 0.2764434, 0.4546028", \
            "0.0175862, 0.0206342, 0.0234276, 0.0298384, 0.0445642, 0.0670519, 0.1053621, 0.169525, 0.2764438, 0.4546017", \
            "0.0246937, 0.0288236, 0.0322063, 0.0378669, 0.0497475, 0.0693416, 0.105485, 0.1695273, 0.2764432, 0.4546029", \
            "0.0367877, 0.0426905, 0.0474595, 0.0551906, 0.0672056, 0.0822549, 0.1124101, 0.1706203, 0.2764439, 0.4546018", \
            "0.0565172, 0.0654815, 0.0726459, 0.0840895, 0.1012293, 0.1194112, 0.143562, 0.1896482, 0.2818553, 0.4546042", \
            "0.0878906, 0.101677, 0.1127704, 0.130428, 0.156593, 0.183525, 0.2173149, 0.2608788, 0.3303122, 0.4746005", \
            "0.1377936, 0.1587751, 0.1757143, 0.2030226, 0.2437198, 0.2855349, 0.3370504, 0.4009094, 0.4809845, 0.5908542", \
            "0.218921, 0.2504377, 0.2761136, 0.3176276, 0.3800812, 0.4449282, 0.5252579, 0.624235, 0.7446717, 0.8929707" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272362, 0.0360989, 0.0447119, 0.0615123, 0.0943457, 0.1395048, 0.2137632, 0.3377769, 0.5442436, 0.8882068", \
            "0.0341043, 0.0425729, 0.0510097, 0.0677123, 0.1006364, 0.1459659, 0.220408, 0.344578, 0.5511595, 0.8952001", \
            "0.039712, 0.0497121, 0.0579733, 0.0744889, 0.1073143, 0.1526675, 0.2271961, 0.3514677, 0.5581374, 0.9022433", \
            "0.0475007, 0.0606109, 0.0713302, 0.0887643, 0.1212765, 0.1665016, 0.2410327, 0.3653924, 0.5721744, 0.9163789", \
            "0.0582194, 0.0755938, 0.0899074, 0.1134483, 0.1500855, 0.1949151, 0.2691747, 0.3934425, 0.6002635, 0.9445591", \
            "0.0727098, 0.0956601, 0.1148992, 0.1470036, 0.1973496, 0.252149, 0.3271677, 0.4508658, 0.6573575, 1.001541", \
            "0.0920105, 0.1222141, 0.1477231, 0.1908665, 0.260009, 0.3361813, 0.4360326, 0.5682577, 0.7736389, 1.116975", \
            "0.1169914, 0.1568694, 0.1906122, 0.2479153, 0.3407714, 0.4451814, 0.5844736, 0.7685883, 1.008438, 1.350963", \
            "0.148861, 0.2012844, 0.2459273, 0.3218813, 0.445463, 0.5854153, 0.7750889, 1.031176, 1.36825, 1.80611" \
          );
        }
        rise_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199262, 0.0311974, 0.0424427, 0.0648724, 0.1097305, 0.1721949, 0.2754866, 0.4484325, 0.7366744, 1.217081", \
            "0.0222322, 0.0317154, 0.0424143, 0.0648712, 0.109731, 0.172196, 0.2754875, 0.4484313, 0.736674, 1.217081", \
            "0.0272851, 0.0352628, 0.0445371, 0.0650481, 0.1097351, 0.1721972, 0.2754874, 0.4484326, 0.7366747, 1.217081", \
            "0.0354106, 0.0451945, 0.0526332, 0.070177, 0.1105384, 0.172195, 0.2754873, 0.4484313, 0.7366744, 1.21708", \
            "0.0469684, 0.05971, 0.0702835, 0.0875375, 0.1213714, 0.1759338, 0.275484, 0.4484322, 0.7366737, 1.217081", \
            "0.0653042, 0.0822789, 0.0963768, 0.1197229, 0.1570416, 0.2023529, 0.2882789, 0.4495837, 0.7366739, 1.217081", \
            "0.0949798, 0.1173241, 0.1361861, 0.1679963, 0.2182441, 0.2736604, 0.3497459, 0.4861715, 0.7450133, 1.217082", \
            "0.1443139, 0.1737505, 0.1987474, 0.241106, 0.3096152, 0.3858628, 0.4865039, 0.6222387, 0.8382453, 1.251352", \
            "0.2294165, 0.2678534, 0.3008036, 0.3570816, 0.4484939, 0.5519123, 0.6912312, 0.8766928, 1.121547, 1.473711" \
          );
        }
        cell_fall (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168925, 0.0204046, 0.0237641, 0.0302134, 0.0427562, 0.0599947, 0.0883534, 0.1357364, 0.2146387, 0.3461002", \
            "0.0236479, 0.0285617, 0.0323668, 0.0388441, 0.0514826, 0.0688004, 0.0972302, 0.1446623, 0.2235995, 0.3550822", \
            "0.02847, 0.0348152, 0.0397633, 0.0475564, 0.0602335, 0.0775899, 0.1060614, 0.1535307, 0.2324942, 0.3639955", \
            "0.0356661, 0.0443506, 0.051167, 0.0619032, 0.0777271, 0.0952452, 0.123748, 0.1712595, 0.2502603, 0.3817885", \
            "0.0455262, 0.0577861, 0.0675168, 0.0829437, 0.1057201, 0.129143, 0.1590327, 0.2065371, 0.2855544, 0.4171049", \
            "0.0582475, 0.0757273, 0.0897678, 0.1122974, 0.1459565, 0.1806803, 0.2237892, 0.2777322, 0.356647, 0.4881397", \
            "0.0733453, 0.0981239, 0.1182666, 0.1509535, 0.2005908, 0.2525692, 0.3174804, 0.398295, 0.4980305, 0.6309913", \
            "0.0892141, 0.1238539, 0.1523187, 0.1990645, 0.2711009, 0.3478237, 0.4451466, 0.5675656, 0.7184383, 0.9036021", \
            "0.1018909, 0.1494935, 0.1891004, 0.2548444, 0.3575835, 0.4686151, 0.611684, 0.7947644, 1.02356, 1.305247" \
          );
        }
        fall_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0072693, 0.0108672, 0.0150137, 0.0232949, 0.0398842, 0.063024, 0.1013116, 0.1654138, 0.2722561, 0.4503348", \
            "0.011556, 0.0140794, 0.0169974, 0.0239886, 0.0398942, 0.063031, 0.101307, 0.1654129, 0.2722556, 0.4503346", \
            "0.0153929, 0.0186958, 0.0213228, 0.026909, 0.0408913, 0.0630338, 0.1013092, 0.165415, 0.272255, 0.4503352", \
            "0.0221333, 0.0266192, 0.0301595, 0.0360081, 0.0468428, 0.0657616, 0.1014743, 0.165412, 0.2722558, 0.4503345", \
            "0.0333835, 0.0399639, 0.0450484, 0.0530797, 0.0652888, 0.0796928, 0.1089866, 0.1666525, 0.2722553, 0.4503352", \
            "0.0519214, 0.061809, 0.0694868, 0.0814856, 0.0990549, 0.1174133, 0.1414083, 0.1864278, 0.2779611, 0.4503344", \
            "0.0823455, 0.0972069, 0.1088763, 0.1271854, 0.1539664, 0.1812457, 0.2152322, 0.2588999, 0.3273555, 0.4708253", \
            "0.1328221, 0.1549277, 0.1724521, 0.2002048, 0.2411933, 0.2831733, 0.3348238, 0.3988204, 0.4789516, 0.5882414", \
            "0.2194801, 0.2510396, 0.2768026, 0.3183471, 0.3805281, 0.4448168, 0.5244391, 0.6228712, 0.7429169, 0.8909963" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00969;
      rise_capacitance : 0.00969;
      fall_capacitance : 0.00969;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ceslope_delay_7x7_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0443247, 0.0557629, 0.0620264, 0.071634, 0.0870258, 0.1121522, 0.1536633", \
            "0.0779268, 0.0895068, 0.0957028, 0.105229, 0.1205873, 0.1457482, 0.1873417", \
            "0.1023177, 0.1156823, 0.1222941, 0.1320376, 0.1474262, 0.1724486, 0.2139275", \
            "0.1369234, 0.1532311, 0.1608302, 0.1713329, 0.1869853, 0.2119826, 0.2533558", \
            "0.1840775, 0.2041884, 0.2136433, 0.2260564, 0.2430394, 0.2682822, 0.3092767", \
            "0.247362, 0.2714709, 0.2834917, 0.2992123, 0.3196426, 0.3471664, 0.388407", \
            "0.331998, 0.3600643, 0.3751275, 0.3953257, 0.4216308, 0.4553674, 0.5004623" \
          );
        }
        rise_transition (ceslope_delay_7x7_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115228, 0.0215452, 0.0287079, 0.0409583, 0.0620567, 0.0977503, 0.1575834", \
            "0.0134391, 0.0224225, 0.0292509, 0.0412563, 0.0621561, 0.0977659, 0.1575829", \
            "0.0177661, 0.0261848, 0.0323065, 0.0433349, 0.0632759, 0.0982089, 0.1576728", \
            "0.024816, 0.0334224, 0.0387983, 0.0484471, 0.0667323, 0.100245, 0.1587198", \
            "0.0359601, 0.0456654, 0.0509198, 0.0593653, 0.0749753, 0.1052729, 0.161453", \
            "0.0530449, 0.0641772, 0.0702829, 0.0790209, 0.0927511, 0.1182246, 0.1691126", \
            "0.0792954, 0.0911697, 0.0987896, 0.1091487, 0.1239507, 0.1465246, 0.1897473" \
          );
        }
        cell_fall (ceslope_delay_7x7_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051666, 0.0633295, 0.0693049, 0.0779533, 0.0910453, 0.1115921, 0.1449337", \
            "0.0844031, 0.0959438, 0.1018856, 0.1105375, 0.1236743, 0.1442934, 0.1777088", \
            "0.1090854, 0.1221258, 0.1284917, 0.1375241, 0.1509522, 0.1716161, 0.204977", \
            "0.1430804, 0.1585312, 0.1657772, 0.1756368, 0.1897188, 0.2108738, 0.2444987", \
            "0.187286, 0.2059554, 0.2147417, 0.2262643, 0.2418405, 0.2639256, 0.2977415", \
            "0.2427351, 0.2650391, 0.2759858, 0.2903442, 0.308919, 0.3335999, 0.368779", \
            "0.3097619, 0.3358391, 0.3494949, 0.3677895, 0.3914638, 0.4216437, 0.461448" \
          );
        }
        fall_transition (ceslope_delay_7x7_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128524, 0.0212479, 0.026705, 0.0356764, 0.050901, 0.0767646, 0.1206548", \
            "0.013888, 0.0218345, 0.0271363, 0.0359824, 0.0510616, 0.076829, 0.1206759", \
            "0.0182098, 0.0256026, 0.0304611, 0.0386127, 0.0528159, 0.0777784, 0.1209909", \
            "0.0254192, 0.0327601, 0.037133, 0.044526, 0.0576881, 0.081423, 0.1234284", \
            "0.0367398, 0.0446561, 0.0489555, 0.0556366, 0.0671347, 0.0884396, 0.1280248", \
            "0.0538127, 0.0628126, 0.0676502, 0.0743791, 0.0849377, 0.1032538, 0.1385412", \
            "0.0797356, 0.0894432, 0.0954829, 0.1037108, 0.1148445, 0.1318201, 0.1622312" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003749;
      rise_capacitance : 0.003749;
      fall_capacitance : 0.0037489;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193709, 0.0276659, 0.0357091, 0.0514694, 0.0825685, 0.1256495, 0.1967486, 0.3156984, 0.5138856, 0.844157", \
            "0.0267113, 0.0358602, 0.043843, 0.0596333, 0.0908362, 0.1340039, 0.2051732, 0.3241729, 0.5223936, 0.8526864", \
            "0.0318172, 0.0436912, 0.0521927, 0.0679309, 0.0991515, 0.1423641, 0.2135818, 0.3326211, 0.5308704, 0.8611827", \
            "0.0392998, 0.055441, 0.0671187, 0.0847597, 0.1159312, 0.1591633, 0.230432, 0.3495256, 0.5478203, 0.8781646", \
            "0.0492755, 0.0718816, 0.0884348, 0.1135055, 0.1495402, 0.1927346, 0.2640006, 0.383132, 0.5814742, 0.9118606", \
            "0.0618542, 0.0934647, 0.1172006, 0.1536661, 0.2062544, 0.259792, 0.3317659, 0.4508533, 0.6491867, 0.9795911", \
            "0.0765268, 0.120186, 0.1536376, 0.2061719, 0.2835948, 0.3629338, 0.4612908, 0.5870324, 0.7852941, 1.115593", \
            "0.0916373, 0.1511559, 0.1974479, 0.2712872, 0.3828638, 0.4999565, 0.6466905, 0.8301546, 1.057662, 1.388049", \
            "0.103205, 0.1832591, 0.246389, 0.348287, 0.5049282, 0.6729834, 0.888582, 1.162627, 1.50333, 1.924567" \
          );
        }
        rise_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111236, 0.0219552, 0.0331261, 0.0554993, 0.1002443, 0.1625791, 0.2656804, 0.4383099, 0.7260438, 1.205597", \
            "0.0156314, 0.0236038, 0.0334899, 0.0554985, 0.1002442, 0.1625799, 0.265681, 0.4383098, 0.7260439, 1.205597", \
            "0.0204967, 0.027741, 0.0361848, 0.0560489, 0.1002438, 0.1625807, 0.2656814, 0.4383104, 0.7260439, 1.205597", \
            "0.0281485, 0.0379049, 0.0450789, 0.0614334, 0.1011199, 0.162582, 0.265682, 0.438311, 0.7260437, 1.205597", \
            "0.0403427, 0.0541414, 0.0641788, 0.0796733, 0.1118132, 0.1658477, 0.2656796, 0.43831, 0.7260438, 1.205597", \
            "0.0594485, 0.0797024, 0.0943961, 0.1165322, 0.149087, 0.1916744, 0.2767183, 0.4387671, 0.726043, 1.205597", \
            "0.0899359, 0.1190592, 0.1407802, 0.1738881, 0.2211584, 0.2697478, 0.337492, 0.4715591, 0.7313822, 1.205591", \
            "0.1399092, 0.1809174, 0.2121556, 0.2607714, 0.3318883, 0.4039412, 0.4932429, 0.6091972, 0.8179185, 1.231402", \
            "0.2256256, 0.2815414, 0.3254337, 0.395119, 0.4993149, 0.6076553, 0.7420965, 0.9090074, 1.119195, 1.443981" \
          );
        }
        cell_fall (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179996, 0.0247043, 0.0311275, 0.0436647, 0.0683982, 0.1026736, 0.1592573, 0.2539322, 0.4116827, 0.6745724", \
            "0.025308, 0.0332959, 0.0397107, 0.0523109, 0.0771486, 0.111492, 0.1681254, 0.2628352, 0.4206083, 0.6835131", \
            "0.0306244, 0.041012, 0.0484659, 0.0610438, 0.0859172, 0.1203021, 0.1769721, 0.2717112, 0.4295033, 0.6924203", \
            "0.0387229, 0.0529545, 0.063194, 0.0786295, 0.1035604, 0.1379691, 0.1946795, 0.2894549, 0.447276, 0.7102129", \
            "0.0501027, 0.0703227, 0.084995, 0.1070761, 0.1385945, 0.1732448, 0.2299347, 0.3247262, 0.4825706, 0.745529", \
            "0.065515, 0.0944213, 0.1158133, 0.1483391, 0.1947934, 0.2417119, 0.3011246, 0.395788, 0.5535737, 0.8165108", \
            "0.0857397, 0.1265604, 0.1573742, 0.2051196, 0.2744742, 0.3447988, 0.4312891, 0.538931, 0.6963659, 0.9590616", \
            "0.11168, 0.168353, 0.2119131, 0.2805099, 0.3824508, 0.4878211, 0.6184568, 0.7803175, 0.9795306, 1.244964", \
            "0.1446467, 0.2219482, 0.2823452, 0.3788586, 0.5250523, 0.6794495, 0.874697, 1.11972, 1.421336, 1.791231" \
          );
        }
        fall_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008355, 0.0162593, 0.0245176, 0.0411319, 0.0743618, 0.1206517, 0.1972257, 0.3254359, 0.5391356, 0.8953023", \
            "0.0127017, 0.0181722, 0.0251906, 0.0411233, 0.0743631, 0.1206561, 0.1972268, 0.3254346, 0.5391354, 0.895302", \
            "0.0167615, 0.022356, 0.0281034, 0.0421233, 0.0743605, 0.1206561, 0.1972252, 0.3254352, 0.5391361, 0.895302", \
            "0.0238414, 0.0315129, 0.0371971, 0.0480717, 0.0760347, 0.1206543, 0.1972267, 0.3254351, 0.5391352, 0.895302", \
            "0.035485, 0.0465902, 0.0544633, 0.0665219, 0.0880427, 0.1257473, 0.1974239, 0.3254352, 0.5391361, 0.8953021", \
            "0.054245, 0.071032, 0.0828501, 0.1003322, 0.1254627, 0.1541147, 0.2123534, 0.3276949, 0.5391357, 0.8953014", \
            "0.0845809, 0.1097269, 0.1277759, 0.1546099, 0.1920339, 0.229739, 0.277934, 0.3674916, 0.5503298, 0.8953", \
            "0.1348023, 0.1715148, 0.1985404, 0.2394697, 0.2973439, 0.3546173, 0.4244144, 0.5125577, 0.6492746, 0.9359808", \
            "0.2208412, 0.2728278, 0.3123026, 0.3732189, 0.4613064, 0.55022, 0.6579585, 0.7892756, 0.9514701, 1.170666" \
          );
        }
      }
    }
  }
}

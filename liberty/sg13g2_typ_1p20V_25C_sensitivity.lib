/* Written by ceslope: ceslope all --sample .ci/sample.toml --jobs 8 */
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
      capacitance : 0.0065363;
      rise_capacitance : 0.0064706;
      fall_capacitance : 0.0066019;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0067197;
      rise_capacitance : 0.0067178;
      fall_capacitance : 0.0067216;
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
            "0.0351284, 0.0436909, 0.0520753, 0.0685723, 0.1011156, 0.1460928, 0.2202233, 0.3441528, 0.5505643, 0.8944924", \
            "0.0424913, 0.0509322, 0.0592705, 0.0757729, 0.1084111, 0.1535138, 0.2277686, 0.3518006, 0.5582865, 0.9022647", \
            "0.0490541, 0.057598, 0.0658823, 0.082328, 0.1149583, 0.1601074, 0.2344347, 0.3585414, 0.5650888, 0.9091115", \
            "0.0581261, 0.0686723, 0.0781143, 0.0948556, 0.1274299, 0.1725874, 0.24698, 0.3711839, 0.5778274, 0.9219273", \
            "0.0701913, 0.0838662, 0.0956626, 0.1162922, 0.1516877, 0.1968618, 0.2712941, 0.3955905, 0.6023573, 0.9465763", \
            "0.0837788, 0.1030435, 0.1192513, 0.1466383, 0.1914086, 0.2437996, 0.3199759, 0.4444, 0.6512973, 0.9956654", \
            "0.0982855, 0.1254647, 0.1482218, 0.1863162, 0.2470167, 0.3150673, 0.4086826, 0.5423386, 0.749576, 1.094118", \
            "0.1189374, 0.1553136, 0.1860407, 0.2378747, 0.3208576, 0.4132438, 0.5371456, 0.7065418, 0.9427311, 1.291352", \
            "0.1454969, 0.1942351, 0.2356202, 0.3056754, 0.4182915, 0.5440623, 0.7123993, 0.9391045, 1.244125, 1.663175" \
          );
        }
        rise_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199527, 0.0312053, 0.0424235, 0.0648835, 0.1097364, 0.1721971, 0.2754891, 0.4484353, 0.7366751, 1.217081", \
            "0.020153, 0.0312386, 0.0424461, 0.0648716, 0.1097323, 0.1721933, 0.2754872, 0.4484362, 0.7366757, 1.217081", \
            "0.0220375, 0.0322276, 0.0427731, 0.064894, 0.1097317, 0.1721948, 0.2754886, 0.4484356, 0.7366751, 1.217081", \
            "0.027771, 0.0373339, 0.0468629, 0.0671636, 0.1099538, 0.1721952, 0.2754887, 0.4484356, 0.7366752, 1.217081", \
            "0.0376971, 0.0485932, 0.0587794, 0.0776562, 0.1164063, 0.1745434, 0.2754946, 0.4484361, 0.7366753, 1.217081", \
            "0.0570989, 0.0696849, 0.0811313, 0.10213, 0.1405731, 0.1919427, 0.2844724, 0.449778, 0.7366767, 1.21708", \
            "0.0923896, 0.1072851, 0.1209532, 0.1456152, 0.1891235, 0.2436558, 0.3276312, 0.475854, 0.7443454, 1.21708", \
            "0.1466706, 0.1662149, 0.1840112, 0.215809, 0.269987, 0.3349292, 0.4297014, 0.5739596, 0.8111942, 1.245568", \
            "0.2298793, 0.2556699, 0.2797106, 0.3229011, 0.3954984, 0.4797163, 0.5977657, 0.767129, 1.016845, 1.405793" \
          );
        }
        cell_fall (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196867, 0.0232682, 0.026677, 0.0332337, 0.045929, 0.0633052, 0.0918012, 0.1393074, 0.218314, 0.349859", \
            "0.0280797, 0.0320271, 0.0353873, 0.0419553, 0.0547018, 0.0721178, 0.1006438, 0.1481727, 0.2271943, 0.3587484", \
            "0.0347285, 0.0397168, 0.0438752, 0.0507754, 0.0635237, 0.080957, 0.109506, 0.1570474, 0.2360801, 0.3676415", \
            "0.0450375, 0.0517973, 0.0574487, 0.0667997, 0.0812807, 0.0987168, 0.1272687, 0.1748234, 0.2538667, 0.3854367", \
            "0.0598984, 0.0693956, 0.0774109, 0.0907329, 0.1113727, 0.1334023, 0.162687, 0.2102077, 0.2892321, 0.4207936", \
            "0.0802155, 0.0937763, 0.1053463, 0.124782, 0.1551652, 0.1876272, 0.2289129, 0.281559, 0.360461, 0.4919235", \
            "0.106624, 0.1258867, 0.1424625, 0.1706522, 0.2154714, 0.2639637, 0.3259283, 0.4044106, 0.5024288, 0.6349372", \
            "0.1397662, 0.1665876, 0.1900115, 0.2301574, 0.2949692, 0.3664251, 0.4591466, 0.5777433, 0.7256912, 0.9087432", \
            "0.1799074, 0.2169233, 0.2493113, 0.3055025, 0.3972224, 0.4998476, 0.6354207, 0.8121309, 1.035938, 1.313897" \
          );
        }
        fall_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105763, 0.0146623, 0.0188575, 0.0272293, 0.0438571, 0.0670309, 0.1053548, 0.1695259, 0.2764422, 0.4546004", \
            "0.0134425, 0.0165803, 0.0200405, 0.0275898, 0.0438725, 0.0670351, 0.1053599, 0.1695269, 0.2764434, 0.4546001", \
            "0.0175862, 0.0206342, 0.0234277, 0.0298388, 0.0445642, 0.0670519, 0.105365, 0.1695255, 0.2764438, 0.4545991", \
            "0.0246937, 0.0288236, 0.0322063, 0.0378669, 0.0497475, 0.0693416, 0.105485, 0.1695273, 0.2764432, 0.4546004", \
            "0.0367877, 0.0426905, 0.0474595, 0.0551923, 0.0672064, 0.0822552, 0.1124101, 0.1706203, 0.2764439, 0.4545994", \
            "0.0565172, 0.0654815, 0.0726468, 0.0840925, 0.1012308, 0.1194123, 0.1435626, 0.1896482, 0.2818552, 0.454603", \
            "0.0878906, 0.101677, 0.1127704, 0.130428, 0.1565905, 0.1835225, 0.2173141, 0.2608802, 0.3303128, 0.4746006", \
            "0.1377936, 0.1587751, 0.1757143, 0.2030226, 0.2437179, 0.2855292, 0.3370445, 0.4009061, 0.4809845, 0.590856", \
            "0.218921, 0.2504377, 0.2761136, 0.3176248, 0.3800681, 0.4449161, 0.525252, 0.6242329, 0.7446714, 0.8929699" \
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
            "0.0272363, 0.036099, 0.044712, 0.0615124, 0.0943457, 0.1395048, 0.2137633, 0.3377769, 0.5442435, 0.8882068", \
            "0.0341041, 0.0425729, 0.0510096, 0.0677123, 0.1006365, 0.1459659, 0.2204081, 0.3445779, 0.5511594, 0.8952001", \
            "0.039712, 0.0497121, 0.0579733, 0.074489, 0.1073144, 0.1526677, 0.2271962, 0.3514696, 0.5581382, 0.9022441", \
            "0.0475007, 0.0606109, 0.0713302, 0.0887642, 0.1212765, 0.1665016, 0.2410332, 0.3653939, 0.5721762, 0.9163807", \
            "0.0582194, 0.0755938, 0.0899074, 0.1134483, 0.150082, 0.194914, 0.269174, 0.3934433, 0.6002648, 0.9445605", \
            "0.0727063, 0.0956659, 0.1149025, 0.1470036, 0.197347, 0.2521473, 0.327167, 0.4508653, 0.6573585, 1.001542", \
            "0.0919994, 0.1222122, 0.1477241, 0.1908683, 0.260009, 0.3361811, 0.4360326, 0.5682576, 0.7736389, 1.116977", \
            "0.1169914, 0.156864, 0.1906122, 0.2479156, 0.3407714, 0.4451814, 0.5844736, 0.7685883, 1.008438, 1.350963", \
            "0.148861, 0.2012644, 0.2459058, 0.3218765, 0.4454639, 0.5854161, 0.7750924, 1.031179, 1.368252, 1.806111" \
          );
        }
        rise_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199262, 0.0311974, 0.0424427, 0.0648725, 0.1097305, 0.1721942, 0.2754754, 0.448427, 0.7366744, 1.217081", \
            "0.022232, 0.0317154, 0.0424143, 0.0648712, 0.109731, 0.1721953, 0.2754763, 0.4484257, 0.736674, 1.217081", \
            "0.0272851, 0.0352628, 0.0445371, 0.0650481, 0.1097351, 0.1721952, 0.2754845, 0.4484281, 0.7366748, 1.217081", \
            "0.0354106, 0.0451942, 0.0526332, 0.070177, 0.1105384, 0.1721942, 0.2754761, 0.4484256, 0.7366744, 1.21708", \
            "0.0469684, 0.05971, 0.0702835, 0.0875375, 0.1213678, 0.1759319, 0.275473, 0.4484267, 0.7366737, 1.217081", \
            "0.0653085, 0.0822729, 0.0963736, 0.1197229, 0.1570323, 0.2023512, 0.2882698, 0.4495765, 0.7366739, 1.217081", \
            "0.0949942, 0.1173264, 0.1361849, 0.1679945, 0.2182427, 0.2736603, 0.3497456, 0.4861715, 0.7450077, 1.217077", \
            "0.144314, 0.1737562, 0.1987474, 0.2411056, 0.3096152, 0.3858628, 0.4865039, 0.6222387, 0.8382452, 1.251352", \
            "0.2294165, 0.2678707, 0.300841, 0.3570891, 0.4484871, 0.5519105, 0.6912326, 0.8766927, 1.121545, 1.47371" \
          );
        }
        cell_fall (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168923, 0.0204045, 0.023764, 0.0302133, 0.0427562, 0.0599947, 0.0883534, 0.1357364, 0.2146386, 0.3461004", \
            "0.0236479, 0.0285617, 0.0323663, 0.0388441, 0.0514825, 0.0688004, 0.0972302, 0.1446623, 0.2235995, 0.3550824", \
            "0.02847, 0.0348152, 0.0397633, 0.0475564, 0.0602335, 0.0775899, 0.1060614, 0.1535307, 0.2324943, 0.3639961", \
            "0.0356661, 0.0443506, 0.051167, 0.0619032, 0.0777271, 0.0952452, 0.123748, 0.1712595, 0.2502603, 0.3817887", \
            "0.0455262, 0.0577861, 0.0675168, 0.0829437, 0.1057201, 0.1291427, 0.159032, 0.2065371, 0.2855545, 0.4171052", \
            "0.0582475, 0.0757332, 0.0897709, 0.1122974, 0.1459565, 0.1806796, 0.2237878, 0.277732, 0.3566465, 0.4881395", \
            "0.0733453, 0.0981239, 0.1182679, 0.1509553, 0.2005908, 0.2525692, 0.3174804, 0.3982951, 0.4980303, 0.6309899", \
            "0.0892141, 0.1238539, 0.1523187, 0.1990649, 0.2711009, 0.3478237, 0.4451466, 0.5675656, 0.7184383, 0.9036021", \
            "0.1018909, 0.1494875, 0.1890999, 0.2548445, 0.3575849, 0.4686167, 0.6116853, 0.794766, 1.023561, 1.305248" \
          );
        }
        fall_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0072688, 0.0108671, 0.0150136, 0.0232949, 0.0398842, 0.063024, 0.1013116, 0.1654138, 0.2722526, 0.450335", \
            "0.0115553, 0.0140788, 0.0169966, 0.0239886, 0.0398942, 0.063031, 0.101307, 0.1654129, 0.2722518, 0.4503348", \
            "0.0153927, 0.0186958, 0.0213226, 0.0269088, 0.0408913, 0.0630338, 0.1013092, 0.165415, 0.272255, 0.4503358", \
            "0.0221333, 0.0266192, 0.0301595, 0.0360081, 0.0468427, 0.0657616, 0.1014743, 0.1654116, 0.2722519, 0.4503347", \
            "0.0333835, 0.0399639, 0.0450484, 0.0530797, 0.0652656, 0.0796884, 0.108986, 0.1666504, 0.2722512, 0.4503354", \
            "0.0519214, 0.0618011, 0.0694829, 0.0814856, 0.0990541, 0.1174012, 0.1414071, 0.1864279, 0.2779538, 0.4503346", \
            "0.0823455, 0.0972069, 0.1088744, 0.127183, 0.1539664, 0.1812444, 0.2152321, 0.2589, 0.3273557, 0.4708258", \
            "0.1328221, 0.1549277, 0.1724521, 0.200204, 0.2411933, 0.2831733, 0.3348238, 0.3988204, 0.4789516, 0.5882411", \
            "0.21948, 0.2510566, 0.2768036, 0.3183469, 0.3805257, 0.4448119, 0.5244369, 0.6228697, 0.7429152, 0.8909949" \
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
      capacitance : 0.0096908;
      rise_capacitance : 0.0096893;
      fall_capacitance : 0.0096923;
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
            "0.0443246, 0.0557631, 0.0620266, 0.0716342, 0.0870261, 0.1121525, 0.1536635", \
            "0.0779295, 0.0895073, 0.0957033, 0.1052293, 0.1205876, 0.1457485, 0.1873419", \
            "0.1023197, 0.1156855, 0.1222941, 0.1320376, 0.1474262, 0.1724514, 0.2139288", \
            "0.1369206, 0.1532335, 0.1608395, 0.1713375, 0.1869865, 0.2119812, 0.2533598", \
            "0.1840775, 0.204185, 0.2136347, 0.226048, 0.2430312, 0.2682762, 0.3092728", \
            "0.247362, 0.2714709, 0.2834917, 0.2992123, 0.3196426, 0.3471664, 0.388407", \
            "0.3319978, 0.3600505, 0.3751204, 0.3953102, 0.4216163, 0.4553536, 0.5004492" \
          );
        }
        rise_transition (ceslope_delay_7x7_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115228, 0.0215452, 0.0287079, 0.0409583, 0.0620567, 0.0977503, 0.1575834", \
            "0.0134433, 0.0224229, 0.0292513, 0.0412565, 0.0621562, 0.0977659, 0.1575829", \
            "0.0177673, 0.0261892, 0.0323065, 0.043334, 0.0632759, 0.0982117, 0.1576731", \
            "0.0248216, 0.0334296, 0.038813, 0.0484523, 0.0667335, 0.1002165, 0.1587251", \
            "0.0359601, 0.0456661, 0.0509211, 0.0593665, 0.0749769, 0.1052734, 0.1614531", \
            "0.0530449, 0.0641773, 0.0702829, 0.0790209, 0.0927511, 0.1182246, 0.1691127", \
            "0.0792963, 0.0911664, 0.0987916, 0.1091529, 0.1239555, 0.1465289, 0.1897497" \
          );
        }
        cell_fall (ceslope_delay_7x7_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0516661, 0.0633296, 0.069305, 0.0779533, 0.0910453, 0.1115928, 0.144934", \
            "0.0844031, 0.0959438, 0.1018856, 0.1105375, 0.1236743, 0.1442939, 0.177709", \
            "0.1090854, 0.1221258, 0.1284917, 0.1375241, 0.1509529, 0.1716169, 0.2049775", \
            "0.1430829, 0.1585341, 0.1657801, 0.1756397, 0.1897216, 0.2108791, 0.2445042", \
            "0.1872848, 0.2059543, 0.2147406, 0.2262632, 0.2418393, 0.2639243, 0.2977415", \
            "0.2427303, 0.2650353, 0.2759823, 0.2903406, 0.3089176, 0.3335985, 0.3687767", \
            "0.3097525, 0.3358301, 0.3494859, 0.3677809, 0.3914554, 0.4216357, 0.4614403" \
          );
        }
        fall_transition (ceslope_delay_7x7_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128524, 0.0212479, 0.026705, 0.0356764, 0.050901, 0.0767652, 0.120655", \
            "0.013888, 0.0218345, 0.0271363, 0.0359824, 0.0510616, 0.0768296, 0.1206761", \
            "0.0182098, 0.0256026, 0.0304611, 0.0386129, 0.0528177, 0.0777793, 0.1209914", \
            "0.0254188, 0.0327595, 0.0371323, 0.0445255, 0.0576902, 0.0814036, 0.1234309", \
            "0.0367401, 0.0446565, 0.0489558, 0.0556368, 0.067135, 0.0884398, 0.1280337", \
            "0.0538142, 0.0628137, 0.0676514, 0.0743798, 0.0849381, 0.1032541, 0.1385415", \
            "0.0797373, 0.0894446, 0.0954848, 0.1037133, 0.1148467, 0.1318222, 0.1622325" \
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
      capacitance : 0.0037491;
      rise_capacitance : 0.0037483;
      fall_capacitance : 0.0037498;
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
            "0.0193707, 0.0276659, 0.0357091, 0.0514695, 0.0825634, 0.1256484, 0.196748, 0.3156986, 0.5138858, 0.8441572", \
            "0.0267113, 0.0358601, 0.0438428, 0.0596333, 0.0908305, 0.1340026, 0.2051725, 0.3241731, 0.5223938, 0.8526865", \
            "0.0318172, 0.0436912, 0.0521927, 0.0679306, 0.099151, 0.142359, 0.2135798, 0.332621, 0.5308704, 0.8611824", \
            "0.0393, 0.055441, 0.0671188, 0.08476, 0.1159244, 0.1591598, 0.2304288, 0.3495231, 0.5478175, 0.8781616", \
            "0.0492753, 0.0718856, 0.0884341, 0.1135053, 0.1495299, 0.1927314, 0.2639986, 0.3831311, 0.5814732, 0.9118594", \
            "0.0618803, 0.0934675, 0.1172023, 0.153668, 0.2062505, 0.2597862, 0.331763, 0.450853, 0.6491872, 0.9795919", \
            "0.0766115, 0.120196, 0.1536476, 0.2061822, 0.2835997, 0.3629381, 0.46129, 0.5870313, 0.7852958, 1.115593", \
            "0.0917098, 0.1511312, 0.1974484, 0.2713137, 0.3828957, 0.4999683, 0.6466987, 0.8301495, 1.057645, 1.388045", \
            "0.1033408, 0.1832892, 0.2464177, 0.3483107, 0.5049898, 0.6730177, 0.8886021, 1.162624, 1.503322, 1.924556" \
          );
        }
        rise_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111235, 0.0219552, 0.0331261, 0.0554993, 0.1002395, 0.1625719, 0.2656701, 0.4383101, 0.7260438, 1.205597", \
            "0.0156309, 0.0236037, 0.0334896, 0.0554985, 0.1002394, 0.1625727, 0.2656707, 0.43831, 0.7260439, 1.205597", \
            "0.0204967, 0.0277409, 0.0361848, 0.0560485, 0.1002433, 0.1625666, 0.26567, 0.4383105, 0.7260439, 1.205597", \
            "0.0281172, 0.0379049, 0.0450788, 0.0614331, 0.1011142, 0.1625747, 0.2656716, 0.4383111, 0.7260437, 1.205597", \
            "0.0403426, 0.0541335, 0.0641783, 0.0796728, 0.1118034, 0.1658394, 0.2656694, 0.4383102, 0.7260438, 1.205597", \
            "0.0594123, 0.0796827, 0.0943832, 0.1165228, 0.1490371, 0.1916592, 0.276705, 0.4387671, 0.726043, 1.205597", \
            "0.0897958, 0.1190127, 0.1407497, 0.1738665, 0.2211111, 0.2696763, 0.3374574, 0.4715332, 0.7313806, 1.205591", \
            "0.1397987, 0.1808971, 0.2121334, 0.2607356, 0.3318427, 0.4039244, 0.4931244, 0.6090921, 0.817897, 1.231385", \
            "0.2252649, 0.2814301, 0.3253661, 0.395077, 0.4991483, 0.6075739, 0.7419717, 0.9088882, 1.11909, 1.443946" \
          );
        }
        cell_fall (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179997, 0.0247043, 0.0311277, 0.043665, 0.0683961, 0.1026739, 0.1592578, 0.253933, 0.4116833, 0.6745736", \
            "0.025308, 0.0332959, 0.0397108, 0.0523109, 0.0771446, 0.111491, 0.1681248, 0.2628346, 0.4206074, 0.6835122", \
            "0.0306244, 0.041012, 0.048466, 0.0610438, 0.0859148, 0.1202977, 0.1769682, 0.2717079, 0.4294997, 0.6924166", \
            "0.0387229, 0.0529532, 0.0631942, 0.07863, 0.1035587, 0.1379689, 0.1946789, 0.2894541, 0.447275, 0.710212", \
            "0.0501007, 0.070329, 0.0849974, 0.1070791, 0.1385919, 0.173245, 0.2299347, 0.3247257, 0.4825703, 0.7455285", \
            "0.0655364, 0.094434, 0.1158226, 0.1483468, 0.1947963, 0.2417112, 0.301125, 0.3957887, 0.5535751, 0.8165125", \
            "0.0858158, 0.1265867, 0.1573906, 0.2051311, 0.2744837, 0.3448071, 0.4312959, 0.5389329, 0.6963662, 0.9590634", \
            "0.1118416, 0.168387, 0.2119221, 0.2805299, 0.3824599, 0.4878319, 0.6184648, 0.7803212, 0.9795263, 1.244964", \
            "0.1447855, 0.2219798, 0.2823665, 0.3788721, 0.5250826, 0.6794629, 0.8746983, 1.119723, 1.421338, 1.791232" \
          );
        }
        fall_transition (ceslope_delay_9x10_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008355, 0.0162593, 0.0245176, 0.0411319, 0.0743581, 0.1206516, 0.1972158, 0.3254358, 0.5391356, 0.8953023", \
            "0.0127013, 0.0181721, 0.0251906, 0.0411233, 0.0743597, 0.120656, 0.1972169, 0.3254345, 0.5391353, 0.895302", \
            "0.0167615, 0.0223558, 0.0281034, 0.0421233, 0.0743605, 0.1206389, 0.1972151, 0.3254351, 0.539136, 0.895302", \
            "0.0238211, 0.0315124, 0.037197, 0.0480713, 0.0760314, 0.1206543, 0.1972167, 0.325435, 0.5391352, 0.895302", \
            "0.0354836, 0.0465867, 0.0544651, 0.0665215, 0.0880377, 0.1257468, 0.1974138, 0.3254351, 0.5391361, 0.8953021", \
            "0.054211, 0.0710275, 0.0828454, 0.1003285, 0.1254259, 0.154106, 0.2123414, 0.3276943, 0.5391357, 0.8953014", \
            "0.0844553, 0.1097132, 0.1277603, 0.1545968, 0.1919913, 0.2296918, 0.2778867, 0.367472, 0.5503194, 0.8953001", \
            "0.1344979, 0.1715367, 0.1985352, 0.2394409, 0.2972924, 0.3546024, 0.4243383, 0.512432, 0.6492535, 0.9359672", \
            "0.2203725, 0.2727707, 0.312286, 0.3732259, 0.4612152, 0.5501588, 0.6578767, 0.7891769, 0.9513752, 1.170632" \
          );
        }
      }
    }
  }
}

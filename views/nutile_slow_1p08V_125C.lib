library (nutile_slow_1p08V_125C) {
  comment : "nutile: ngspice on Magic-extracted layouts, mos_ss res_wcs";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (nutile_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : nutile_slow_1p08V_125C;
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
  cell (nutile_inv_1) {
    area : 7.2576;
    cell_leakage_power : 239.7;
    leakage_power () {
      value : 108.75;
      when : "!A";
    }
    leakage_power () {
      value : 370.65;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032875, 0.15698, 0.24224, 0.3831, 0.61889, 1.0118, 1.666", \
            "0.064566, 0.19205, 0.27757, 0.41864, 0.65458, 1.0476, 1.702", \
            "0.085407, 0.2273, 0.31288, 0.45405, 0.69008, 1.0832, 1.7377", \
            "0.11365, 0.29871, 0.38421, 0.52538, 0.76148, 1.1546, 1.8093", \
            "0.14943, 0.42693, 0.52776, 0.66899, 0.90498, 1.2981, 1.9529", \
            "0.19252, 0.60669, 0.76066, 0.94914, 1.1927, 1.5856, 2.2403", \
            "0.24147, 0.84405, 1.0793, 1.3686, 1.7247, 2.1616, 2.8162" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024497, 0.19938, 0.3212, 0.52265, 0.85998, 1.4222, 2.3592", \
            "0.037649, 0.19941, 0.32121, 0.52266, 0.85999, 1.4222, 2.3592", \
            "0.055489, 0.19968, 0.32121, 0.52267, 0.85998, 1.4222, 2.3592", \
            "0.084344, 0.21619, 0.32456, 0.52266, 0.85999, 1.4222, 2.3592", \
            "0.12943, 0.28589, 0.36973, 0.5385, 0.86001, 1.4222, 2.3592", \
            "0.19896, 0.43728, 0.52327, 0.65056, 0.91426, 1.4279, 2.3592", \
            "0.3104, 0.67668, 0.8066, 0.966, 1.1762, 1.5823, 2.3969" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028763, 0.12639, 0.19352, 0.30445, 0.49013, 0.79958, 1.3153", \
            "0.059802, 0.16254, 0.22985, 0.34092, 0.5267, 0.83621, 1.352", \
            "0.08014, 0.19878, 0.26612, 0.37724, 0.56307, 0.87261, 1.3884", \
            "0.10863, 0.27216, 0.33935, 0.45039, 0.63621, 0.94577, 1.4616", \
            "0.14622, 0.3942, 0.48353, 0.59783, 0.7833, 1.0927, 1.6084", \
            "0.19381, 0.56778, 0.70485, 0.87211, 1.0789, 1.3873, 1.9024", \
            "0.25198, 0.80422, 1.0151, 1.2731, 1.5896, 1.9753, 2.4928" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018043, 0.1476, 0.23784, 0.38709, 0.637, 1.0535, 1.7477", \
            "0.031772, 0.14761, 0.23786, 0.38711, 0.63701, 1.0535, 1.7477", \
            "0.047975, 0.14924, 0.23787, 0.3871, 0.63701, 1.0535, 1.7477", \
            "0.07529, 0.17051, 0.24539, 0.38713, 0.63701, 1.0535, 1.7477", \
            "0.11912, 0.24539, 0.29929, 0.41347, 0.64004, 1.0535, 1.7477", \
            "0.18848, 0.38581, 0.45397, 0.5417, 0.71512, 1.0725, 1.7477", \
            "0.30057, 0.61288, 0.71825, 0.84554, 1.0056, 1.2648, 1.8223" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0034911, 0.0036947, 0.0037084, 0.003717, 0.0037224, 0.0037256, 0.0037104", \
            "0.0033312, 0.003583, 0.00363, 0.0036647, 0.0036889, 0.0037036, 0.0037018", \
            "0.0033425, 0.0035215, 0.0035787, 0.0036268, 0.003663, 0.0036871, 0.0036958", \
            "0.0034372, 0.0034739, 0.0035228, 0.0035758, 0.003623, 0.0036597, 0.0036832", \
            "0.0037215, 0.00352, 0.0035233, 0.0035486, 0.0035872, 0.0036277, 0.0036655", \
            "0.0044221, 0.0038232, 0.0037291, 0.0036658, 0.0036377, 0.0036393, 0.0036614", \
            "0.0060215, 0.0047475, 0.0044709, 0.004222, 0.0040182, 0.0038745, 0.0037893" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0003222, -0.00013873, -0.00012773, -0.00012078, -0.00011649, -0.00011396, -0.00011267", \
            "-0.00051665, -0.00023272, -0.00019109, -0.00016189, -0.0001424, -0.00012996, -0.00012244", \
            "-0.00051899, -0.00029184, -0.00023669, -0.00019405, -0.00016372, -0.00014356, -0.00013092", \
            "-0.00042415, -0.00034527, -0.00028994, -0.0002379, -0.00019572, -0.00016526, -0.000145", \
            "-0.00012583, -0.0003084, -0.0002933, -0.00026043, -0.00022159, -0.00018689, -0.00016064", \
            "0.00060603, 6.5546e-06, -8.3845e-05, -0.00013919, -0.00016069, -0.00015951, -0.00014917", \
            "0.0022498, 0.00099447, 0.00070686, 0.00045065, 0.00024533, 0.00010203, 1.2606e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0032491;
      rise_capacitance : 0.0032492;
      rise_capacitance_range (0.0032483, 0.0032499);
      fall_capacitance : 0.0032491;
      fall_capacitance_range (0.0032403, 0.0032517);
    }
  }
  cell (nutile_inv_2) {
    area : 10.886;
    cell_leakage_power : 479.4;
    leakage_power () {
      value : 217.5;
      when : "!A";
    }
    leakage_power () {
      value : 741.31;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.032379, 0.15989, 0.24518, 0.38606, 0.62186, 1.0148, 1.669", \
            "0.063429, 0.19478, 0.28038, 0.42152, 0.65749, 1.0505, 1.7049", \
            "0.083255, 0.22992, 0.31559, 0.45685, 0.69295, 1.0861, 1.7406", \
            "0.10983, 0.30119, 0.38679, 0.52807, 0.76426, 1.1575, 1.8122", \
            "0.14322, 0.42994, 0.53028, 0.67155, 0.90764, 1.3009, 1.9558", \
            "0.18308, 0.61066, 0.76393, 0.95186, 1.1952, 1.5882, 2.243", \
            "0.22773, 0.84937, 1.0836, 1.3722, 1.7276, 2.1641, 2.8187" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.022213, 0.201, 0.32281, 0.52427, 0.86159, 1.4238, 2.3608", \
            "0.035923, 0.20102, 0.32282, 0.52428, 0.8616, 1.4238, 2.3608", \
            "0.052939, 0.20115, 0.32282, 0.52428, 0.8616, 1.4238, 2.3608", \
            "0.080905, 0.21714, 0.3259, 0.52428, 0.8616, 1.4238, 2.3608", \
            "0.12432, 0.28627, 0.37047, 0.53967, 0.8616, 1.4238, 2.3608", \
            "0.1915, 0.43801, 0.52369, 0.65113, 0.91527, 1.4294, 2.3608", \
            "0.29998, 0.67823, 0.80754, 0.96653, 1.1766, 1.5832, 2.3982" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.028448, 0.12873, 0.19587, 0.30681, 0.49251, 0.80195, 1.3177", \
            "0.058727, 0.16476, 0.23212, 0.34323, 0.52904, 0.83856, 1.3543", \
            "0.078171, 0.2009, 0.26832, 0.3795, 0.56538, 0.87495, 1.3907", \
            "0.10513, 0.27423, 0.34145, 0.45257, 0.63847, 0.94807, 1.4639", \
            "0.14051, 0.39683, 0.48573, 0.5999, 0.78546, 1.0949, 1.6107", \
            "0.18499, 0.57127, 0.70771, 0.87449, 1.0809, 1.3894, 1.9046", \
            "0.23899, 0.80895, 1.0189, 1.2762, 1.5921, 1.9774, 2.4949" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.016351, 0.1488, 0.23904, 0.38829, 0.6382, 1.0547, 1.7489", \
            "0.03, 0.14883, 0.23906, 0.3883, 0.63821, 1.0547, 1.7489", \
            "0.045767, 0.15019, 0.23905, 0.3883, 0.63821, 1.0547, 1.7489", \
            "0.072207, 0.17097, 0.24622, 0.3883, 0.63821, 1.0547, 1.7489", \
            "0.11461, 0.24549, 0.29956, 0.41412, 0.64108, 1.0547, 1.7489", \
            "0.1818, 0.38622, 0.45409, 0.54178, 0.71562, 1.0734, 1.7489", \
            "0.29088, 0.61395, 0.7188, 0.84576, 1.0056, 1.2651, 1.8231" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0078268, 0.0083791, 0.0084117, 0.008433, 0.008446, 0.0084538, 0.0084197", \
            "0.0074826, 0.0081181, 0.0082307, 0.0083142, 0.0083715, 0.0084085, 0.0084018", \
            "0.007503, 0.0079669, 0.0081053, 0.0082212, 0.0083088, 0.0083679, 0.0083863", \
            "0.0076974, 0.0078368, 0.0079605, 0.0080915, 0.0082082, 0.008299, 0.0083526", \
            "0.008282, 0.0078994, 0.007928, 0.0080048, 0.0081086, 0.0082127, 0.0083036", \
            "0.0097096, 0.0084817, 0.0083097, 0.0082041, 0.0081728, 0.0082034, 0.0082703", \
            "0.012948, 0.01031, 0.0097701, 0.0092881, 0.0089004, 0.0086378, 0.0084938" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00088678, -0.00038704, -0.00036098, -0.00034457, -0.00033446, -0.00032845, -0.00032529", \
            "-0.001324, -0.00061064, -0.00051177, -0.00044236, -0.000396, -0.00036639, -0.00034844", \
            "-0.0013307, -0.00075477, -0.00062251, -0.00052031, -0.0004476, -0.0003993, -0.00036895", \
            "-0.001135, -0.00089654, -0.00075902, -0.00063102, -0.00052776, -0.0004534, -0.00040395", \
            "-0.00052464, -0.0008592, -0.00080304, -0.00070938, -0.00060571, -0.00051538, -0.00044774", \
            "0.00096245, -0.00025936, -0.00041999, -0.00050557, -0.00052002, -0.00049006, -0.00044638", \
            "0.0042847, 0.0016932, 0.0011335, 0.00064002, 0.00025336, -5.037e-06, -0.0001552" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0071655;
      rise_capacitance : 0.0071677;
      rise_capacitance_range (0.0071656, 0.0071728);
      fall_capacitance : 0.0071633;
      fall_capacitance_range (0.0071311, 0.0071694);
    }
  }
  cell (nutile_inv_4) {
    area : 18.144;
    cell_leakage_power : 958.57;
    leakage_power () {
      value : 434.54;
      when : "!A";
    }
    leakage_power () {
      value : 1482.6;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.028726, 0.15806, 0.24335, 0.38424, 0.62004, 1.013, 1.6672", \
            "0.057884, 0.19294, 0.27855, 0.4197, 0.65567, 1.0487, 1.7031", \
            "0.075175, 0.22808, 0.31377, 0.45503, 0.69113, 1.0843, 1.7388", \
            "0.097984, 0.29938, 0.38497, 0.52626, 0.76244, 1.1557, 1.8104", \
            "0.12613, 0.42745, 0.52842, 0.66974, 0.90583, 1.2991, 1.954", \
            "0.15922, 0.60687, 0.76111, 0.94976, 1.1934, 1.5864, 2.2412", \
            "0.19512, 0.84364, 1.0793, 1.369, 1.7253, 2.1623, 2.8169" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.017778, 0.19851, 0.32032, 0.52178, 0.8591, 1.4213, 2.3583", \
            "0.03297, 0.19854, 0.32034, 0.52179, 0.85911, 1.4213, 2.3583", \
            "0.048683, 0.19872, 0.32034, 0.52179, 0.85911, 1.4213, 2.3583", \
            "0.074461, 0.2151, 0.32355, 0.52178, 0.85911, 1.4213, 2.3583", \
            "0.11427, 0.28483, 0.36861, 0.53745, 0.85912, 1.4213, 2.3583", \
            "0.17656, 0.43607, 0.5222, 0.64944, 0.91318, 1.427, 2.3583", \
            "0.27883, 0.67522, 0.80533, 0.96487, 1.1751, 1.5812, 2.3959" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.025597, 0.12732, 0.19447, 0.30541, 0.4911, 0.80055, 1.3163", \
            "0.05387, 0.16334, 0.23072, 0.34183, 0.52764, 0.83716, 1.3529", \
            "0.071101, 0.1995, 0.26691, 0.3781, 0.56397, 0.87355, 1.3893", \
            "0.094665, 0.27279, 0.34005, 0.45117, 0.63706, 0.94667, 1.4625", \
            "0.12516, 0.39467, 0.48413, 0.59851, 0.78406, 1.0935, 1.6093", \
            "0.16306, 0.56797, 0.70526, 0.87267, 1.0795, 1.388, 1.9032", \
            "0.20847, 0.80392, 1.0151, 1.2734, 1.5901, 1.9759, 2.4935" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.013064, 0.14695, 0.23719, 0.38644, 0.63635, 1.0529, 1.7471", \
            "0.027653, 0.14696, 0.23721, 0.38645, 0.63635, 1.0529, 1.7471", \
            "0.042273, 0.14847, 0.23721, 0.38645, 0.63636, 1.0529, 1.7471", \
            "0.066705, 0.16956, 0.24458, 0.38646, 0.63635, 1.0529, 1.7471", \
            "0.10585, 0.24438, 0.29831, 0.41259, 0.63931, 1.0529, 1.7471", \
            "0.16823, 0.3846, 0.45289, 0.54071, 0.71418, 1.0717, 1.7471", \
            "0.27081, 0.61139, 0.71696, 0.8444, 1.0046, 1.2638, 1.8215" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.013758, 0.015064, 0.01513, 0.015174, 0.0152, 0.015215, 0.015164", \
            "0.013204, 0.014525, 0.014753, 0.014921, 0.015035, 0.01511, 0.015111", \
            "0.013284, 0.014224, 0.014503, 0.014736, 0.014911, 0.015031, 0.015075", \
            "0.01374, 0.01397, 0.014217, 0.014481, 0.014714, 0.014895, 0.015011", \
            "0.014993, 0.014098, 0.014153, 0.014304, 0.014512, 0.01472, 0.014912", \
            "0.017985, 0.015276, 0.014926, 0.014709, 0.014646, 0.014705, 0.014846", \
            "0.024651, 0.018953, 0.01786, 0.016886, 0.016105, 0.015577, 0.015285" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.0017974, -0.00059102, -0.00053813, -0.00050509, -0.00048481, -0.00047278, -0.00046642", \
            "-0.0025536, -0.001041, -0.0008406, -0.00070074, -0.00060766, -0.00054849, -0.00051266", \
            "-0.0025033, -0.0013294, -0.0010621, -0.00085647, -0.0007106, -0.00061408, -0.00055351", \
            "-0.0020435, -0.0016105, -0.0013341, -0.0010772, -0.00087038, -0.00072185, -0.00062318", \
            "-0.00073554, -0.0015284, -0.0014184, -0.001232, -0.001025, -0.00084496, -0.0007102", \
            "0.0023587, -0.00031546, -0.00064399, -0.00081949, -0.00085084, -0.00079256, -0.00070634", \
            "0.0091613, 0.0036111, 0.0024775, 0.001481, 0.00070158, 0.00018095, -0.00012177" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.014207;
      rise_capacitance : 0.014209;
      rise_capacitance_range (0.014204, 0.014224);
      fall_capacitance : 0.014205;
      fall_capacitance_range (0.014166, 0.014215);
    }
  }
  cell (nutile_nand2_1) {
    area : 10.886;
    cell_leakage_power : 270.95;
    leakage_power () {
      value : 46.654;
      when : "!A&!B";
    }
    leakage_power () {
      value : 155.41;
      when : "!A&B";
    }
    leakage_power () {
      value : 140.43;
      when : "A&!B";
    }
    leakage_power () {
      value : 741.31;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045449, 0.17011, 0.25545, 0.39637, 0.63219, 1.0251, 1.6793", \
            "0.079111, 0.20474, 0.29052, 0.43179, 0.66787, 1.061, 1.7153", \
            "0.1057, 0.2396, 0.32552, 0.46698, 0.70322, 1.0965, 1.7509", \
            "0.14333, 0.31055, 0.3964, 0.53795, 0.77436, 1.1678, 1.8225", \
            "0.19371, 0.44218, 0.53974, 0.68114, 0.91749, 1.311, 1.9659", \
            "0.25945, 0.63007, 0.77847, 0.96281, 1.2049, 1.5981, 2.2531", \
            "0.34507, 0.8834, 1.1087, 1.3904, 1.7408, 2.1743, 2.8289" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03768, 0.21257, 0.33438, 0.53584, 0.87317, 1.4354, 2.3724", \
            "0.044945, 0.2126, 0.3344, 0.53586, 0.87316, 1.4354, 2.3724", \
            "0.064689, 0.2126, 0.3344, 0.53585, 0.87316, 1.4354, 2.3724", \
            "0.097925, 0.2263, 0.33662, 0.53585, 0.87316, 1.4354, 2.3724", \
            "0.15015, 0.29231, 0.37862, 0.54967, 0.87316, 1.4354, 2.3724", \
            "0.22993, 0.44469, 0.52902, 0.658, 0.92439, 1.4403, 2.3724", \
            "0.35509, 0.68476, 0.81222, 0.97048, 1.1815, 1.5911, 2.4084" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048717, 0.18134, 0.27267, 0.42359, 0.6762, 1.0971, 1.7987", \
            "0.078265, 0.21209, 0.30375, 0.45492, 0.70769, 1.1288, 1.8304", \
            "0.10134, 0.24324, 0.33498, 0.48626, 0.73914, 1.1603, 1.8619", \
            "0.1334, 0.30689, 0.39837, 0.54958, 0.80249, 1.2237, 1.9254", \
            "0.1746, 0.42338, 0.52736, 0.67783, 0.93025, 1.3512, 2.0528", \
            "0.22391, 0.58565, 0.73649, 0.92956, 1.1883, 1.6077, 2.3085", \
            "0.27786, 0.79712, 1.0189, 1.3019, 1.6638, 2.1266, 2.8236" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038151, 0.21132, 0.33186, 0.53122, 0.86502, 1.4213, 2.3486", \
            "0.045039, 0.21135, 0.33187, 0.53123, 0.86502, 1.4213, 2.3486", \
            "0.063073, 0.21132, 0.33188, 0.53122, 0.86503, 1.4213, 2.3486", \
            "0.093625, 0.2253, 0.3345, 0.53123, 0.86503, 1.4214, 2.3486", \
            "0.14342, 0.29029, 0.37619, 0.54587, 0.86506, 1.4213, 2.3486", \
            "0.22192, 0.43233, 0.52138, 0.65303, 0.91744, 1.4276, 2.3486", \
            "0.3475, 0.66092, 0.78698, 0.94989, 1.1719, 1.5783, 2.3878" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054403, 0.17923, 0.26475, 0.40586, 0.64185, 1.0349, 1.6892", \
            "0.088498, 0.2142, 0.29996, 0.44126, 0.67739, 1.0706, 1.7249", \
            "0.12028, 0.24942, 0.33527, 0.47667, 0.71288, 1.1061, 1.7606", \
            "0.16646, 0.32077, 0.40658, 0.54801, 0.78429, 1.1776, 1.8323", \
            "0.22974, 0.456, 0.55033, 0.69167, 0.92785, 1.3211, 1.976", \
            "0.31313, 0.65232, 0.79528, 0.97524, 1.2158, 1.6087, 2.2635", \
            "0.42224, 0.91852, 1.1356, 1.4104, 1.7555, 2.1855, 2.8398" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046503, 0.22215, 0.34419, 0.5459, 0.88351, 1.446, 2.3833", \
            "0.050222, 0.22215, 0.34419, 0.5459, 0.88351, 1.446, 2.3833", \
            "0.06642, 0.22217, 0.34419, 0.54591, 0.88351, 1.446, 2.3833", \
            "0.1003, 0.23372, 0.34585, 0.54591, 0.88351, 1.446, 2.3833", \
            "0.1543, 0.29571, 0.38503, 0.55841, 0.88352, 1.446, 2.3833", \
            "0.23644, 0.44724, 0.53145, 0.66334, 0.9326, 1.4505, 2.3833", \
            "0.36044, 0.6886, 0.81532, 0.97328, 1.1857, 1.5986, 2.4183" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057098, 0.18899, 0.28027, 0.43116, 0.68374, 1.1047, 1.8062", \
            "0.088904, 0.22196, 0.31347, 0.46452, 0.71722, 1.1382, 1.8398", \
            "0.11469, 0.25216, 0.34383, 0.49502, 0.74783, 1.1689, 1.8705", \
            "0.15249, 0.31229, 0.40422, 0.55566, 0.80866, 1.2299, 1.9316", \
            "0.2019, 0.42272, 0.52458, 0.6768, 0.93023, 1.3518, 2.0537", \
            "0.25885, 0.58785, 0.72586, 0.91064, 1.1725, 1.5949, 2.2974", \
            "0.32266, 0.8149, 1.0176, 1.2763, 1.6167, 2.0795, 2.784" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038152, 0.21131, 0.33186, 0.53122, 0.86502, 1.4213, 2.3486", \
            "0.040208, 0.21135, 0.33187, 0.53123, 0.86502, 1.4213, 2.3486", \
            "0.050507, 0.21134, 0.33187, 0.53123, 0.86502, 1.4213, 2.3486", \
            "0.072609, 0.21952, 0.33338, 0.53122, 0.86503, 1.4213, 2.3486", \
            "0.11562, 0.26417, 0.36144, 0.54123, 0.8651, 1.4213, 2.3486", \
            "0.19278, 0.37326, 0.46738, 0.61761, 0.90268, 1.4266, 2.3486", \
            "0.31954, 0.56861, 0.68105, 0.84233, 1.0903, 1.5365, 2.3794" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00498, 0.0052397, 0.0052612, 0.0052753, 0.005284, 0.0052902, 0.0052914", \
            "0.0046767, 0.0050761, 0.0051522, 0.0052088, 0.0052483, 0.0052739, 0.0052917", \
            "0.0046462, 0.004968, 0.0050647, 0.0051455, 0.0052061, 0.0052477, 0.0052814", \
            "0.0047146, 0.0048628, 0.0049556, 0.0050516, 0.0051358, 0.005199, 0.0052554", \
            "0.0049976, 0.0048723, 0.0049073, 0.0049736, 0.0050557, 0.005134, 0.0052158", \
            "0.0057397, 0.0052026, 0.0051152, 0.005069, 0.0050713, 0.0051106, 0.0051823", \
            "0.0074831, 0.0062729, 0.0059766, 0.0057071, 0.0054913, 0.0053534, 0.0052935" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00061201, 0.00076862, 0.00078147, 0.00078981, 0.00079499, 0.00079799, 0.00079921", \
            "0.0003472, 0.00065398, 0.0007029, 0.00073822, 0.00076223, 0.00077765, 0.00078678", \
            "0.00031052, 0.00058034, 0.00064588, 0.0006977, 0.0007352, 0.00076031, 0.00077594", \
            "0.00037804, 0.00051023, 0.00057796, 0.00064203, 0.00069452, 0.00073269, 0.00075804", \
            "0.00067158, 0.00054218, 0.00056643, 0.00060992, 0.00065972, 0.00070397, 0.00073735", \
            "0.0014457, 0.00089746, 0.00080435, 0.00074772, 0.00072805, 0.00073349, 0.0007487", \
            "0.0032458, 0.0020349, 0.0017244, 0.0014409, 0.0012092, 0.0010453, 0.00094215" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0067239, 0.0068029, 0.0068093, 0.0068127, 0.0068131, 0.00681, 0.0067976", \
            "0.0064767, 0.006679, 0.0067165, 0.0067437, 0.0067612, 0.0067689, 0.0067675", \
            "0.0064363, 0.0066145, 0.0066646, 0.0067056, 0.0067353, 0.0067516, 0.0067611", \
            "0.0064819, 0.0065587, 0.0066066, 0.0066554, 0.0066962, 0.0067243, 0.0067486", \
            "0.0067242, 0.0066038, 0.0066098, 0.0066339, 0.0066678, 0.006699, 0.006737", \
            "0.0073935, 0.0069473, 0.0068509, 0.006781, 0.0067439, 0.0067327, 0.0067507", \
            "0.0089858, 0.0080176, 0.0077301, 0.0074556, 0.0072197, 0.0070426, 0.0069308" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00069189, 0.00078221, 0.00079009, 0.00079516, 0.00079825, 0.00079998, 0.00080043", \
            "0.00048951, 0.00070493, 0.00073725, 0.00076048, 0.00077625, 0.00078637, 0.00079213", \
            "0.00042628, 0.00064801, 0.00069455, 0.00073069, 0.00075658, 0.00077383, 0.00078431", \
            "0.00039327, 0.00057453, 0.00063156, 0.00068232, 0.00072248, 0.00075111, 0.00076972", \
            "0.00046384, 0.00053336, 0.00057869, 0.00063023, 0.00067948, 0.00071958, 0.00074835", \
            "0.0008713, 0.00067101, 0.00065658, 0.00066143, 0.0006827, 0.00071135, 0.00073823", \
            "0.0022192, 0.0013845, 0.0012092, 0.0010618, 0.00095096, 0.00087968, 0.00084006" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0039602;
      rise_capacitance : 0.0039603;
      rise_capacitance_range (0.0039595, 0.003961);
      fall_capacitance : 0.0039601;
      fall_capacitance_range (0.0039575, 0.0039613);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0037892;
      rise_capacitance : 0.0038185;
      rise_capacitance_range (0.0038164, 0.0038191);
      fall_capacitance : 0.0037599;
      fall_capacitance_range (0.0037534, 0.0037638);
    }
  }
  cell (nutile_nor2_1) {
    area : 10.886;
    cell_leakage_power : 317.69;
    leakage_power () {
      value : 217.5;
      when : "!A&!B";
    }
    leakage_power () {
      value : 488.68;
      when : "!A&B";
    }
    leakage_power () {
      value : 375.41;
      when : "A&!B";
    }
    leakage_power () {
      value : 189.18;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.078942, 0.33881, 0.51756, 0.81287, 1.3071, 2.1307, 3.5033", \
            "0.10504, 0.36642, 0.54586, 0.84172, 1.3364, 2.1603, 3.533", \
            "0.13391, 0.39519, 0.57485, 0.87099, 1.3659, 2.19, 3.5629", \
            "0.17474, 0.45473, 0.63417, 0.9304, 1.4256, 2.2499, 3.623", \
            "0.22874, 0.57744, 0.75574, 1.0512, 1.5461, 2.3705, 3.7438", \
            "0.29771, 0.79128, 1.0016, 1.2969, 1.79, 2.6133, 3.9861", \
            "0.38594, 1.0773, 1.3789, 1.7688, 2.2848, 3.1043, 4.4744" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072984, 0.42528, 0.67052, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.074593, 0.42529, 0.67053, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.089124, 0.42529, 0.67053, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.12525, 0.42575, 0.67053, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.18015, 0.46, 0.67901, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.26339, 0.59701, 0.77389, 1.1151, 1.7566, 2.887, 4.7734", \
            "0.39201, 0.86202, 1.0638, 1.3482, 1.8841, 2.9094, 4.7734" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036682, 0.13419, 0.20133, 0.31226, 0.49795, 0.80739, 1.3231", \
            "0.070575, 0.17053, 0.23787, 0.34895, 0.53474, 0.84425, 1.36", \
            "0.095039, 0.2067, 0.27412, 0.38528, 0.57113, 0.88068, 1.3965", \
            "0.12976, 0.27992, 0.34723, 0.45838, 0.64426, 0.95385, 1.4697", \
            "0.17602, 0.40505, 0.49213, 0.60562, 0.79124, 1.1007, 1.6165", \
            "0.23383, 0.58272, 0.71671, 0.8815, 1.0865, 1.3951, 1.9104", \
            "0.30125, 0.8237, 1.0307, 1.2856, 1.5995, 1.9832, 2.5005" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025868, 0.15544, 0.24568, 0.39493, 0.64484, 1.0614, 1.7556", \
            "0.035194, 0.15547, 0.2457, 0.39494, 0.64484, 1.0614, 1.7555", \
            "0.053409, 0.15634, 0.24569, 0.39494, 0.64484, 1.0613, 1.7555", \
            "0.08436, 0.17537, 0.25187, 0.39494, 0.64484, 1.0614, 1.7555", \
            "0.1353, 0.24843, 0.30324, 0.41924, 0.64733, 1.0613, 1.7555", \
            "0.21693, 0.39186, 0.45784, 0.54489, 0.72021, 1.0793, 1.7555", \
            "0.34782, 0.62636, 0.72707, 0.85103, 1.0089, 1.2693, 1.8286" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.089542, 0.3479, 0.52653, 0.82175, 1.3159, 2.1395, 3.5121", \
            "0.11944, 0.37933, 0.55843, 0.85403, 1.3485, 2.1722, 3.5449", \
            "0.14676, 0.40665, 0.58597, 0.8818, 1.3765, 2.2004, 3.5731", \
            "0.18723, 0.46029, 0.63975, 0.93583, 1.4308, 2.2549, 3.6279", \
            "0.24206, 0.56751, 0.74724, 1.0436, 1.5388, 2.3633, 3.7365", \
            "0.30758, 0.7515, 0.95785, 1.2585, 1.7543, 2.5792, 3.9528", \
            "0.39162, 1.016, 1.2901, 1.6615, 2.1864, 3.0125, 4.3867" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072972, 0.42528, 0.67052, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.073176, 0.42528, 0.67052, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.079858, 0.42528, 0.67051, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.10359, 0.42557, 0.67051, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.14919, 0.44899, 0.67735, 1.0761, 1.7552, 2.887, 4.7734", \
            "0.23244, 0.54753, 0.74487, 1.1067, 1.758, 2.887, 4.7734", \
            "0.36309, 0.75364, 0.95885, 1.2765, 1.8542, 2.9098, 4.7734" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041532, 0.14022, 0.20763, 0.31881, 0.5047, 0.81431, 1.3301", \
            "0.077127, 0.17642, 0.24393, 0.35518, 0.54112, 0.85076, 1.3666", \
            "0.10587, 0.21274, 0.28028, 0.39155, 0.57752, 0.88718, 1.403", \
            "0.14789, 0.28617, 0.3536, 0.46481, 0.65074, 0.96039, 1.4763", \
            "0.20564, 0.41525, 0.49965, 0.6123, 0.79792, 1.1074, 1.6231", \
            "0.28081, 0.59998, 0.72943, 0.8907, 1.0935, 1.402, 1.9172", \
            "0.37414, 0.85249, 1.0521, 1.3011, 1.6106, 1.991, 2.5076" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032208, 0.16211, 0.25249, 0.4019, 0.652, 1.0687, 1.7631", \
            "0.03845, 0.16212, 0.2525, 0.40191, 0.652, 1.0687, 1.7631", \
            "0.055765, 0.16278, 0.25251, 0.40191, 0.65201, 1.0687, 1.7631", \
            "0.086844, 0.18025, 0.25804, 0.40193, 0.652, 1.0687, 1.7631", \
            "0.13854, 0.25078, 0.30739, 0.42506, 0.65428, 1.0687, 1.7631", \
            "0.22108, 0.39421, 0.46028, 0.54817, 0.72564, 1.0861, 1.7631", \
            "0.35048, 0.62853, 0.72939, 0.85356, 1.0116, 1.2743, 1.8352" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0051969, 0.0053765, 0.0053918, 0.0054017, 0.0054083, 0.0054117, 0.005414", \
            "0.0049675, 0.0052481, 0.0053013, 0.0053414, 0.0053694, 0.0053879, 0.0053996", \
            "0.0049411, 0.0051697, 0.0052366, 0.0052932, 0.0053359, 0.0053662, 0.0053856", \
            "0.0049925, 0.0050977, 0.0051605, 0.0052264, 0.005285, 0.0053305, 0.0053625", \
            "0.0052069, 0.0051083, 0.0051298, 0.0051728, 0.0052276, 0.0052828, 0.0053271", \
            "0.0057776, 0.0053544, 0.0052859, 0.0052469, 0.0052427, 0.0052653, 0.005264", \
            "0.0071356, 0.0061606, 0.0059294, 0.0057203, 0.005553, 0.0054436, 0.0053649" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-8.9919e-05, 7.0603e-05, 8.1527e-05, 8.8462e-05, 9.2749e-05, 9.5295e-05, 9.6728e-05", \
            "-0.0003442, 5.5585e-06, 4.9545e-05, 7.9833e-05, 9.9843e-05, 0.00011249, 0.00012021", \
            "-0.0004079, -6.0921e-05, 2.6557e-06, 4.9437e-05, 8.1693e-05, 0.00010266, 0.00011576", \
            "-0.00038509, -0.00014379, -6.557e-05, -3.9166e-07, 4.8438e-05, 8.1916e-05, 0.00010359", \
            "-0.00016775, -0.00017292, -0.0001141, -4.8929e-05, 9.6123e-06, 5.4591e-05, 8.5858e-05", \
            "0.00044805, 3.9054e-05, 4.2591e-06, 4.4364e-06, 2.7675e-05, 5.7847e-05, 8.4435e-05", \
            "0.0019007, 0.00088254, 0.00065235, 0.00046366, 0.00033032, 0.00024935, 0.00020387" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0063086, 0.006414, 0.0064234, 0.0064295, 0.0064334, 0.006435, 0.0064358", \
            "0.0061345, 0.0063285, 0.0063637, 0.00639, 0.0064086, 0.0064198, 0.0064271", \
            "0.0060866, 0.00627, 0.0063165, 0.0063553, 0.0063847, 0.0064046, 0.006417", \
            "0.0060581, 0.0062015, 0.0062521, 0.0063021, 0.0063447, 0.0063776, 0.0063982", \
            "0.0060944, 0.0061559, 0.0061937, 0.0062406, 0.0062905, 0.0063352, 0.0063693", \
            "0.006384, 0.0062161, 0.0062089, 0.0062181, 0.006244, 0.0062794, 0.0062793", \
            "0.0074781, 0.0067298, 0.0065917, 0.0064809, 0.006403, 0.0063622, 0.0063283" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00048191, 0.00051882, 0.00052178, 0.00052369, 0.00052479, 0.00052508, 0.0005246", \
            "0.00027725, 0.00043332, 0.0004537, 0.00046791, 0.00047724, 0.00048289, 0.00048588", \
            "0.00021825, 0.00039046, 0.0004217, 0.00044487, 0.00046083, 0.00047097, 0.00047688", \
            "0.00022896, 0.00034694, 0.000385, 0.00041684, 0.00044068, 0.00045683, 0.00046687", \
            "0.00041936, 0.00036389, 0.00038316, 0.00040759, 0.00043064, 0.00044852, 0.00046065", \
            "0.00097317, 0.00059448, 0.00053306, 0.00049516, 0.00047603, 0.00046764, 0.00046339", \
            "0.0023481, 0.0014664, 0.0012258, 0.0010113, 0.00083918, 0.00071342, 0.00062552" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0035588;
      rise_capacitance : 0.0035588;
      rise_capacitance_range (0.003557, 0.0035595);
      fall_capacitance : 0.0035587;
      fall_capacitance_range (0.003544, 0.0035615);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0033945;
      rise_capacitance : 0.0033944;
      rise_capacitance_range (0.0033873, 0.0033972);
      fall_capacitance : 0.0033946;
      fall_capacitance_range (0.0033794, 0.0033996);
    }
  }
  cell (nutile_clkbuf_2) {
    area : 14.515;
    cell_leakage_power : 633.93;
    leakage_power () {
      value : 810.18;
      when : "!A";
    }
    leakage_power () {
      value : 457.67;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.1127, 0.25009, 0.33578, 0.47692, 0.71287, 1.1059, 1.7608", \
            "0.14849, 0.28565, 0.37142, 0.51262, 0.74861, 1.1416, 1.7965", \
            "0.18482, 0.32175, 0.40758, 0.54887, 0.78493, 1.178, 1.833", \
            "0.25135, 0.38978, 0.47556, 0.61686, 0.85299, 1.2461, 1.9011", \
            "0.34879, 0.49702, 0.58236, 0.7231, 0.95891, 1.3519, 2.0068", \
            "0.48245, 0.65168, 0.73667, 0.87691, 1.1121, 1.5041, 2.1584", \
            "0.66008, 0.86776, 0.95411, 1.0932, 1.327, 1.7183, 2.3715" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.03422, 0.20469, 0.32599, 0.52728, 0.86454, 1.4267, 2.3637", \
            "0.034476, 0.20472, 0.32601, 0.52729, 0.86454, 1.4267, 2.3637", \
            "0.034624, 0.20472, 0.326, 0.52728, 0.86454, 1.4267, 2.3637", \
            "0.04201, 0.20499, 0.32605, 0.52729, 0.86454, 1.4267, 2.3637", \
            "0.058977, 0.20915, 0.3277, 0.52778, 0.86455, 1.4267, 2.3637", \
            "0.086184, 0.22208, 0.33499, 0.53159, 0.86654, 1.4274, 2.3637", \
            "0.12736, 0.25432, 0.35468, 0.54193, 0.87251, 1.4312, 2.3659" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.12895, 0.25026, 0.31867, 0.4303, 0.61641, 0.9259, 1.4193", \
            "0.16365, 0.28485, 0.35329, 0.46495, 0.65107, 0.96062, 1.4568", \
            "0.19912, 0.32023, 0.38873, 0.50044, 0.68661, 0.99622, 1.4947", \
            "0.26629, 0.38858, 0.45712, 0.56888, 0.7551, 1.0648, 1.5672", \
            "0.36507, 0.49814, 0.56697, 0.67828, 0.86413, 1.1737, 1.6811", \
            "0.4966, 0.65014, 0.72009, 0.83172, 1.0175, 1.3261, 1.8379", \
            "0.66305, 0.85098, 0.92489, 1.0372, 1.2218, 1.53, 2.0442" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.037204, 0.16298, 0.25116, 0.39921, 0.64867, 1.0651, 1.7592", \
            "0.037351, 0.16302, 0.25117, 0.39922, 0.64868, 1.0651, 1.7592", \
            "0.03746, 0.16305, 0.25119, 0.39922, 0.64868, 1.0651, 1.7592", \
            "0.04281, 0.16358, 0.25137, 0.39927, 0.64868, 1.0651, 1.7592", \
            "0.05971, 0.17072, 0.25511, 0.40069, 0.64886, 1.0651, 1.7592", \
            "0.0876, 0.18863, 0.26759, 0.40851, 0.65304, 1.0669, 1.7595", \
            "0.12999, 0.22562, 0.29458, 0.42529, 0.66314, 1.0737, 1.7638" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0060754, 0.0067653, 0.0068304, 0.0068704, 0.0068942, 0.006908, 0.0068832", \
            "0.0059322, 0.0065698, 0.0066544, 0.0067104, 0.006744, 0.0067633, 0.0067416", \
            "0.0058505, 0.0064267, 0.0065295, 0.0066067, 0.0066575, 0.0066888, 0.0066765", \
            "0.005828, 0.0062948, 0.0064095, 0.0065071, 0.0065817, 0.0066316, 0.0066345", \
            "0.0059819, 0.0062724, 0.0063852, 0.0064949, 0.006589, 0.0066595, 0.0066845", \
            "0.0065074, 0.0065031, 0.0065937, 0.0066984, 0.0068011, 0.0068905, 0.0069417", \
            "0.0078167, 0.0072848, 0.0073297, 0.0074034, 0.0074953, 0.007589, 0.0076636" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0090956, 0.0098095, 0.0098735, 0.0099143, 0.0099398, 0.009962, 0.010416", \
            "0.0089524, 0.0096335, 0.0097096, 0.0097591, 0.0097899, 0.0098232, 0.010866", \
            "0.0088808, 0.0095148, 0.0096098, 0.0096765, 0.0097203, 0.009768, 0.01128", \
            "0.0088699, 0.0093968, 0.0095124, 0.0096031, 0.0096677, 0.0097361, 0.011871", \
            "0.0090516, 0.0093679, 0.0094908, 0.0096005, 0.0096874, 0.0097767, 0.012516", \
            "0.0096243, 0.0095743, 0.0096799, 0.0097923, 0.0098951, 0.0099938, 0.012626", \
            "0.01098, 0.010311, 0.010368, 0.010454, 0.010552, 0.010647, 0.012064" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0024988;
      rise_capacitance : 0.0024986;
      rise_capacitance_range (0.002498, 0.002499);
      fall_capacitance : 0.0024989;
      fall_capacitance_range (0.0024986, 0.0024992);
    }
  }
}

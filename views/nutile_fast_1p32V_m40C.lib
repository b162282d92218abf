library (nutile_fast_1p32V_m40C) {
  comment : "nutile: ngspice on Magic-extracted layouts, mos_ff res_bcs";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (nutile_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : nutile_fast_1p32V_m40C;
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
    cell_leakage_power : 41.959;
    leakage_power () {
      value : 58.456;
      when : "!A";
    }
    leakage_power () {
      value : 25.461;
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
            "0.017111, 0.067688, 0.10232, 0.15948, 0.25509, 0.41439, 0.67963", \
            "0.033092, 0.09922, 0.13388, 0.19111, 0.2868, 0.44617, 0.71151", \
            "0.04113, 0.12984, 0.16565, 0.22281, 0.31848, 0.47783, 0.74323", \
            "0.051555, 0.17461, 0.22411, 0.28683, 0.38241, 0.54165, 0.80701", \
            "0.064198, 0.23353, 0.30452, 0.395, 0.51017, 0.67013, 0.93527", \
            "0.078041, 0.3085, 0.40805, 0.53775, 0.70528, 0.91709, 1.1924", \
            "0.090811, 0.40166, 0.53859, 0.71964, 0.9586, 1.2667, 1.657" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010746, 0.082256, 0.13276, 0.21629, 0.35615, 0.58927, 0.97779", \
            "0.027286, 0.085563, 0.13297, 0.21631, 0.35617, 0.58928, 0.97779", \
            "0.037915, 0.10039, 0.14101, 0.21749, 0.35617, 0.58928, 0.97779", \
            "0.055133, 0.13935, 0.17426, 0.238, 0.36154, 0.58928, 0.97779", \
            "0.083153, 0.20185, 0.24983, 0.31129, 0.41196, 0.60891, 0.97809", \
            "0.13039, 0.29558, 0.36456, 0.45279, 0.56601, 0.72747, 1.0392", \
            "0.21375, 0.4404, 0.53745, 0.66382, 0.82769, 1.0358, 1.3083" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015764, 0.054788, 0.081465, 0.12551, 0.19919, 0.32197, 0.52658", \
            "0.031789, 0.08805, 0.11478, 0.15887, 0.23261, 0.35542, 0.56006", \
            "0.04031, 0.11823, 0.14816, 0.19221, 0.26592, 0.38872, 0.59335", \
            "0.051771, 0.16175, 0.20478, 0.25881, 0.33307, 0.45576, 0.66031", \
            "0.066304, 0.22099, 0.28356, 0.36251, 0.46226, 0.59063, 0.7949", \
            "0.083866, 0.29904, 0.38869, 0.50366, 0.6504, 0.83435, 1.0647", \
            "0.104, 0.39941, 0.52585, 0.69017, 0.90331, 1.1743, 1.5143" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0083422, 0.060355, 0.097414, 0.15872, 0.26135, 0.43242, 0.71754", \
            "0.02355, 0.06521, 0.098453, 0.15873, 0.26136, 0.43244, 0.71755", \
            "0.034151, 0.08158, 0.10872, 0.16193, 0.26137, 0.43244, 0.71754", \
            "0.051306, 0.11822, 0.14461, 0.1866, 0.27161, 0.43277, 0.71755", \
            "0.079852, 0.17655, 0.21403, 0.2618, 0.32945, 0.46308, 0.72197", \
            "0.12806, 0.26788, 0.32249, 0.3916, 0.47977, 0.5947, 0.80265", \
            "0.21294, 0.41328, 0.49283, 0.59369, 0.72243, 0.8849, 1.0924" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0052478, 0.0057084, 0.0057616, 0.0057975, 0.0058211, 0.0058348, 0.0058311", \
            "0.0055606, 0.00552, 0.005588, 0.0056592, 0.0057208, 0.005766, 0.005797", \
            "0.0061562, 0.0056706, 0.0056551, 0.0056765, 0.0057168, 0.0057571, 0.0057975", \
            "0.0075299, 0.0063345, 0.0061223, 0.0059725, 0.0058871, 0.0058511, 0.0058563", \
            "0.010525, 0.0082453, 0.0076793, 0.0071562, 0.00672, 0.0063993, 0.0061933", \
            "0.016805, 0.012985, 0.011826, 0.010629, 0.0094642, 0.0084335, 0.0076053", \
            "0.029704, 0.023886, 0.021797, 0.019475, 0.017009, 0.014557, 0.012298" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0010896, -0.00062051, -0.00057664, -0.00054772, -0.0005291, -0.00051755, -0.00051067", \
            "-0.0009097, -0.0008115, -0.00073153, -0.00066073, -0.00060585, -0.00056742, -0.00054216", \
            "-0.00036832, -0.00073037, -0.00070732, -0.00066377, -0.00061735, -0.00057879, -0.00055085", \
            "0.00095364, -0.00020617, -0.00035844, -0.00044954, -0.00049235, -0.00050684, -0.00050921", \
            "0.0039027, 0.0014777, 0.00095919, 0.00051725, 0.00017488, -6.5354e-05, -0.00022477", \
            "0.010146, 0.0059014, 0.0047059, 0.0035519, 0.0025027, 0.0016278, 0.00095251", \
            "0.02302, 0.016465, 0.014154, 0.011685, 0.0092212, 0.0069292, 0.0049343" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0035764;
      rise_capacitance : 0.0035764;
      rise_capacitance_range (0.003573, 0.0035775);
      fall_capacitance : 0.0035764;
      fall_capacitance_range (0.003571, 0.0035775);
    }
  }
  cell (nutile_inv_2) {
    area : 10.886;
    cell_leakage_power : 83.917;
    leakage_power () {
      value : 116.91;
      when : "!A";
    }
    leakage_power () {
      value : 50.922;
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
            "0.016859, 0.068824, 0.10348, 0.16065, 0.25628, 0.41558, 0.68083", \
            "0.031873, 0.10024, 0.13494, 0.1922, 0.28793, 0.44732, 0.71269", \
            "0.039298, 0.13092, 0.16666, 0.22387, 0.31957, 0.47896, 0.74438", \
            "0.048934, 0.17592, 0.22524, 0.28784, 0.38345, 0.54273, 0.80814", \
            "0.060472, 0.23515, 0.3059, 0.39619, 0.5112, 0.67115, 0.93634", \
            "0.07293, 0.31052, 0.40978, 0.53923, 0.70654, 0.91817, 1.1934", \
            "0.083986, 0.40422, 0.54075, 0.72149, 0.96017, 1.2681, 1.6581" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0098631, 0.082926, 0.13343, 0.21696, 0.35682, 0.58994, 0.97846", \
            "0.026052, 0.085987, 0.1336, 0.21698, 0.35683, 0.58995, 0.97845", \
            "0.036324, 0.10079, 0.14147, 0.21809, 0.35684, 0.58994, 0.97845", \
            "0.052827, 0.13982, 0.17457, 0.23844, 0.36211, 0.58994, 0.97845", \
            "0.080098, 0.20253, 0.25029, 0.31164, 0.41235, 0.60942, 0.97874", \
            "0.12627, 0.29659, 0.36531, 0.45335, 0.56641, 0.72783, 1.0397", \
            "0.20838, 0.44182, 0.53857, 0.66468, 0.82832, 1.0363, 1.3087" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.015578, 0.055688, 0.08238, 0.12643, 0.20012, 0.3229, 0.52751", \
            "0.030619, 0.088873, 0.11562, 0.15975, 0.2335, 0.35634, 0.56098", \
            "0.038656, 0.11915, 0.14897, 0.19305, 0.26679, 0.38962, 0.59426", \
            "0.049319, 0.16289, 0.20575, 0.25965, 0.33391, 0.45663, 0.6612", \
            "0.062806, 0.22242, 0.28477, 0.36355, 0.46314, 0.59145, 0.79576", \
            "0.078964, 0.30087, 0.39023, 0.50495, 0.65149, 0.83529, 1.0656", \
            "0.097377, 0.40177, 0.52783, 0.69182, 0.90468, 1.1755, 1.5152" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0076657, 0.060846, 0.097907, 0.15921, 0.26184, 0.43292, 0.71804", \
            "0.022587, 0.065456, 0.09886, 0.15922, 0.26186, 0.43293, 0.71803", \
            "0.032647, 0.081733, 0.10901, 0.16231, 0.26185, 0.43293, 0.71803", \
            "0.0494, 0.11849, 0.14478, 0.18683, 0.27195, 0.43324, 0.71803", \
            "0.077069, 0.17698, 0.2143, 0.26198, 0.32964, 0.46339, 0.72238", \
            "0.12418, 0.26859, 0.323, 0.39195, 0.47999, 0.59486, 0.80289", \
            "0.20777, 0.41439, 0.49365, 0.59428, 0.72284, 0.88516, 1.0926" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.011704, 0.012871, 0.012998, 0.013082, 0.013138, 0.013174, 0.013165", \
            "0.012365, 0.012376, 0.012554, 0.012735, 0.012888, 0.013003, 0.013076", \
            "0.013572, 0.012625, 0.012633, 0.012719, 0.012839, 0.012953, 0.013056", \
            "0.016365, 0.013916, 0.013522, 0.01326, 0.013134, 0.013103, 0.013145", \
            "0.022404, 0.017702, 0.016595, 0.015577, 0.014741, 0.014143, 0.013775", \
            "0.035027, 0.027148, 0.024855, 0.022484, 0.020181, 0.018154, 0.016541", \
            "0.060895, 0.048914, 0.044762, 0.040143, 0.035234, 0.030355, 0.025871" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.002624, -0.0014313, -0.0013283, -0.0012603, -0.0012165, -0.0011893, -0.0011731", \
            "-0.0022394, -0.0019188, -0.0017186, -0.0015432, -0.0014078, -0.0013133, -0.0012511", \
            "-0.0011304, -0.0018087, -0.0017197, -0.0015905, -0.0014616, -0.0013573, -0.0012823", \
            "0.0015589, -0.00081122, -0.0010783, -0.0012173, -0.0012587, -0.0012491, -0.0012241", \
            "0.0075163, 0.0025134, 0.0015063, 0.0006584, 1.6652e-05, -0.00041839, -0.00069596", \
            "0.020074, 0.011319, 0.0089576, 0.0066792, 0.0046151, 0.0029069, 0.0016022", \
            "0.045897, 0.032403, 0.027811, 0.022903, 0.018006, 0.013455, 0.0095044" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0078214;
      rise_capacitance : 0.007822;
      rise_capacitance_range (0.0078133, 0.007828);
      fall_capacitance : 0.0078208;
      fall_capacitance_range (0.0078031, 0.0078242);
    }
  }
  cell (nutile_inv_4) {
    area : 18.144;
    cell_leakage_power : 167.83;
    leakage_power () {
      value : 233.83;
      when : "!A";
    }
    leakage_power () {
      value : 101.84;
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
            "0.015576, 0.068183, 0.10284, 0.16001, 0.25564, 0.41495, 0.68021", \
            "0.028333, 0.099597, 0.1343, 0.19157, 0.28729, 0.44669, 0.71206", \
            "0.03469, 0.13019, 0.16603, 0.22323, 0.31893, 0.47832, 0.74375", \
            "0.042847, 0.17488, 0.22444, 0.2872, 0.38282, 0.54209, 0.8075", \
            "0.05235, 0.23369, 0.30476, 0.39531, 0.51053, 0.67052, 0.9357", \
            "0.062156, 0.30849, 0.40816, 0.53796, 0.70557, 0.91743, 1.1928", \
            "0.070014, 0.40145, 0.53852, 0.71971, 0.95878, 1.267, 1.6573" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0086346, 0.082027, 0.13253, 0.21606, 0.35593, 0.58904, 0.97756", \
            "0.023841, 0.085247, 0.13273, 0.21609, 0.35594, 0.58905, 0.97756", \
            "0.033199, 0.10012, 0.1407, 0.21722, 0.35594, 0.58905, 0.97756", \
            "0.048579, 0.13912, 0.17399, 0.23771, 0.36127, 0.58905, 0.97756", \
            "0.074261, 0.20157, 0.24957, 0.31106, 0.41166, 0.60863, 0.97785", \
            "0.11854, 0.29522, 0.36426, 0.45253, 0.56578, 0.72718, 1.0389", \
            "0.19855, 0.43992, 0.53705, 0.66349, 0.82742, 1.0356, 1.3081" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.01433, 0.055199, 0.081894, 0.12594, 0.19964, 0.32242, 0.52703", \
            "0.027558, 0.088381, 0.11514, 0.15926, 0.23302, 0.35585, 0.56049", \
            "0.034469, 0.11853, 0.14848, 0.19256, 0.26631, 0.38913, 0.59378", \
            "0.04367, 0.16199, 0.20507, 0.25913, 0.33342, 0.45614, 0.66072", \
            "0.055114, 0.22114, 0.28378, 0.36279, 0.46257, 0.59097, 0.79527", \
            "0.068659, 0.29905, 0.3888, 0.50385, 0.65066, 0.83466, 1.0651", \
            "0.083852, 0.39923, 0.52581, 0.69024, 0.90347, 1.1746, 1.5145" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0068748, 0.060187, 0.097249, 0.15855, 0.26118, 0.43226, 0.71738", \
            "0.020675, 0.064927, 0.098237, 0.15856, 0.2612, 0.43227, 0.71737", \
            "0.029952, 0.081317, 0.10846, 0.16172, 0.2612, 0.43227, 0.71737", \
            "0.045609, 0.11795, 0.14436, 0.18633, 0.27137, 0.43259, 0.71737", \
            "0.071756, 0.17622, 0.21373, 0.26153, 0.32918, 0.46283, 0.72176", \
            "0.11679, 0.26749, 0.32215, 0.39129, 0.47949, 0.59443, 0.80237", \
            "0.19809, 0.41277, 0.49241, 0.59333, 0.72212, 0.88461, 1.0921" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.020867, 0.023378, 0.023634, 0.023806, 0.023918, 0.023988, 0.023979", \
            "0.022516, 0.022395, 0.02275, 0.023113, 0.02342, 0.023648, 0.023809", \
            "0.025057, 0.022913, 0.022924, 0.023093, 0.023332, 0.023559, 0.023773", \
            "0.030795, 0.025508, 0.024705, 0.024174, 0.023917, 0.023853, 0.023944", \
            "0.043081, 0.033112, 0.030873, 0.028823, 0.027139, 0.025936, 0.025204", \
            "0.068568, 0.052057, 0.047433, 0.042664, 0.038039, 0.03397, 0.030741", \
            "0.12056, 0.095668, 0.087306, 0.078025, 0.068174, 0.058394, 0.049408" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.0051001, -0.0024809, -0.0022722, -0.0021351, -0.0020474, -0.0019931, -0.0019607", \
            "-0.0039956, -0.0034538, -0.0030515, -0.0026997, -0.0024289, -0.00224, -0.0021159", \
            "-0.0016129, -0.0032241, -0.0030491, -0.0027919, -0.002535, -0.002327, -0.0021779", \
            "0.0039624, -0.001209, -0.0017547, -0.0020389, -0.0021254, -0.0021085, -0.0020598", \
            "0.016118, 0.0054757, 0.0034376, 0.0017264, 0.00043354, -0.0004421, -0.0010007", \
            "0.041503, 0.023149, 0.018381, 0.013794, 0.009647, 0.0062186, 0.0036018", \
            "0.093433, 0.065407, 0.056158, 0.04629, 0.03646, 0.027334, 0.019418" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.015517;
      rise_capacitance : 0.015518;
      rise_capacitance_range (0.015489, 0.015543);
      fall_capacitance : 0.015516;
      fall_capacitance_range (0.015492, 0.015528);
    }
  }
  cell (nutile_nand2_1) {
    area : 10.886;
    cell_leakage_power : 69.585;
    leakage_power () {
      value : 107.99;
      when : "!A&!B";
    }
    leakage_power () {
      value : 60.751;
      when : "!A&B";
    }
    leakage_power () {
      value : 58.672;
      when : "A&!B";
    }
    leakage_power () {
      value : 50.922;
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
            "0.021795, 0.072914, 0.10762, 0.16483, 0.26047, 0.41979, 0.6849", \
            "0.042625, 0.10404, 0.13886, 0.19624, 0.29205, 0.4515, 0.71677", \
            "0.05388, 0.13509, 0.17048, 0.2278, 0.32361, 0.48309, 0.74844", \
            "0.06932, 0.18189, 0.22994, 0.29173, 0.38743, 0.5468, 0.81219", \
            "0.089828, 0.24465, 0.31324, 0.40178, 0.5155, 0.67527, 0.94046", \
            "0.11618, 0.32735, 0.42295, 0.54911, 0.71378, 0.9235, 1.1979", \
            "0.14911, 0.43573, 0.567, 0.74211, 0.97531, 1.2787, 1.6655" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014824, 0.08732, 0.13783, 0.22135, 0.36122, 0.59433, 0.98285", \
            "0.03229, 0.08979, 0.13785, 0.22137, 0.36124, 0.59434, 0.98285", \
            "0.044914, 0.10355, 0.14499, 0.22221, 0.36123, 0.59434, 0.98285", \
            "0.064688, 0.14222, 0.17697, 0.24161, 0.36601, 0.59434, 0.98284", \
            "0.096724, 0.20537, 0.25234, 0.31326, 0.41502, 0.613, 0.98306", \
            "0.14918, 0.3, 0.36701, 0.45417, 0.56708, 0.72957, 1.0427", \
            "0.2387, 0.44696, 0.54027, 0.66369, 0.82617, 1.0345, 1.3084" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023266, 0.078891, 0.11688, 0.17957, 0.28445, 0.45917, 0.75033", \
            "0.042408, 0.10737, 0.14545, 0.20825, 0.31323, 0.48803, 0.77925", \
            "0.052626, 0.13609, 0.17446, 0.23714, 0.34207, 0.51685, 0.80807", \
            "0.066054, 0.17966, 0.2297, 0.29594, 0.40052, 0.57507, 0.86615", \
            "0.082652, 0.23744, 0.30707, 0.39848, 0.51877, 0.69287, 0.9833", \
            "0.10123, 0.31156, 0.40742, 0.53487, 0.70357, 0.92312, 1.2197", \
            "0.1188, 0.40353, 0.53463, 0.70993, 0.94466, 1.2536, 1.6549" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015745, 0.089821, 0.14138, 0.22664, 0.36941, 0.60735, 1.0039", \
            "0.031274, 0.091819, 0.1414, 0.22665, 0.36942, 0.60736, 1.0039", \
            "0.043206, 0.10428, 0.14741, 0.22719, 0.36942, 0.60736, 1.0039", \
            "0.062872, 0.13979, 0.17681, 0.24426, 0.37307, 0.60736, 1.0039", \
            "0.095219, 0.19914, 0.24635, 0.31074, 0.41721, 0.62268, 1.0039", \
            "0.14887, 0.29205, 0.35598, 0.44164, 0.55791, 0.7294, 1.0551", \
            "0.24086, 0.44056, 0.52824, 0.64487, 0.80192, 1.0118, 1.301" \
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
            "0.025658, 0.076592, 0.1113, 0.16852, 0.26418, 0.42352, 0.68863", \
            "0.0506, 0.10812, 0.14287, 0.20017, 0.2959, 0.45529, 0.72051", \
            "0.065252, 0.13973, 0.1747, 0.23192, 0.32761, 0.48698, 0.75226", \
            "0.085603, 0.18903, 0.23539, 0.2961, 0.39166, 0.55088, 0.81615", \
            "0.11364, 0.25567, 0.32178, 0.4082, 0.52021, 0.67962, 0.94464", \
            "0.15224, 0.34474, 0.43663, 0.5595, 0.72141, 0.92899, 1.2024", \
            "0.20639, 0.46553, 0.59062, 0.76012, 0.98854, 1.2881, 1.6721" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019185, 0.091955, 0.14254, 0.22614, 0.36609, 0.59928, 0.98788", \
            "0.035033, 0.093986, 0.14258, 0.22616, 0.3661, 0.59929, 0.98788", \
            "0.048531, 0.10681, 0.14904, 0.22687, 0.36609, 0.59929, 0.98789", \
            "0.069154, 0.14465, 0.17988, 0.24547, 0.37058, 0.59929, 0.98789", \
            "0.101, 0.20837, 0.25494, 0.31571, 0.41861, 0.61746, 0.98806", \
            "0.15122, 0.30255, 0.36961, 0.4566, 0.56936, 0.73278, 1.047", \
            "0.23401, 0.44525, 0.53974, 0.66434, 0.82751, 1.0363, 1.3109" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027138, 0.082368, 0.12031, 0.18297, 0.28782, 0.46253, 0.75368", \
            "0.045937, 0.10756, 0.1457, 0.20852, 0.3135, 0.4883, 0.77952", \
            "0.055913, 0.13141, 0.17032, 0.23326, 0.33834, 0.51321, 0.80447", \
            "0.067728, 0.16884, 0.21598, 0.28293, 0.38822, 0.56322, 0.85456", \
            "0.081306, 0.22133, 0.28369, 0.36816, 0.48689, 0.66353, 0.95504", \
            "0.096459, 0.28974, 0.37584, 0.48977, 0.64334, 0.8541, 1.1559", \
            "0.10706, 0.37346, 0.49346, 0.65181, 0.86177, 1.14, 1.5163" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015767, 0.08982, 0.14138, 0.22664, 0.36941, 0.60735, 1.0039", \
            "0.02546, 0.091172, 0.14142, 0.22666, 0.36942, 0.60736, 1.0039", \
            "0.035801, 0.099534, 0.14577, 0.22732, 0.36942, 0.60736, 1.0039", \
            "0.055596, 0.12513, 0.16658, 0.23971, 0.3729, 0.60736, 1.0039", \
            "0.08938, 0.17335, 0.21868, 0.28813, 0.40506, 0.6204, 1.0045", \
            "0.14162, 0.25553, 0.31018, 0.3891, 0.50859, 0.69857, 1.045", \
            "0.22675, 0.38885, 0.46232, 0.56172, 0.70239, 0.90902, 1.2267" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0074064, 0.00808, 0.0081625, 0.0082185, 0.0082551, 0.0082795, 0.0082945", \
            "0.007487, 0.0077069, 0.0078498, 0.0079861, 0.008098, 0.0081789, 0.0082524", \
            "0.0080472, 0.0077801, 0.0078387, 0.0079359, 0.0080426, 0.008134, 0.0082358", \
            "0.0094411, 0.0084274, 0.0082612, 0.0081728, 0.0081561, 0.0081828, 0.0082675", \
            "0.012575, 0.010472, 0.0099108, 0.0094002, 0.0089942, 0.0087171, 0.0085884", \
            "0.019243, 0.015632, 0.014442, 0.013195, 0.011977, 0.010909, 0.010077", \
            "0.03304, 0.027527, 0.025379, 0.022944, 0.02032, 0.01769, 0.015263" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "4.5232e-05, 0.00051402, 0.00056565, 0.00060071, 0.00062372, 0.00063816, 0.00064643", \
            "3.9068e-05, 0.00025792, 0.00036, 0.00045066, 0.00052158, 0.00057165, 0.0006044", \
            "0.00052613, 0.00031514, 0.00036145, 0.00042762, 0.00049427, 0.00054886, 0.00058801", \
            "0.0018186, 0.00084643, 0.00070982, 0.00063473, 0.00060899, 0.00061072, 0.00062156", \
            "0.0048395, 0.0026295, 0.0021114, 0.0016626, 0.0013142, 0.0010726, 0.0009157", \
            "0.011396, 0.0073589, 0.0061459, 0.0049494, 0.0038428, 0.0029111, 0.0021901", \
            "0.02509, 0.018709, 0.016336, 0.013769, 0.011171, 0.0087183, 0.0065596" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010124, 0.010399, 0.010434, 0.010457, 0.010471, 0.010478, 0.010476", \
            "0.010162, 0.010208, 0.010268, 0.010325, 0.010372, 0.010404, 0.010438", \
            "0.010673, 0.010356, 0.010344, 0.010358, 0.010384, 0.010407, 0.010451", \
            "0.012005, 0.011061, 0.010853, 0.010697, 0.010595, 0.010536, 0.010541", \
            "0.015044, 0.013172, 0.01259, 0.012033, 0.011553, 0.011186, 0.010958", \
            "0.021536, 0.018479, 0.017288, 0.015993, 0.014701, 0.013539, 0.012596", \
            "0.034957, 0.030567, 0.028567, 0.026131, 0.023398, 0.020618, 0.018034" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00024554, 0.00056341, 0.00059759, 0.00062095, 0.00063626, 0.0006458, 0.00065105", \
            "-9.3388e-06, 0.00031797, 0.00041112, 0.00048925, 0.00054833, 0.0005892, 0.00061551", \
            "0.00016176, 0.00027461, 0.00035271, 0.00043328, 0.00050374, 0.00055741, 0.00059436", \
            "0.0010149, 0.00055027, 0.00051969, 0.00052271, 0.00054712, 0.00057751, 0.00060375", \
            "0.0036419, 0.0018938, 0.0015468, 0.0012643, 0.0010542, 0.00091181, 0.00081938", \
            "0.0098554, 0.0061041, 0.0050335, 0.0040337, 0.0031531, 0.0024318, 0.0018774", \
            "0.023001, 0.016866, 0.014579, 0.012135, 0.009741, 0.0075737, 0.0057205" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0043353;
      rise_capacitance : 0.0043352;
      rise_capacitance_range (0.0043333, 0.0043367);
      fall_capacitance : 0.0043353;
      fall_capacitance_range (0.0043342, 0.0043372);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0041687;
      rise_capacitance : 0.0042018;
      rise_capacitance_range (0.0042013, 0.0042025);
      fall_capacitance : 0.0041355;
      fall_capacitance_range (0.0041317, 0.0041388);
    }
  }
  cell (nutile_nor2_1) {
    area : 10.886;
    cell_leakage_power : 55.021;
    leakage_power () {
      value : 116.91;
      when : "!A&!B";
    }
    leakage_power () {
      value : 20.311;
      when : "!A&B";
    }
    leakage_power () {
      value : 77.28;
      when : "A&!B";
    }
    leakage_power () {
      value : 5.5793;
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
            "0.033293, 0.13774, 0.20907, 0.32673, 0.52353, 0.85138, 1.3977", \
            "0.055281, 0.16297, 0.23444, 0.35235, 0.5494, 0.87745, 1.4239", \
            "0.068316, 0.18985, 0.26091, 0.37859, 0.57557, 0.90363, 1.4501", \
            "0.08684, 0.2433, 0.31582, 0.43269, 0.62907, 0.9568, 1.5031", \
            "0.11324, 0.31971, 0.41584, 0.54395, 0.73883, 1.0652, 1.6106", \
            "0.15074, 0.42103, 0.54999, 0.7244, 0.95854, 1.2864, 1.8289", \
            "0.20466, 0.55929, 0.72863, 0.96109, 1.2796, 1.7051, 2.2742" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028863, 0.17319, 0.27366, 0.43983, 0.71806, 1.1818, 1.9546", \
            "0.044088, 0.17322, 0.27368, 0.43984, 0.71807, 1.1818, 1.9546", \
            "0.056761, 0.17811, 0.27378, 0.43984, 0.71806, 1.1818, 1.9546", \
            "0.076698, 0.20584, 0.28928, 0.44241, 0.71807, 1.1818, 1.9546", \
            "0.10892, 0.27369, 0.35227, 0.4841, 0.73098, 1.1818, 1.9546", \
            "0.16198, 0.37563, 0.4788, 0.61933, 0.83287, 1.2279, 1.9573", \
            "0.25244, 0.52948, 0.66394, 0.84986, 1.1048, 1.4626, 2.0938" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018838, 0.057911, 0.084591, 0.12863, 0.20232, 0.3251, 0.5297", \
            "0.038464, 0.091139, 0.11789, 0.16202, 0.23578, 0.3586, 0.56323", \
            "0.048644, 0.12187, 0.15119, 0.19531, 0.26906, 0.39189, 0.59653", \
            "0.061461, 0.16628, 0.20858, 0.26193, 0.33611, 0.45887, 0.66345", \
            "0.075766, 0.2258, 0.28784, 0.36624, 0.46542, 0.59352, 0.79791", \
            "0.088335, 0.30125, 0.39137, 0.50666, 0.65346, 0.83723, 1.0673", \
            "0.091797, 0.39026, 0.51965, 0.68696, 0.90257, 1.1752, 1.516" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010535, 0.063388, 0.10045, 0.16174, 0.26438, 0.43546, 0.72058", \
            "0.026886, 0.067453, 0.10117, 0.16177, 0.26439, 0.43547, 0.72057", \
            "0.039286, 0.082983, 0.11074, 0.16454, 0.26441, 0.43547, 0.72057", \
            "0.059846, 0.12036, 0.14603, 0.18844, 0.27404, 0.43572, 0.72057", \
            "0.09364, 0.18135, 0.21724, 0.26384, 0.33127, 0.46539, 0.72476", \
            "0.14926, 0.27877, 0.33064, 0.39711, 0.48318, 0.5969, 0.80494", \
            "0.24352, 0.43567, 0.51208, 0.60879, 0.73297, 0.89145, 1.0962" \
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
            "0.038166, 0.14184, 0.21306, 0.33065, 0.5274, 0.85522, 1.4015", \
            "0.057066, 0.16385, 0.23533, 0.35319, 0.55019, 0.87818, 1.4246", \
            "0.067816, 0.18524, 0.25668, 0.37458, 0.57165, 0.89974, 1.4462", \
            "0.082767, 0.2261, 0.3002, 0.41796, 0.61493, 0.943, 1.4895", \
            "0.10466, 0.28738, 0.37719, 0.50593, 0.70322, 1.0309, 1.5771", \
            "0.1346, 0.37417, 0.4881, 0.64707, 0.87454, 1.2089, 1.7542", \
            "0.17309, 0.49295, 0.64252, 0.84712, 1.1325, 1.5341, 2.1119" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028864, 0.17318, 0.27365, 0.43983, 0.71806, 1.1818, 1.9546", \
            "0.038447, 0.1732, 0.27368, 0.43984, 0.71807, 1.1818, 1.9546", \
            "0.049694, 0.1771, 0.27404, 0.43984, 0.71807, 1.1818, 1.9546", \
            "0.069891, 0.19681, 0.28578, 0.44284, 0.71806, 1.1818, 1.9546", \
            "0.10191, 0.24678, 0.33147, 0.47328, 0.72997, 1.182, 1.9546", \
            "0.1525, 0.3293, 0.42577, 0.57122, 0.80354, 1.2199, 1.9601", \
            "0.23561, 0.4625, 0.57827, 0.74723, 1.0011, 1.3896, 2.0634" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020798, 0.060149, 0.086902, 0.13101, 0.20475, 0.32757, 0.53221", \
            "0.044226, 0.093504, 0.1203, 0.16443, 0.23819, 0.36102, 0.56567", \
            "0.057506, 0.12501, 0.15369, 0.1978, 0.27153, 0.39435, 0.59898", \
            "0.07506, 0.17139, 0.21237, 0.26471, 0.33869, 0.4614, 0.66596", \
            "0.097359, 0.23429, 0.29416, 0.37082, 0.4687, 0.5962, 0.80051", \
            "0.12405, 0.31608, 0.40243, 0.51464, 0.65906, 0.84113, 1.0701", \
            "0.15375, 0.4192, 0.54144, 0.70256, 0.91326, 1.1824, 1.5208" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013265, 0.066475, 0.10358, 0.16492, 0.26761, 0.43873, 0.7239", \
            "0.02906, 0.070234, 0.10424, 0.16495, 0.26763, 0.43874, 0.7239", \
            "0.042164, 0.085086, 0.11343, 0.16756, 0.26763, 0.43874, 0.72391", \
            "0.063368, 0.12242, 0.1479, 0.19099, 0.27702, 0.43898, 0.72391", \
            "0.097316, 0.18361, 0.21929, 0.26579, 0.3336, 0.4683, 0.72802", \
            "0.15222, 0.28021, 0.33229, 0.39888, 0.48502, 0.59894, 0.80773", \
            "0.24353, 0.43392, 0.51077, 0.60843, 0.73354, 0.89271, 1.0978" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0075835, 0.008067, 0.0081273, 0.0081689, 0.0081962, 0.0082147, 0.0082253", \
            "0.0076584, 0.0077892, 0.0078873, 0.0079846, 0.0080668, 0.0081276, 0.008169", \
            "0.0081005, 0.0078546, 0.0078833, 0.0079451, 0.0080193, 0.0080879, 0.0081396", \
            "0.0091924, 0.0083595, 0.0082146, 0.0081281, 0.0081016, 0.0081138, 0.0080888", \
            "0.011675, 0.0099447, 0.009489, 0.0090703, 0.0087338, 0.0085045, 0.0083269", \
            "0.017034, 0.01395, 0.012997, 0.011995, 0.011012, 0.010153, 0.0094614", \
            "0.028233, 0.023241, 0.021491, 0.019544, 0.017444, 0.015334, 0.013391" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00070368, -0.00021929, -0.0001756, -0.00014684, -0.00012842, -0.00011704, -0.00011013", \
            "-0.00083755, -0.00043928, -0.00033083, -0.0002451, -0.00018315, -0.00014159, -0.0001148", \
            "-0.00047185, -0.00045136, -0.00036371, -0.0002788, -0.00020928, -0.000159, -0.00012516", \
            "0.00057597, -0.00012629, -0.00016669, -0.00016526, -0.00014404, -0.00012022, -0.00010123", \
            "0.0030604, 0.0011974, 0.00082765, 0.00054149, 0.00033877, 0.00020261, 0.00011111", \
            "0.0084535, 0.0049565, 0.0039499, 0.0030095, 0.0021943, 0.001542, 0.0010464", \
            "0.019705, 0.014188, 0.012148, 0.0099729, 0.0078467, 0.0059329, 0.0043174" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009552, 0.0098813, 0.0099219, 0.0099499, 0.0099684, 0.0099793, 0.0099852", \
            "0.0093644, 0.0096217, 0.0097121, 0.0097948, 0.0098615, 0.0099093, 0.0099408", \
            "0.0095372, 0.0095832, 0.0096475, 0.0097249, 0.0098008, 0.0098644, 0.0099101", \
            "0.010329, 0.0098387, 0.0097883, 0.009776, 0.0097976, 0.0098342, 0.009819", \
            "0.012616, 0.011091, 0.010753, 0.010466, 0.010249, 0.01011, 0.009992", \
            "0.017776, 0.014762, 0.013873, 0.01299, 0.012169, 0.01148, 0.010935", \
            "0.028656, 0.02369, 0.021931, 0.020016, 0.018029, 0.016113, 0.014406" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-9.3245e-05, 7.8684e-05, 9.5669e-05, 0.00010702, 0.00011431, 0.00011878, 0.00012121", \
            "-0.00021498, -5.876e-05, -1.2919e-05, 2.3642e-05, 5.0163e-05, 6.7833e-05, 7.8863e-05", \
            "0.00012174, -1.3575e-06, 1.5991e-05, 3.7221e-05, 5.5912e-05, 6.9601e-05, 7.8506e-05", \
            "0.0011114, 0.0003938, 0.00028783, 0.00021567, 0.00016812, 0.00013655, 0.00011476", \
            "0.0035346, 0.0018281, 0.0014031, 0.0010401, 0.00075203, 0.00053693, 0.00038155", \
            "0.0088336, 0.0057875, 0.0047486, 0.0037176, 0.0027876, 0.0020196, 0.0014223", \
            "0.019898, 0.015305, 0.013371, 0.011159, 0.0088623, 0.0067384, 0.0049316" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003886;
      rise_capacitance : 0.0038862;
      rise_capacitance_range (0.0038849, 0.0038883);
      fall_capacitance : 0.0038857;
      fall_capacitance_range (0.0038711, 0.0038869);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0037157;
      rise_capacitance : 0.0037157;
      rise_capacitance_range (0.0037121, 0.003719);
      fall_capacitance : 0.0037157;
      fall_capacitance_range (0.0037046, 0.00372);
    }
  }
  cell (nutile_clkbuf_2) {
    area : 14.515;
    cell_leakage_power : 215.17;
    leakage_power () {
      value : 292.73;
      when : "!A";
    }
    leakage_power () {
      value : 137.6;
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
            "0.049058, 0.1062, 0.14102, 0.19829, 0.29398, 0.45332, 0.7188", \
            "0.080629, 0.13767, 0.17254, 0.22987, 0.32561, 0.48499, 0.7505", \
            "0.10341, 0.16274, 0.19746, 0.25472, 0.35043, 0.50981, 0.77532", \
            "0.13518, 0.19906, 0.23375, 0.29092, 0.38638, 0.54561, 0.81105", \
            "0.17804, 0.24993, 0.28462, 0.34142, 0.43675, 0.5958, 0.86093", \
            "0.23451, 0.31949, 0.35565, 0.4125, 0.50746, 0.66612, 0.93107", \
            "0.30766, 0.41078, 0.45247, 0.51193, 0.60805, 0.76772, 1.0328" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.014533, 0.084913, 0.13505, 0.21845, 0.35827, 0.59136, 0.97986", \
            "0.016468, 0.085058, 0.1351, 0.21847, 0.35828, 0.59136, 0.97986", \
            "0.020699, 0.08593, 0.13539, 0.2185, 0.35828, 0.59136, 0.97986", \
            "0.027295, 0.088816, 0.13697, 0.21926, 0.35858, 0.59137, 0.97986", \
            "0.037428, 0.095459, 0.14073, 0.22124, 0.35975, 0.59214, 0.98015", \
            "0.053118, 0.11051, 0.15098, 0.22697, 0.36278, 0.59403, 0.9813", \
            "0.077942, 0.14004, 0.17578, 0.24457, 0.37421, 0.60165, 0.98612" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.056007, 0.1058, 0.13313, 0.17751, 0.25139, 0.37424, 0.5738", \
            "0.08718, 0.1369, 0.16428, 0.2087, 0.28261, 0.4055, 0.60632", \
            "0.11106, 0.1632, 0.19056, 0.23492, 0.3088, 0.43168, 0.63341", \
            "0.14372, 0.2007, 0.22848, 0.27301, 0.34671, 0.46939, 0.67223", \
            "0.18671, 0.25137, 0.2799, 0.32446, 0.39815, 0.52091, 0.72456", \
            "0.24227, 0.31856, 0.3494, 0.39496, 0.46861, 0.59092, 0.79502", \
            "0.31273, 0.40503, 0.44135, 0.49096, 0.56679, 0.69045, 0.89514" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.015446, 0.067071, 0.10305, 0.16363, 0.26595, 0.43692, 0.722", \
            "0.016772, 0.067242, 0.10314, 0.16366, 0.26597, 0.43693, 0.722", \
            "0.021061, 0.068687, 0.10374, 0.16383, 0.26599, 0.43694, 0.72201", \
            "0.027871, 0.073162, 0.10693, 0.16559, 0.26675, 0.43707, 0.72201", \
            "0.038453, 0.081493, 0.1127, 0.16931, 0.26908, 0.43855, 0.72277", \
            "0.054427, 0.097469, 0.12532, 0.17766, 0.27382, 0.44138, 0.72479", \
            "0.079253, 0.12609, 0.15151, 0.19854, 0.28878, 0.45143, 0.7311" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0092738, 0.010331, 0.01046, 0.010544, 0.010594, 0.010625, 0.010614", \
            "0.0091831, 0.009858, 0.010043, 0.010194, 0.010301, 0.010372, 0.010388", \
            "0.0096649, 0.0099322, 0.010113, 0.010281, 0.010417, 0.010512, 0.010551", \
            "0.010815, 0.010448, 0.010583, 0.010741, 0.010889, 0.01101, 0.011076", \
            "0.013483, 0.012036, 0.012073, 0.01217, 0.012296, 0.012423, 0.012514", \
            "0.019112, 0.015943, 0.015795, 0.015753, 0.01579, 0.015873, 0.015966", \
            "0.030439, 0.024651, 0.024173, 0.023855, 0.023683, 0.023629, 0.023648" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.014158, 0.015192, 0.015315, 0.015396, 0.015447, 0.015486, 0.016068", \
            "0.014136, 0.014844, 0.015023, 0.015159, 0.015254, 0.015333, 0.016824", \
            "0.014651, 0.014937, 0.015124, 0.015283, 0.015404, 0.015508, 0.017512", \
            "0.01596, 0.015491, 0.01565, 0.015813, 0.015953, 0.016077, 0.018457", \
            "0.018801, 0.017104, 0.017179, 0.0173, 0.017434, 0.017563, 0.01961", \
            "0.024526, 0.020976, 0.020878, 0.020885, 0.020956, 0.021053, 0.021984", \
            "0.035823, 0.029577, 0.029139, 0.028894, 0.028793, 0.028788, 0.02893" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0027159;
      rise_capacitance : 0.0027158;
      rise_capacitance_range (0.0027146, 0.0027182);
      fall_capacitance : 0.002716;
      fall_capacitance_range (0.0027146, 0.0027164);
    }
  }
}

library (nutile_typ_1p20V_25C) {
  comment : "nutile: ngspice on Magic-extracted layouts, mos_tt res_typ";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (nutile_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : nutile_typ_1p20V_25C;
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
    cell_leakage_power : 38.516;
    leakage_power () {
      value : 32.393;
      when : "!A";
    }
    leakage_power () {
      value : 44.639;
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
            "0.023237, 0.1029, 0.15745, 0.24754, 0.39828, 0.64946, 1.0679", \
            "0.047616, 0.13634, 0.19106, 0.28131, 0.4322, 0.68348, 1.102", \
            "0.060963, 0.17008, 0.22477, 0.31505, 0.46598, 0.71731, 1.1359", \
            "0.078463, 0.23396, 0.29289, 0.38311, 0.53401, 0.78536, 1.204", \
            "0.10032, 0.32542, 0.41197, 0.51959, 0.67089, 0.9221, 1.3407", \
            "0.1261, 0.44589, 0.57458, 0.73528, 0.93625, 1.1961, 1.6145", \
            "0.15407, 0.5984, 0.78526, 1.0237, 1.3249, 1.6986, 2.1628" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015478, 0.12868, 0.20754, 0.33796, 0.55634, 0.92031, 1.5269", \
            "0.032754, 0.12872, 0.20756, 0.33797, 0.55635, 0.92032, 1.5269", \
            "0.046811, 0.13537, 0.20824, 0.33797, 0.55635, 0.92032, 1.5269", \
            "0.068688, 0.16682, 0.22668, 0.34226, 0.55635, 0.92032, 1.5269", \
            "0.10272, 0.24403, 0.29791, 0.3897, 0.57365, 0.92042, 1.5269", \
            "0.15732, 0.36593, 0.44439, 0.54294, 0.68771, 0.9768, 1.5332", \
            "0.24864, 0.54965, 0.66859, 0.81533, 0.99875, 1.2396, 1.6902" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020256, 0.078721, 0.11877, 0.18494, 0.29566, 0.48018, 0.78769", \
            "0.043987, 0.11395, 0.15412, 0.22038, 0.33119, 0.51576, 0.82329", \
            "0.057559, 0.14935, 0.18947, 0.25572, 0.36654, 0.55113, 0.85869", \
            "0.075766, 0.21065, 0.26024, 0.32698, 0.43771, 0.62225, 0.92979", \
            "0.099301, 0.29831, 0.37265, 0.46427, 0.58096, 0.76519, 1.0725", \
            "0.12833, 0.41749, 0.52976, 0.66841, 0.84016, 1.052, 1.3586", \
            "0.16246, 0.5737, 0.74026, 0.94953, 1.2106, 1.5311, 1.9245" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01066, 0.088486, 0.14274, 0.23246, 0.3827, 0.6331, 1.0504", \
            "0.027023, 0.089253, 0.14276, 0.23247, 0.38272, 0.63311, 1.0504", \
            "0.040095, 0.09889, 0.14561, 0.23247, 0.38272, 0.63311, 1.0504", \
            "0.061193, 0.13442, 0.16968, 0.24253, 0.3831, 0.63311, 1.0504", \
            "0.094959, 0.20515, 0.24506, 0.30022, 0.41355, 0.63796, 1.0504", \
            "0.14984, 0.31828, 0.37802, 0.45165, 0.54642, 0.71941, 1.0743", \
            "0.24201, 0.49546, 0.58848, 0.70102, 0.83916, 1.0123, 1.2767" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0042899, 0.0046288, 0.0046584, 0.0046774, 0.0046894, 0.0046974, 0.0046836", \
            "0.0042101, 0.0044342, 0.0045086, 0.0045705, 0.0046174, 0.0046482, 0.0046547", \
            "0.0043389, 0.0043836, 0.0044485, 0.0045169, 0.0045766, 0.0046221, 0.0046422", \
            "0.0047028, 0.0044417, 0.0044497, 0.0044857, 0.004537, 0.0045865, 0.0046203", \
            "0.0055846, 0.0048249, 0.0047057, 0.0046289, 0.0045982, 0.0046036, 0.0046214", \
            "0.0075623, 0.0059919, 0.0056402, 0.0053243, 0.0050685, 0.0048928, 0.004788", \
            "0.011799, 0.0089727, 0.0082094, 0.0074456, 0.0067208, 0.0060944, 0.0056043" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00065879, -0.00034406, -0.00032174, -0.00030737, -0.00029831, -0.00029278, -0.00028951", \
            "-0.00081213, -0.00050526, -0.00043643, -0.00038439, -0.00034791, -0.00032392, -0.00030868", \
            "-0.00070533, -0.00057045, -0.00049753, -0.00043278, -0.00038232, -0.00034682, -0.00032332", \
            "-0.00036011, -0.0005492, -0.00051589, -0.00046603, -0.0004147, -0.00037215, -0.00034108", \
            "0.00050856, -0.00022142, -0.00031078, -0.00035526, -0.00036294, -0.00035062, -0.00033292", \
            "0.0024804, 0.00088036, 0.00054688, 0.00026429, 5.1057e-05, -8.9067e-05, -0.00017252", \
            "0.0067151, 0.0037955, 0.003018, 0.0022655, 0.0015801, 0.0010112, 0.00057963" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0034065;
      rise_capacitance : 0.0034071;
      rise_capacitance_range (0.0034056, 0.0034078);
      fall_capacitance : 0.003406;
      fall_capacitance_range (0.0033935, 0.0034082);
    }
  }
  cell (nutile_inv_2) {
    area : 10.886;
    cell_leakage_power : 77.032;
    leakage_power () {
      value : 64.786;
      when : "!A";
    }
    leakage_power () {
      value : 89.278;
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
            "0.022848, 0.10473, 0.15931, 0.24941, 0.40017, 0.65135, 1.0698", \
            "0.046297, 0.13799, 0.19279, 0.2831, 0.43403, 0.68533, 1.1039", \
            "0.058807, 0.17167, 0.22642, 0.31677, 0.46776, 0.71914, 1.1378", \
            "0.075068, 0.23573, 0.29447, 0.38475, 0.53572, 0.78713, 1.2058", \
            "0.095292, 0.32767, 0.41386, 0.5212, 0.67251, 0.92379, 1.3425", \
            "0.11895, 0.44882, 0.57702, 0.73731, 0.93796, 1.1977, 1.6162", \
            "0.14411, 0.60218, 0.78843, 1.0263, 1.3271, 1.7004, 2.1644" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.014005, 0.12973, 0.20859, 0.339, 0.55739, 0.92136, 1.528", \
            "0.031298, 0.12975, 0.2086, 0.33902, 0.55739, 0.92135, 1.528", \
            "0.044781, 0.13612, 0.20919, 0.33902, 0.5574, 0.92135, 1.528", \
            "0.065759, 0.16728, 0.22733, 0.34314, 0.5574, 0.92135, 1.528", \
            "0.09863, 0.24461, 0.29831, 0.39025, 0.57444, 0.92143, 1.528", \
            "0.15161, 0.36696, 0.44509, 0.5434, 0.68818, 0.97749, 1.5341", \
            "0.24092, 0.55135, 0.6698, 0.81615, 0.99927, 1.24, 1.6908" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.020011, 0.080101, 0.12017, 0.18634, 0.29708, 0.4816, 0.7891", \
            "0.042853, 0.11523, 0.15544, 0.22174, 0.33257, 0.51715, 0.8247", \
            "0.055596, 0.15057, 0.19073, 0.25703, 0.36789, 0.55251, 0.86008", \
            "0.072745, 0.21215, 0.26151, 0.32824, 0.43902, 0.6236, 0.93116", \
            "0.094667, 0.30023, 0.37425, 0.46562, 0.58219, 0.76648, 1.0739", \
            "0.12157, 0.42004, 0.53185, 0.67014, 0.8416, 1.0533, 1.3599", \
            "0.15296, 0.57708, 0.74304, 0.9518, 1.2125, 1.5327, 1.9258" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0096088, 0.089205, 0.14346, 0.23318, 0.38342, 0.63382, 1.0512", \
            "0.025815, 0.089879, 0.14348, 0.2332, 0.38343, 0.63382, 1.0512", \
            "0.038287, 0.099268, 0.14617, 0.2332, 0.38342, 0.63383, 1.0512", \
            "0.058683, 0.13453, 0.16993, 0.24298, 0.38379, 0.63383, 1.0512", \
            "0.09142, 0.20542, 0.24519, 0.30038, 0.41393, 0.63857, 1.0512", \
            "0.14473, 0.3189, 0.37839, 0.45183, 0.5465, 0.7197, 1.0749", \
            "0.23475, 0.49665, 0.58926, 0.70149, 0.83938, 1.0124, 1.2769" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0095953, 0.010476, 0.010546, 0.010592, 0.010621, 0.010639, 0.010609", \
            "0.0094333, 0.010014, 0.010194, 0.010342, 0.010454, 0.010529, 0.010546", \
            "0.0096954, 0.0098674, 0.01003, 0.010198, 0.010345, 0.010456, 0.010506", \
            "0.010441, 0.0099445, 0.0099896, 0.010095, 0.01023, 0.010358, 0.010445", \
            "0.012235, 0.010679, 0.010462, 0.010336, 0.010309, 0.010352, 0.010419", \
            "0.016238, 0.012989, 0.012303, 0.011691, 0.011206, 0.010885, 0.01071", \
            "0.024767, 0.018926, 0.017416, 0.015906, 0.014476, 0.013247, 0.012298" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.0016589, -0.0008313, -0.00077887, -0.00074506, -0.0007238, -0.00071082, -0.00070311", \
            "-0.001987, -0.0012172, -0.0010531, -0.00092915, -0.00084223, -0.00078502, -0.00074876", \
            "-0.0017665, -0.0013868, -0.001208, -0.0010504, -0.00092792, -0.00084187, -0.00078502", \
            "-0.0010567, -0.0013893, -0.0012888, -0.0011545, -0.0010213, -0.00091248, -0.00083369", \
            "0.00071321, -0.00077366, -0.0009247, -0.00098017, -0.00095954, -0.00090204, -0.00084056", \
            "0.0047034, 0.0013985, 0.00075273, 0.00021362, -0.00018027, -0.00042409, -0.00055626", \
            "0.01323, 0.0072001, 0.005665, 0.0041807, 0.0028345, 0.0017275, 0.00090023" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0074829;
      rise_capacitance : 0.0074835;
      rise_capacitance_range (0.0074811, 0.0074888);
      fall_capacitance : 0.0074823;
      fall_capacitance_range (0.0074645, 0.0074857);
    }
  }
  cell (nutile_inv_4) {
    area : 18.144;
    cell_leakage_power : 154.06;
    leakage_power () {
      value : 129.57;
      when : "!A";
    }
    leakage_power () {
      value : 178.56;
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
            "0.020667, 0.10365, 0.15823, 0.24834, 0.39909, 0.65028, 1.0687", \
            "0.041721, 0.13692, 0.19171, 0.28203, 0.43295, 0.68426, 1.1028", \
            "0.052454, 0.1706, 0.22535, 0.31569, 0.46669, 0.71806, 1.1367", \
            "0.06625, 0.23442, 0.2934, 0.38368, 0.53465, 0.78605, 1.2048", \
            "0.083217, 0.32572, 0.41239, 0.52009, 0.67144, 0.92272, 1.3414", \
            "0.10265, 0.44595, 0.57483, 0.73566, 0.93673, 1.1966, 1.6151", \
            "0.1224, 0.59808, 0.78522, 1.0239, 1.3253, 1.699, 2.1633" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.011229, 0.12824, 0.2071, 0.33751, 0.55589, 0.91987, 1.5265", \
            "0.028638, 0.12828, 0.20712, 0.33753, 0.55591, 0.91986, 1.5265", \
            "0.040979, 0.13482, 0.20775, 0.33753, 0.55591, 0.91986, 1.5265", \
            "0.060228, 0.16625, 0.2261, 0.34173, 0.5559, 0.91986, 1.5265", \
            "0.090696, 0.24347, 0.29739, 0.38912, 0.57311, 0.91995, 1.5265", \
            "0.14046, 0.36528, 0.44382, 0.54243, 0.68714, 0.97623, 1.5327", \
            "0.226, 0.5488, 0.66788, 0.81473, 0.9982, 1.239, 1.6896" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.018392, 0.079323, 0.11939, 0.18556, 0.2963, 0.48082, 0.78833", \
            "0.038912, 0.11445, 0.15467, 0.22096, 0.33179, 0.51637, 0.82392", \
            "0.050056, 0.14979, 0.18996, 0.25626, 0.36712, 0.55173, 0.8593", \
            "0.064854, 0.21104, 0.26068, 0.32747, 0.43824, 0.62282, 0.93039", \
            "0.083634, 0.29859, 0.37302, 0.4647, 0.58142, 0.76571, 1.0731", \
            "0.10632, 0.41757, 0.52999, 0.66875, 0.84057, 1.0525, 1.3591", \
            "0.13224, 0.57346, 0.74025, 0.9497, 1.2109, 1.5315, 1.9249" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0079054, 0.088177, 0.14243, 0.23215, 0.38239, 0.63279, 1.0501", \
            "0.023762, 0.088882, 0.14244, 0.23216, 0.38241, 0.6328, 1.0501", \
            "0.035335, 0.098433, 0.14521, 0.23217, 0.38241, 0.63279, 1.0501", \
            "0.054054, 0.13392, 0.16919, 0.24209, 0.38277, 0.6328, 1.0501", \
            "0.084497, 0.20457, 0.24452, 0.29971, 0.41309, 0.63759, 1.0501", \
            "0.1346, 0.31758, 0.37741, 0.45109, 0.5459, 0.71892, 1.0739", \
            "0.22063, 0.4946, 0.58774, 0.70038, 0.83857, 1.0117, 1.2762" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.01696, 0.018933, 0.019075, 0.019167, 0.019226, 0.019262, 0.019219", \
            "0.016841, 0.018008, 0.018369, 0.018668, 0.018891, 0.019042, 0.019083", \
            "0.017439, 0.017719, 0.018045, 0.018383, 0.018676, 0.018896, 0.019007", \
            "0.019035, 0.017882, 0.017968, 0.018178, 0.018447, 0.018704, 0.018883", \
            "0.02277, 0.019365, 0.018924, 0.018666, 0.018608, 0.018695, 0.018828", \
            "0.030976, 0.024009, 0.02262, 0.021387, 0.020409, 0.019763, 0.019409", \
            "0.048268, 0.035923, 0.032875, 0.029834, 0.026961, 0.024494, 0.022596" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.0032896, -0.0013859, -0.0012795, -0.0012115, -0.0011688, -0.0011429, -0.0011274", \
            "-0.0037398, -0.0021601, -0.0018288, -0.0015794, -0.0014052, -0.0012908, -0.0012184", \
            "-0.0032046, -0.0024972, -0.0021377, -0.0018213, -0.001576, -0.001404, -0.0012906", \
            "-0.0016738, -0.0024947, -0.0022956, -0.0020276, -0.0017615, -0.0015444, -0.0013874", \
            "0.0020239, -0.0012483, -0.0015583, -0.0016738, -0.001635, -0.0015216, -0.0013999", \
            "0.010205, 0.0031215, 0.0018133, 0.00072432, -7.0167e-05, -0.00056187, -0.00082887", \
            "0.027491, 0.014767, 0.011666, 0.0086772, 0.0059712, 0.0037488, 0.0020888" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.014839;
      rise_capacitance : 0.01484;
      rise_capacitance_range (0.014834, 0.014847);
      fall_capacitance : 0.014838;
      fall_capacitance_range (0.014803, 0.014846);
    }
  }
  cell (nutile_nand2_1) {
    area : 10.886;
    cell_leakage_power : 50.703;
    leakage_power () {
      value : 38.022;
      when : "!A&!B";
    }
    leakage_power () {
      value : 39.139;
      when : "!A&B";
    }
    leakage_power () {
      value : 36.374;
      when : "A&!B";
    }
    leakage_power () {
      value : 89.278;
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
            "0.030912, 0.11118, 0.16581, 0.25595, 0.40673, 0.65793, 1.0761", \
            "0.059529, 0.14411, 0.19907, 0.28951, 0.44053, 0.69191, 1.1102", \
            "0.077459, 0.17756, 0.23251, 0.32303, 0.47417, 0.72565, 1.1441", \
            "0.1019, 0.24267, 0.30038, 0.39082, 0.54197, 0.79352, 1.2122", \
            "0.13452, 0.33815, 0.42189, 0.52742, 0.67863, 0.93006, 1.3488", \
            "0.17762, 0.46637, 0.59019, 0.74709, 0.94526, 1.204, 1.6226", \
            "0.23413, 0.63487, 0.8133, 1.0445, 1.3401, 1.7096, 2.1713" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02365, 0.13686, 0.21572, 0.34614, 0.56452, 0.92849, 1.5351", \
            "0.038572, 0.13688, 0.21573, 0.34615, 0.56453, 0.92849, 1.5351", \
            "0.054949, 0.14206, 0.21605, 0.34616, 0.56453, 0.92849, 1.5351", \
            "0.080682, 0.17158, 0.2328, 0.34963, 0.56454, 0.92849, 1.5351", \
            "0.11994, 0.24869, 0.30176, 0.39509, 0.58051, 0.92851, 1.5351", \
            "0.18166, 0.3713, 0.44831, 0.54612, 0.69206, 0.98296, 1.5408", \
            "0.28283, 0.55494, 0.67095, 0.81657, 1, 1.242, 1.6953" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031653, 0.11214, 0.16732, 0.25846, 0.41097, 0.6651, 1.0886", \
            "0.057184, 0.14241, 0.19781, 0.28914, 0.4418, 0.69602, 1.1196", \
            "0.072821, 0.17318, 0.22852, 0.31986, 0.47256, 0.72683, 1.1504", \
            "0.093501, 0.23205, 0.29103, 0.38208, 0.53465, 0.78887, 1.2125", \
            "0.11914, 0.31632, 0.39975, 0.50745, 0.66015, 0.91386, 1.3372", \
            "0.14847, 0.42676, 0.5473, 0.70233, 0.90237, 1.1659, 1.5878", \
            "0.17747, 0.56488, 0.73695, 0.96106, 1.2511, 1.6208, 2.0938" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022628, 0.12799, 0.20132, 0.3226, 0.52567, 0.86413, 1.4282", \
            "0.03624, 0.12802, 0.20134, 0.32262, 0.52569, 0.86413, 1.4282", \
            "0.05099, 0.13357, 0.20189, 0.32263, 0.52568, 0.86413, 1.4282", \
            "0.07515, 0.16276, 0.21906, 0.32687, 0.52569, 0.86413, 1.4282", \
            "0.11358, 0.23393, 0.28697, 0.37256, 0.54332, 0.86449, 1.4282", \
            "0.17545, 0.34848, 0.42103, 0.51662, 0.65468, 0.92167, 1.4363", \
            "0.27773, 0.52699, 0.63204, 0.76687, 0.94274, 1.1792, 1.5936" \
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
            "0.036931, 0.117, 0.17169, 0.2619, 0.41275, 0.66401, 1.0822", \
            "0.06852, 0.1504, 0.20527, 0.29564, 0.44662, 0.69797, 1.1163", \
            "0.09092, 0.18413, 0.23899, 0.32939, 0.48042, 0.73182, 1.1502", \
            "0.12212, 0.25063, 0.30717, 0.3975, 0.5485, 0.7999, 1.2184", \
            "0.164, 0.35067, 0.43143, 0.53453, 0.68551, 0.93675, 1.3553", \
            "0.21987, 0.48584, 0.60523, 0.75837, 0.95355, 1.2111, 1.6294", \
            "0.29511, 0.66473, 0.83687, 1.0625, 1.3533, 1.7192, 2.1786" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029739, 0.1434, 0.22239, 0.35294, 0.57146, 0.93559, 1.5424", \
            "0.040474, 0.14344, 0.22241, 0.35296, 0.57147, 0.93559, 1.5424", \
            "0.057688, 0.14765, 0.22258, 0.35296, 0.57147, 0.93559, 1.5424", \
            "0.08478, 0.17516, 0.23796, 0.35598, 0.57147, 0.93559, 1.5423", \
            "0.12562, 0.25127, 0.30456, 0.39975, 0.5866, 0.9356, 1.5424", \
            "0.18706, 0.37485, 0.45122, 0.54868, 0.69617, 0.98877, 1.5478", \
            "0.28276, 0.55875, 0.67448, 0.8196, 1.0027, 1.2455, 1.7007" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037255, 0.11718, 0.17231, 0.26342, 0.41591, 0.67002, 1.0935", \
            "0.063945, 0.14676, 0.20211, 0.29337, 0.44598, 0.70017, 1.1237", \
            "0.081507, 0.1748, 0.23029, 0.32169, 0.4744, 0.72867, 1.1523", \
            "0.10481, 0.22768, 0.28665, 0.37834, 0.53127, 0.7857, 1.2094", \
            "0.13175, 0.30824, 0.38494, 0.49008, 0.64502, 0.89983, 1.3238", \
            "0.16148, 0.41953, 0.52812, 0.66953, 0.86024, 1.1273, 1.5521", \
            "0.19497, 0.56298, 0.72126, 0.92458, 1.1879, 1.5337, 2.0058" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022648, 0.12799, 0.20132, 0.3226, 0.52567, 0.86413, 1.4282", \
            "0.029418, 0.12803, 0.20135, 0.32262, 0.52569, 0.86413, 1.4282", \
            "0.040021, 0.13142, 0.20173, 0.32262, 0.52569, 0.86413, 1.4282", \
            "0.060725, 0.1512, 0.21341, 0.32589, 0.52568, 0.86413, 1.4282", \
            "0.09872, 0.20432, 0.26223, 0.35842, 0.53923, 0.86489, 1.4282", \
            "0.16253, 0.3004, 0.36701, 0.46521, 0.62067, 0.908, 1.4363", \
            "0.26038, 0.46011, 0.54808, 0.66743, 0.839, 1.0998, 1.5535" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0060984, 0.0065602, 0.0066061, 0.0066364, 0.0066561, 0.0066682, 0.0066729", \
            "0.0058221, 0.0062502, 0.006376, 0.0064795, 0.0065565, 0.0066082, 0.0066478", \
            "0.0059182, 0.0061295, 0.0062537, 0.0063774, 0.0064821, 0.00656, 0.0066259", \
            "0.0062703, 0.0061304, 0.0061873, 0.0062815, 0.0063896, 0.0064868, 0.0065831", \
            "0.007184, 0.0065239, 0.006424, 0.0063813, 0.0063992, 0.0064563, 0.0065505", \
            "0.0093029, 0.007833, 0.0074688, 0.0071421, 0.0068899, 0.0067354, 0.0066805", \
            "0.013934, 0.011211, 0.010403, 0.0095775, 0.0087845, 0.0081005, 0.0075778" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00038618, 0.00067394, 0.00069995, 0.00071724, 0.00072839, 0.00073527, 0.00073904", \
            "0.00011292, 0.00047541, 0.00055725, 0.00062054, 0.00066568, 0.00069572, 0.00071459", \
            "0.00017931, 0.00038932, 0.00047846, 0.00055835, 0.00062138, 0.00066614, 0.00069566", \
            "0.00050244, 0.00039643, 0.00044469, 0.00051039, 0.00057679, 0.00063176, 0.00067173", \
            "0.0013877, 0.00074955, 0.0006642, 0.00062578, 0.00062698, 0.00064932, 0.00067591", \
            "0.0034841, 0.0019804, 0.0016301, 0.0013272, 0.0010965, 0.00094528, 0.00085653", \
            "0.0080957, 0.0052599, 0.0044325, 0.0036143, 0.0028557, 0.0022175, 0.0017288" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0082632, 0.0084332, 0.0084512, 0.0084623, 0.0084675, 0.0084683, 0.0084567", \
            "0.0080024, 0.0082329, 0.0082962, 0.0083476, 0.0083847, 0.0084057, 0.0084175", \
            "0.0080763, 0.0081753, 0.0082368, 0.0082975, 0.0083474, 0.0083814, 0.0084095", \
            "0.0083826, 0.0082288, 0.0082405, 0.0082741, 0.0083174, 0.0083548, 0.0083985", \
            "0.0092234, 0.0086489, 0.0085301, 0.0084478, 0.0084073, 0.0083963, 0.0084219", \
            "0.011201, 0.0099738, 0.00961, 0.0092668, 0.0089769, 0.0087645, 0.0086363", \
            "0.015516, 0.013377, 0.012596, 0.011767, 0.010951, 0.010225, 0.0096399" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00052294, 0.00070007, 0.00071668, 0.00072776, 0.00073482, 0.00073916, 0.00074138", \
            "0.00025245, 0.00055411, 0.00061319, 0.00065812, 0.00068986, 0.00071087, 0.00072394", \
            "0.00020741, 0.00046618, 0.00054046, 0.00060383, 0.00065239, 0.00068632, 0.00070839", \
            "0.00027736, 0.00040136, 0.00046796, 0.00053802, 0.00060083, 0.0006497, 0.000684", \
            "0.00074979, 0.00053246, 0.00053135, 0.00055393, 0.00059248, 0.00063421, 0.00066973", \
            "0.0023667, 0.0013255, 0.0011303, 0.0009752, 0.00086706, 0.00080381, 0.00077201", \
            "0.0064303, 0.0039488, 0.0032922, 0.002684, 0.0021515, 0.0017207, 0.0013976" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0041406;
      rise_capacitance : 0.004141;
      rise_capacitance_range (0.0041401, 0.0041416);
      fall_capacitance : 0.0041402;
      fall_capacitance_range (0.0041329, 0.004142);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0039692;
      rise_capacitance : 0.0040047;
      rise_capacitance_range (0.004003, 0.0040052);
      fall_capacitance : 0.0039337;
      fall_capacitance_range (0.0039229, 0.0039383);
    }
  }
  cell (nutile_nor2_1) {
    area : 10.886;
    cell_leakage_power : 43.691;
    leakage_power () {
      value : 64.786;
      when : "!A&!B";
    }
    leakage_power () {
      value : 37.431;
      when : "!A&B";
    }
    leakage_power () {
      value : 60.866;
      when : "A&!B";
    }
    leakage_power () {
      value : 11.682;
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
            "0.050806, 0.21669, 0.33028, 0.51779, 0.83153, 1.3543, 2.2254", \
            "0.077714, 0.24328, 0.35735, 0.54534, 0.85947, 1.3825, 2.2538", \
            "0.097631, 0.27124, 0.38522, 0.57329, 0.88757, 1.4108, 2.2822", \
            "0.12476, 0.32932, 0.44266, 0.63037, 0.94456, 1.4678, 2.3394", \
            "0.16086, 0.43887, 0.56063, 0.74714, 1.0604, 1.5832, 2.4546", \
            "0.2093, 0.58912, 0.75916, 0.9818, 1.2958, 1.8165, 2.6865", \
            "0.2745, 0.78418, 1.0205, 1.3333, 1.7452, 2.2902, 3.156" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04597, 0.27281, 0.43073, 0.6919, 1.1292, 1.858, 3.0727", \
            "0.054506, 0.27283, 0.43075, 0.69191, 1.1292, 1.858, 3.0727", \
            "0.073031, 0.27284, 0.43074, 0.69191, 1.1292, 1.858, 3.0727", \
            "0.099861, 0.28525, 0.43216, 0.69191, 1.1292, 1.858, 3.0727", \
            "0.14055, 0.34645, 0.4702, 0.70241, 1.1292, 1.858, 3.0727", \
            "0.20374, 0.48225, 0.60742, 0.80071, 1.1707, 1.8597, 3.0727", \
            "0.30674, 0.6847, 0.85628, 1.0832, 1.4039, 1.9891, 3.0952" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024949, 0.083388, 0.12344, 0.18961, 0.30034, 0.48485, 0.79236", \
            "0.052596, 0.11866, 0.15887, 0.22515, 0.33596, 0.52053, 0.82807", \
            "0.069095, 0.15396, 0.19417, 0.26047, 0.37132, 0.55592, 0.86348", \
            "0.091367, 0.21671, 0.26509, 0.33165, 0.44244, 0.62702, 0.93458", \
            "0.11936, 0.30637, 0.37917, 0.4695, 0.58553, 0.76987, 1.0773", \
            "0.15154, 0.42742, 0.53796, 0.67517, 0.84565, 1.0564, 1.3632", \
            "0.18327, 0.58277, 0.74838, 0.95674, 1.2169, 1.5365, 1.929" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015144, 0.093039, 0.14729, 0.23701, 0.38725, 0.63766, 1.055", \
            "0.030107, 0.093445, 0.14732, 0.23704, 0.38726, 0.63766, 1.055", \
            "0.045078, 0.10192, 0.14957, 0.23704, 0.38726, 0.63766, 1.055", \
            "0.069887, 0.13606, 0.17223, 0.2461, 0.38752, 0.63766, 1.055", \
            "0.10992, 0.20837, 0.24713, 0.3024, 0.41678, 0.64211, 1.055", \
            "0.17445, 0.32559, 0.38276, 0.45457, 0.5484, 0.72232, 1.0782", \
            "0.28044, 0.51218, 0.60046, 0.70887, 0.84388, 1.015, 1.2795" \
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
            "0.057996, 0.22266, 0.33612, 0.52355, 0.83724, 1.36, 2.2311", \
            "0.084206, 0.24931, 0.36316, 0.55095, 0.86491, 1.3878, 2.2591", \
            "0.10269, 0.27364, 0.38759, 0.57553, 0.88967, 1.4127, 2.2841", \
            "0.12816, 0.32256, 0.43656, 0.62461, 0.93893, 1.4622, 2.3337", \
            "0.16035, 0.41169, 0.5349, 0.72321, 1.0376, 1.561, 2.4328", \
            "0.20413, 0.54213, 0.69828, 0.91601, 1.2363, 1.7599, 2.6317", \
            "0.2634, 0.72224, 0.93125, 1.2133, 1.6041, 2.1586, 3.0309" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045968, 0.27281, 0.43073, 0.6919, 1.1292, 1.858, 3.0727", \
            "0.049877, 0.27282, 0.43075, 0.69191, 1.1292, 1.858, 3.0727", \
            "0.062087, 0.27282, 0.43075, 0.69191, 1.1292, 1.858, 3.0727", \
            "0.084644, 0.28181, 0.43237, 0.69191, 1.1292, 1.858, 3.0727", \
            "0.12511, 0.32504, 0.45969, 0.70132, 1.1292, 1.858, 3.0727", \
            "0.18857, 0.42635, 0.55865, 0.77191, 1.163, 1.8618, 3.0727", \
            "0.28598, 0.5928, 0.74873, 0.97749, 1.3316, 1.9597, 3.0972" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027779, 0.086795, 0.127, 0.19329, 0.30413, 0.48873, 0.7963", \
            "0.058665, 0.12213, 0.1624, 0.22875, 0.33962, 0.52425, 0.83184", \
            "0.078897, 0.15755, 0.19781, 0.26415, 0.37502, 0.55965, 0.86724", \
            "0.1071, 0.2221, 0.26909, 0.33547, 0.44625, 0.63083, 0.93838", \
            "0.14412, 0.31541, 0.38582, 0.47433, 0.58952, 0.77381, 1.0812", \
            "0.19034, 0.44252, 0.54918, 0.68327, 0.85142, 1.0606, 1.3673", \
            "0.24525, 0.6084, 0.76758, 0.97066, 1.2268, 1.5434, 1.9338" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019155, 0.09722, 0.15153, 0.24133, 0.39165, 0.64214, 1.0596", \
            "0.032191, 0.097526, 0.15156, 0.24135, 0.39166, 0.64215, 1.0596", \
            "0.047494, 0.10538, 0.15358, 0.24136, 0.39166, 0.64215, 1.0596", \
            "0.072981, 0.13807, 0.17538, 0.24999, 0.39188, 0.64215, 1.0596", \
            "0.11377, 0.21053, 0.24923, 0.30517, 0.42051, 0.64644, 1.0596", \
            "0.17794, 0.32788, 0.38496, 0.45673, 0.55071, 0.72585, 1.0825", \
            "0.28003, 0.51314, 0.60193, 0.7107, 0.84595, 1.0172, 1.2827" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0063103, 0.0066347, 0.0066673, 0.0066894, 0.0067034, 0.006713, 0.0067178", \
            "0.0061023, 0.0064058, 0.0064937, 0.0065671, 0.006623, 0.0066602, 0.0066851", \
            "0.006174, 0.0063184, 0.0064027, 0.0064885, 0.006563, 0.0066194, 0.0066583", \
            "0.0064436, 0.0063265, 0.0063609, 0.006422, 0.0064958, 0.0065642, 0.0066192", \
            "0.0071456, 0.0066226, 0.0065411, 0.0065006, 0.0065047, 0.0065393, 0.0065369", \
            "0.0087914, 0.0076115, 0.0073245, 0.0070674, 0.006867, 0.0067412, 0.0066486", \
            "0.012447, 0.010184, 0.0095486, 0.0088994, 0.008278, 0.0077438, 0.0073262" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00034478, -5.0025e-05, -2.8025e-05, -1.3789e-05, -4.8205e-06, 6.5171e-07, 3.9486e-06", \
            "-0.00065014, -0.00019441, -0.00011734, -6.1629e-05, -2.3672e-05, 8.7877e-07, 1.6306e-05", \
            "-0.00063902, -0.00028839, -0.00019166, -0.00011427, -5.7867e-05, -1.9808e-05, 4.7359e-06", \
            "-0.00040743, -0.00034162, -0.00025661, -0.00017218, -0.00010139, -4.9218e-05, -1.3723e-05", \
            "0.00029429, -0.00015035, -0.00016192, -0.00013677, -9.3932e-05, -5.1271e-05, -1.7405e-05", \
            "0.0019873, 0.00074007, 0.00049567, 0.00031266, 0.00019568, 0.00013073, 9.6368e-05", \
            "0.005721, 0.0032905, 0.002619, 0.0019875, 0.0014405, 0.0010116, 0.00069818" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0078008, 0.0080032, 0.0080244, 0.0080386, 0.008048, 0.0080531, 0.0080561", \
            "0.0075873, 0.0078392, 0.0079018, 0.0079532, 0.0079916, 0.0080171, 0.0080341", \
            "0.0075533, 0.0077524, 0.0078215, 0.0078875, 0.0079424, 0.0079835, 0.0080121", \
            "0.0076101, 0.007695, 0.0077483, 0.0078126, 0.0078788, 0.0079355, 0.0079786", \
            "0.0080066, 0.0077817, 0.0077732, 0.0077871, 0.0078232, 0.0078706, 0.0078684", \
            "0.0093913, 0.0084504, 0.0082719, 0.0081281, 0.0080283, 0.0079769, 0.0079295", \
            "0.012749, 0.010629, 0.010078, 0.0095543, 0.0090865, 0.0087092, 0.0084229" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00023054, 0.00031622, 0.0003236, 0.00032842, 0.00033147, 0.00033324, 0.00033384", \
            "-2.4352e-05, 0.0001913, 0.00022802, 0.00025483, 0.00027318, 0.0002849, 0.00029191", \
            "-2.3144e-05, 0.00014235, 0.00018801, 0.00022475, 0.00025162, 0.00026962, 0.00028089", \
            "0.00018174, 0.00014875, 0.00017872, 0.00021087, 0.00023872, 0.00025936, 0.00027315", \
            "0.00082309, 0.0003838, 0.00032745, 0.00029729, 0.00028466, 0.00028046, 0.00027877", \
            "0.0024356, 0.0013312, 0.0010588, 0.00082909, 0.0006529, 0.00052747, 0.00044067", \
            "0.0060067, 0.0039712, 0.0032924, 0.0026191, 0.00201, 0.0015094, 0.0011248" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0037162;
      rise_capacitance : 0.0037167;
      rise_capacitance_range (0.0037159, 0.0037198);
      fall_capacitance : 0.0037157;
      fall_capacitance_range (0.0037007, 0.0037172);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003543;
      rise_capacitance : 0.0035432;
      rise_capacitance_range (0.0035384, 0.0035476);
      fall_capacitance : 0.0035427;
      fall_capacitance_range (0.0035301, 0.0035465);
    }
  }
  cell (nutile_clkbuf_2) {
    area : 14.515;
    cell_leakage_power : 123.64;
    leakage_power () {
      value : 150.72;
      when : "!A";
    }
    leakage_power () {
      value : 96.563;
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
            "0.071127, 0.1591, 0.21391, 0.30415, 0.45498, 0.70621, 1.1248", \
            "0.106, 0.19365, 0.24854, 0.33886, 0.48977, 0.74104, 1.1597", \
            "0.13817, 0.2263, 0.28118, 0.37153, 0.52248, 0.7738, 1.1925", \
            "0.18589, 0.27858, 0.33317, 0.42332, 0.57418, 0.82546, 1.2441", \
            "0.25164, 0.35385, 0.40827, 0.49818, 0.64862, 0.89954, 1.318", \
            "0.33882, 0.45855, 0.513, 0.60217, 0.75212, 1.0027, 1.4205", \
            "0.45267, 0.6001, 0.65792, 0.74694, 0.89592, 1.1456, 1.5628" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.021352, 0.13181, 0.21035, 0.34066, 0.55899, 0.92293, 1.5295", \
            "0.021818, 0.13184, 0.21035, 0.34066, 0.559, 0.92293, 1.5295", \
            "0.02519, 0.13196, 0.21038, 0.34067, 0.559, 0.92294, 1.5295", \
            "0.033472, 0.13364, 0.21098, 0.34076, 0.559, 0.92293, 1.5295", \
            "0.046815, 0.13923, 0.21401, 0.34231, 0.55973, 0.9231, 1.5295", \
            "0.066919, 0.15284, 0.22176, 0.34632, 0.56218, 0.92466, 1.5303", \
            "0.09742, 0.18366, 0.24285, 0.35789, 0.56796, 0.92839, 1.5328" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.084263, 0.15902, 0.20008, 0.26678, 0.37782, 0.56242, 0.8588", \
            "0.11771, 0.19233, 0.23343, 0.30017, 0.41124, 0.59589, 0.8942", \
            "0.15034, 0.22521, 0.26635, 0.33312, 0.44423, 0.62892, 0.92877", \
            "0.20004, 0.28021, 0.3214, 0.38801, 0.499, 0.68365, 0.98579", \
            "0.26706, 0.35733, 0.39932, 0.46622, 0.57716, 0.7613, 1.0659", \
            "0.35326, 0.46011, 0.50389, 0.57106, 0.68158, 0.86573, 1.1721", \
            "0.46198, 0.59324, 0.64217, 0.71176, 0.82226, 1.0055, 1.3118" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.023478, 0.099229, 0.15194, 0.24065, 0.39046, 0.64073, 1.058", \
            "0.023817, 0.099323, 0.15197, 0.24067, 0.39046, 0.64073, 1.058", \
            "0.025606, 0.099499, 0.15205, 0.24069, 0.39046, 0.64073, 1.058", \
            "0.034203, 0.10272, 0.15368, 0.2412, 0.39052, 0.64073, 1.058", \
            "0.048032, 0.11175, 0.16005, 0.24517, 0.39247, 0.64146, 1.058", \
            "0.068952, 0.12937, 0.17276, 0.25317, 0.39742, 0.64471, 1.0601", \
            "0.1002, 0.16236, 0.19967, 0.27158, 0.4081, 0.65077, 1.0645" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0075257, 0.0084315, 0.0085243, 0.0085819, 0.0086167, 0.0086361, 0.0086143", \
            "0.0073082, 0.0080747, 0.0082111, 0.0083107, 0.0083779, 0.0084173, 0.0084089", \
            "0.0072837, 0.0079027, 0.0080551, 0.0081811, 0.0082735, 0.0083357, 0.0083431", \
            "0.0074911, 0.0078666, 0.0080178, 0.0081606, 0.0082806, 0.0083685, 0.0083995", \
            "0.0081459, 0.0081291, 0.008253, 0.0083922, 0.0085254, 0.0086376, 0.008698", \
            "0.0097718, 0.0090689, 0.0091336, 0.0092356, 0.009358, 0.0094784, 0.009569", \
            "0.013343, 0.011468, 0.011425, 0.011447, 0.011519, 0.011618, 0.011719" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.011381, 0.0123, 0.012389, 0.012446, 0.012482, 0.012513, 0.013066", \
            "0.011174, 0.011997, 0.012118, 0.012202, 0.012257, 0.012311, 0.013688", \
            "0.011177, 0.011871, 0.012018, 0.012129, 0.012207, 0.012283, 0.014237", \
            "0.01143, 0.011851, 0.01201, 0.012146, 0.01225, 0.012352, 0.014971", \
            "0.012183, 0.012122, 0.012266, 0.012411, 0.012536, 0.012655, 0.01553", \
            "0.013937, 0.013058, 0.013148, 0.013268, 0.013394, 0.013516, 0.015551", \
            "0.017594, 0.015433, 0.015411, 0.01546, 0.01555, 0.015653, 0.016304" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0026033;
      rise_capacitance : 0.0026032;
      rise_capacitance_range (0.0026025, 0.0026037);
      fall_capacitance : 0.0026035;
      fall_capacitance_range (0.0026032, 0.0026038);
    }
  }
}

/* Hand-made test input for Yosys mapping, not a characterised model: DLLx2_ASAP7_75t_R is the 0.70 V DHLx1_ASAP7_75t_R with its enable inverted. */
library (opvar_asap7sc7p5t_SEQ_mapping_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }

  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.46858;
      rise_capacitance : 0.468577;
      fall_capacitance : 0.46858;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.551489;
      rise_capacitance : 0.551489;
      fall_capacitance : 0.534761;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.3416, 26.1251, 32.7845, 44.9029, 68.4079, 115.178, 208.603", \
            "23.5998, 27.3816, 34.0414, 46.1613, 69.667, 116.437, 209.862", \
            "25.7839, 29.5617, 36.2213, 48.3452, 71.8551, 118.628, 212.055", \
            "29.8811, 33.6659, 40.3365, 52.4729, 75.9942, 122.775, 216.206", \
            "36.6263, 40.5363, 47.332, 59.5583, 83.1102, 129.906, 223.347", \
            "46.4914, 50.6271, 57.6148, 69.9522, 93.608, 140.469, 233.92", \
            "59.7208, 64.382, 71.8113, 84.3709, 108.055, 154.96, 248.511" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.5718, 18.8776, 31.1838, 56.0612, 106.493, 208.322, 412.878", \
            "12.5779, 18.8789, 31.1826, 56.06, 106.492, 208.322, 412.878", \
            "12.5806, 18.887, 31.1882, 56.0622, 106.493, 208.322, 412.878", \
            "12.7629, 19.0117, 31.2607, 56.0943, 106.504, 208.325, 412.879", \
            "13.534, 19.73, 31.837, 56.4778, 106.708, 208.391, 412.894", \
            "15.0908, 21.1218, 32.9309, 57.2565, 107.17, 208.652, 413.038", \
            "18.2907, 24.1102, 35.3292, 58.8181, 108.031, 209.066, 413.266" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9109, 29.5948, 35.7508, 46.3355, 66.2606, 105.637, 184.209", \
            "27.1138, 30.7969, 36.9534, 47.539, 67.4647, 106.842, 185.414", \
            "29.3217, 33.0006, 39.1574, 49.7463, 69.6752, 109.054, 187.627", \
            "33.6552, 37.3319, 43.4947, 54.0946, 74.0332, 113.419, 191.996", \
            "41.0931, 44.9263, 51.2475, 61.9352, 81.9113, 121.314, 199.9", \
            "52.0249, 56.175, 62.8332, 73.7881, 93.9282, 133.408, 212.004", \
            "67.6047, 72.3129, 79.5713, 90.9451, 111.242, 150.769, 229.482" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7846, 16.8672, 26.4051, 45.377, 83.9814, 162.592, 321.257", \
            "11.789, 16.8721, 26.4061, 45.376, 83.9822, 162.592, 321.257", \
            "11.7926, 16.8787, 26.4121, 45.3789, 83.9819, 162.592, 321.257", \
            "11.8659, 16.9359, 26.4454, 45.3966, 83.9879, 162.593, 321.258", \
            "12.779, 17.7932, 27.1355, 45.8592, 84.2298, 162.68, 321.286", \
            "14.5092, 19.5127, 28.6999, 47.0988, 85.0541, 163.13, 321.495", \
            "17.5091, 22.5429, 31.4546, 49.2205, 86.3881, 163.851, 321.857" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.9541, 40.7076, 47.338, 59.4599, 82.9827, 129.774, 223.215", \
            "38.4274, 42.181, 48.8116, 60.9329, 84.4556, 131.247, 224.689", \
            "41.449, 45.2022, 51.8332, 63.9542, 87.4762, 134.267, 227.709", \
            "47.0928, 50.8484, 57.4807, 69.5997, 93.1194, 139.91, 233.352", \
            "55.5145, 59.2711, 65.9063, 78.0243, 101.54, 148.328, 241.77", \
            "67.3033, 71.0688, 77.7108, 89.829, 113.337, 160.122, 253.562", \
            "83.1677, 86.9355, 93.5845, 105.707, 129.217, 175.997, 269.433" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.5797, 18.9038, 31.2147, 56.0816, 106.51, 208.325, 412.877", \
            "12.58, 18.9006, 31.2156, 56.0818, 106.51, 208.326, 412.878", \
            "12.5853, 18.9012, 31.2144, 56.0802, 106.51, 208.326, 412.878", \
            "12.5834, 18.8959, 31.2126, 56.0808, 106.511, 208.326, 412.878", \
            "12.5679, 18.8848, 31.2047, 56.0774, 106.511, 208.326, 412.878", \
            "12.5735, 18.9, 31.2126, 56.0796, 106.509, 208.322, 412.874", \
            "12.5588, 18.8881, 31.2104, 56.0848, 106.517, 208.325, 412.876" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.5652, 38.2665, 44.376, 55.0063, 74.94, 114.313, 192.881", \
            "36.0439, 39.7447, 45.8544, 56.4846, 76.4184, 115.791, 194.36", \
            "39.0369, 42.7376, 48.8472, 59.4783, 79.4123, 118.785, 197.353", \
            "44.5783, 48.276, 54.3865, 65.0209, 84.9574, 124.331, 202.9", \
            "53.2996, 57.0089, 63.1338, 73.7811, 93.7261, 133.105, 211.675", \
            "65.9315, 69.6657, 75.8178, 86.4944, 106.463, 145.855, 224.431", \
            "83.7354, 87.5523, 93.7816, 104.52, 124.522, 163.926, 242.514" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.8609, 16.8679, 26.416, 45.3818, 84.0192, 162.626, 321.262", \
            "11.8522, 16.8619, 26.4172, 45.3831, 84.0178, 162.626, 321.262", \
            "11.8619, 16.8691, 26.4139, 45.3829, 84.0194, 162.627, 321.262", \
            "11.8719, 16.8801, 26.4212, 45.3864, 84.0203, 162.627, 321.262", \
            "11.9929, 16.9884, 26.5107, 45.4337, 84.0406, 162.634, 321.265", \
            "12.2757, 17.2295, 26.6851, 45.5507, 84.1115, 162.67, 321.283", \
            "12.9873, 17.8392, 27.1534, 45.8573, 84.2732, 162.738, 321.303" \
          );
        }
      }
    }
  }

  cell (DLLx2_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "!CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.46858;
      rise_capacitance : 0.468577;
      fall_capacitance : 0.46858;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.551489;
      rise_capacitance : 0.551489;
      fall_capacitance : 0.534761;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.3416, 26.1251, 32.7845, 44.9029, 68.4079, 115.178, 208.603", \
            "23.5998, 27.3816, 34.0414, 46.1613, 69.667, 116.437, 209.862", \
            "25.7839, 29.5617, 36.2213, 48.3452, 71.8551, 118.628, 212.055", \
            "29.8811, 33.6659, 40.3365, 52.4729, 75.9942, 122.775, 216.206", \
            "36.6263, 40.5363, 47.332, 59.5583, 83.1102, 129.906, 223.347", \
            "46.4914, 50.6271, 57.6148, 69.9522, 93.608, 140.469, 233.92", \
            "59.7208, 64.382, 71.8113, 84.3709, 108.055, 154.96, 248.511" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.5718, 18.8776, 31.1838, 56.0612, 106.493, 208.322, 412.878", \
            "12.5779, 18.8789, 31.1826, 56.06, 106.492, 208.322, 412.878", \
            "12.5806, 18.887, 31.1882, 56.0622, 106.493, 208.322, 412.878", \
            "12.7629, 19.0117, 31.2607, 56.0943, 106.504, 208.325, 412.879", \
            "13.534, 19.73, 31.837, 56.4778, 106.708, 208.391, 412.894", \
            "15.0908, 21.1218, 32.9309, 57.2565, 107.17, 208.652, 413.038", \
            "18.2907, 24.1102, 35.3292, 58.8181, 108.031, 209.066, 413.266" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9109, 29.5948, 35.7508, 46.3355, 66.2606, 105.637, 184.209", \
            "27.1138, 30.7969, 36.9534, 47.539, 67.4647, 106.842, 185.414", \
            "29.3217, 33.0006, 39.1574, 49.7463, 69.6752, 109.054, 187.627", \
            "33.6552, 37.3319, 43.4947, 54.0946, 74.0332, 113.419, 191.996", \
            "41.0931, 44.9263, 51.2475, 61.9352, 81.9113, 121.314, 199.9", \
            "52.0249, 56.175, 62.8332, 73.7881, 93.9282, 133.408, 212.004", \
            "67.6047, 72.3129, 79.5713, 90.9451, 111.242, 150.769, 229.482" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7846, 16.8672, 26.4051, 45.377, 83.9814, 162.592, 321.257", \
            "11.789, 16.8721, 26.4061, 45.376, 83.9822, 162.592, 321.257", \
            "11.7926, 16.8787, 26.4121, 45.3789, 83.9819, 162.592, 321.257", \
            "11.8659, 16.9359, 26.4454, 45.3966, 83.9879, 162.593, 321.258", \
            "12.779, 17.7932, 27.1355, 45.8592, 84.2298, 162.68, 321.286", \
            "14.5092, 19.5127, 28.6999, 47.0988, 85.0541, 163.13, 321.495", \
            "17.5091, 22.5429, 31.4546, 49.2205, 86.3881, 163.851, 321.857" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.9541, 40.7076, 47.338, 59.4599, 82.9827, 129.774, 223.215", \
            "38.4274, 42.181, 48.8116, 60.9329, 84.4556, 131.247, 224.689", \
            "41.449, 45.2022, 51.8332, 63.9542, 87.4762, 134.267, 227.709", \
            "47.0928, 50.8484, 57.4807, 69.5997, 93.1194, 139.91, 233.352", \
            "55.5145, 59.2711, 65.9063, 78.0243, 101.54, 148.328, 241.77", \
            "67.3033, 71.0688, 77.7108, 89.829, 113.337, 160.122, 253.562", \
            "83.1677, 86.9355, 93.5845, 105.707, 129.217, 175.997, 269.433" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.5797, 18.9038, 31.2147, 56.0816, 106.51, 208.325, 412.877", \
            "12.58, 18.9006, 31.2156, 56.0818, 106.51, 208.326, 412.878", \
            "12.5853, 18.9012, 31.2144, 56.0802, 106.51, 208.326, 412.878", \
            "12.5834, 18.8959, 31.2126, 56.0808, 106.511, 208.326, 412.878", \
            "12.5679, 18.8848, 31.2047, 56.0774, 106.511, 208.326, 412.878", \
            "12.5735, 18.9, 31.2126, 56.0796, 106.509, 208.322, 412.874", \
            "12.5588, 18.8881, 31.2104, 56.0848, 106.517, 208.325, 412.876" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.5652, 38.2665, 44.376, 55.0063, 74.94, 114.313, 192.881", \
            "36.0439, 39.7447, 45.8544, 56.4846, 76.4184, 115.791, 194.36", \
            "39.0369, 42.7376, 48.8472, 59.4783, 79.4123, 118.785, 197.353", \
            "44.5783, 48.276, 54.3865, 65.0209, 84.9574, 124.331, 202.9", \
            "53.2996, 57.0089, 63.1338, 73.7811, 93.7261, 133.105, 211.675", \
            "65.9315, 69.6657, 75.8178, 86.4944, 106.463, 145.855, 224.431", \
            "83.7354, 87.5523, 93.7816, 104.52, 124.522, 163.926, 242.514" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.8609, 16.8679, 26.416, 45.3818, 84.0192, 162.626, 321.262", \
            "11.8522, 16.8619, 26.4172, 45.3831, 84.0178, 162.626, 321.262", \
            "11.8619, 16.8691, 26.4139, 45.3829, 84.0194, 162.627, 321.262", \
            "11.8719, 16.8801, 26.4212, 45.3864, 84.0203, 162.627, 321.262", \
            "11.9929, 16.9884, 26.5107, 45.4337, 84.0406, 162.634, 321.265", \
            "12.2757, 17.2295, 26.6851, 45.5507, 84.1115, 162.67, 321.283", \
            "12.9873, 17.8392, 27.1534, 45.8573, 84.2732, 162.738, 321.303" \
          );
        }
      }
    }
  }
}

/* made-up values for the tests of char/specify.py on jetsam_dff_1 */
library (specify_dff_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_template_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (width_template_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (jetsam_dff_1) {
    area : 41.7312;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23003, 0.23103, 0.23203, 0.23303, 0.23403, 0.23503, 0.23603", \
            "0.24003, 0.24103, 0.24203, 0.24303, 0.24403, 0.24503, 0.24603", \
            "0.25003, 0.25103, 0.25203, 0.25303, 0.25403, 0.25503, 0.25603", \
            "0.26003, 0.26103, 0.26203, 0.26303, 0.26403, 0.26503, 0.26603", \
            "0.27003, 0.27103, 0.27203, 0.27303, 0.27403, 0.27503, 0.27603", \
            "0.28003, 0.28103, 0.28203, 0.28303, 0.28403, 0.28503, 0.28603", \
            "0.29003, 0.29103, 0.29203, 0.29303, 0.29403, 0.29503, 0.29603" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18004, 0.18104, 0.18204, 0.18304, 0.18404, 0.18504, 0.18604", \
            "0.19004, 0.19104, 0.19204, 0.19304, 0.19404, 0.19504, 0.19604", \
            "0.20004, 0.20104, 0.20204, 0.20304, 0.20404, 0.20504, 0.20604", \
            "0.21004, 0.21104, 0.21204, 0.21304, 0.21404, 0.21504, 0.21604", \
            "0.22004, 0.22104, 0.22204, 0.22304, 0.22404, 0.22504, 0.22604", \
            "0.23004, 0.23104, 0.23204, 0.23304, 0.23404, 0.23504, 0.23604", \
            "0.24004, 0.24104, 0.24204, 0.24304, 0.24404, 0.24504, 0.24604" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.28002, 0.28102, 0.28202, 0.28302, 0.28402, 0.28502, 0.28602", \
            "0.29002, 0.29102, 0.29202, 0.29302, 0.29402, 0.29502, 0.29602", \
            "0.30002, 0.30102, 0.30202, 0.30302, 0.30402, 0.30502, 0.30602", \
            "0.31002, 0.31102, 0.31202, 0.31302, 0.31402, 0.31502, 0.31602", \
            "0.32002, 0.32102, 0.32202, 0.32302, 0.32402, 0.32502, 0.32602", \
            "0.33002, 0.33102, 0.33202, 0.33302, 0.33402, 0.33502, 0.33602", \
            "0.34002, 0.34102, 0.34202, 0.34302, 0.34402, 0.34502, 0.34602" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21007, 0.21107, 0.21207, 0.21307, 0.21407, 0.21507, 0.21607", \
            "0.22007, 0.22107, 0.22207, 0.22307, 0.22407, 0.22507, 0.22607", \
            "0.23007, 0.23107, 0.23207, 0.23307, 0.23407, 0.23507, 0.23607", \
            "0.24007, 0.24107, 0.24207, 0.24307, 0.24407, 0.24507, 0.24607", \
            "0.25007, 0.25107, 0.25207, 0.25307, 0.25407, 0.25507, 0.25607", \
            "0.26007, 0.26107, 0.26207, 0.26307, 0.26407, 0.26507, 0.26607", \
            "0.27007, 0.27107, 0.27207, 0.27307, 0.27407, 0.27507, 0.27607" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.08, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
            "0.09, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.14, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0268, -0.0168, -0.0068, 0.0032", \
            "0.0732, 0.0832, 0.0932, 0.1032", \
            "0.1732, 0.1832, 0.1932, 0.2032", \
            "0.2732, 0.2832, 0.2932, 0.3032" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0446, 0.0546, 0.0646, 0.0746", \
            "0.1446, 0.1546, 0.1646, 0.1746", \
            "0.2446, 0.2546, 0.2646, 0.2746", \
            "0.3446, 0.3546, 0.3646, 0.3746" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1434, 0.1534, 0.1634, 0.1734", \
            "0.2434, 0.2534, 0.2634, 0.2734", \
            "0.3434, 0.3534, 0.3634, 0.3734", \
            "0.4434, 0.4534, 0.4634, 0.4734" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.15568, 0.16568, 0.17568, 0.18568", \
            "0.25568, 0.26568, 0.27568, 0.28568", \
            "0.35568, 0.36568, 0.37568, 0.38568", \
            "0.45568, 0.46568, 0.47568, 0.48568" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.3621, 0.4621, 0.5621, 0.6621" \
          );
        }
        fall_constraint (width_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.2879, 0.3879, 0.4879, 0.5879" \
          );
        }
      }
    }
  }
}

/* made-up values for the tests of char/specify.py */
library (specify_typ) {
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
  cell (jetsam_pufdff_1) {
    area : 58.0608;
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
            "0.30003, 0.30103, 0.30203, 0.30303, 0.30403, 0.30503, 0.30603", \
            "0.31003, 0.31103, 0.31203, 0.31303, 0.31403, 0.31503, 0.31603", \
            "0.32003, 0.32103, 0.32203, 0.32303, 0.32403, 0.32503, 0.32603", \
            "0.33003, 0.33103, 0.33203, 0.33303, 0.33403, 0.33503, 0.33603", \
            "0.34003, 0.34103, 0.34203, 0.34303, 0.34403, 0.34503, 0.34603", \
            "0.35003, 0.35103, 0.35203, 0.35303, 0.35403, 0.35503, 0.35603", \
            "0.36003, 0.36103, 0.36203, 0.36303, 0.36403, 0.36503, 0.36603" \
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
            "0.25004, 0.25104, 0.25204, 0.25304, 0.25404, 0.25504, 0.25604", \
            "0.26004, 0.26104, 0.26204, 0.26304, 0.26404, 0.26504, 0.26604", \
            "0.27004, 0.27104, 0.27204, 0.27304, 0.27404, 0.27504, 0.27604", \
            "0.28004, 0.28104, 0.28204, 0.28304, 0.28404, 0.28504, 0.28604", \
            "0.29004, 0.29104, 0.29204, 0.29304, 0.29404, 0.29504, 0.29604", \
            "0.30004, 0.30104, 0.30204, 0.30304, 0.30404, 0.30504, 0.30604", \
            "0.31004, 0.31104, 0.31204, 0.31304, 0.31404, 0.31504, 0.31604" \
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
            "0.35002, 0.35102, 0.35202, 0.35302, 0.35402, 0.35502, 0.35602", \
            "0.36002, 0.36102, 0.36202, 0.36302, 0.36402, 0.36502, 0.36602", \
            "0.37002, 0.37102, 0.37202, 0.37302, 0.37402, 0.37502, 0.37602", \
            "0.38002, 0.38102, 0.38202, 0.38302, 0.38402, 0.38502, 0.38602", \
            "0.39002, 0.39102, 0.39202, 0.39302, 0.39402, 0.39502, 0.39602", \
            "0.40002, 0.40102, 0.40202, 0.40302, 0.40402, 0.40502, 0.40602", \
            "0.41002, 0.41102, 0.41202, 0.41302, 0.41402, 0.41502, 0.41602" \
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
            "0.28007, 0.28107, 0.28207, 0.28307, 0.28407, 0.28507, 0.28607", \
            "0.29007, 0.29107, 0.29207, 0.29307, 0.29407, 0.29507, 0.29607", \
            "0.30007, 0.30107, 0.30207, 0.30307, 0.30407, 0.30507, 0.30607", \
            "0.31007, 0.31107, 0.31207, 0.31307, 0.31407, 0.31507, 0.31607", \
            "0.32007, 0.32107, 0.32207, 0.32307, 0.32407, 0.32507, 0.32607", \
            "0.33007, 0.33107, 0.33207, 0.33307, 0.33407, 0.33507, 0.33607", \
            "0.34007, 0.34107, 0.34207, 0.34307, 0.34407, 0.34507, 0.34607" \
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
            "-0.0468, -0.0368, -0.0268, -0.0168", \
            "0.0532, 0.0632, 0.0732, 0.0832", \
            "0.1532, 0.1632, 0.1732, 0.1832", \
            "0.2532, 0.2632, 0.2732, 0.2832" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0246, 0.0346, 0.0446, 0.0546", \
            "0.1246, 0.1346, 0.1446, 0.1546", \
            "0.2246, 0.2346, 0.2446, 0.2546", \
            "0.3246, 0.3346, 0.3446, 0.3546" \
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
            "0.1234, 0.1334, 0.1434, 0.1534", \
            "0.2234, 0.2334, 0.2434, 0.2534", \
            "0.3234, 0.3334, 0.3434, 0.3534", \
            "0.4234, 0.4334, 0.4434, 0.4534" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.13568, 0.14568, 0.15568, 0.16568", \
            "0.23568, 0.24568, 0.25568, 0.26568", \
            "0.33568, 0.34568, 0.35568, 0.36568", \
            "0.43568, 0.44568, 0.45568, 0.46568" \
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
            "0.4321, 0.5321, 0.6321, 0.7321" \
          );
        }
        fall_constraint (width_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.3579, 0.4579, 0.5579, 0.6579" \
          );
        }
      }
    }
    pin (PUF_B) {
      direction : "input";
      capacitance : 0.0016;
    }
  }
}

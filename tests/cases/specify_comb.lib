/* Case for char.specify: a combinational cell with plain and conditional arcs. Entries at
   (0.0966 ns, 0.0234 pF) are 0.1000 + 0.02 a group, plus 0.005 for cell_fall. */
library (specify_comb) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (jetsam_scanmux_1) {
    area : 12.7;
    pin (Y) {
      direction : "output";
      function : "(!LOAD&SI)|(LOAD&PD)";
      timing () {
        related_pin : "SI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.0500, 0.0600", "0.0900, 0.1000");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.0550, 0.0650", "0.0950, 0.1050");
        }
      }
      timing () {
        related_pin : "PD";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.0700, 0.0800", "0.1100, 0.1200");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.0750, 0.0850", "0.1150, 0.1250");
        }
      }
      timing () {
        related_pin : "LOAD";
        when : "!SI & PD";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.0900, 0.1000", "0.1300, 0.1400");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.0950, 0.1050", "0.1350, 0.1450");
        }
      }
      timing () {
        related_pin : "LOAD";
        when : "SI & !PD";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.1100, 0.1200", "0.1500, 0.1600");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.1150, 0.1250", "0.1550, 0.1650");
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.1300, 0.1400", "0.1700, 0.1800");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.1350, 0.1450", "0.1750, 0.1850");
        }
      }
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (PD) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (LOAD) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}

/* A reference Liberty made up for tests/test_tables.py: one cell, one arc, index points that
   differ from the model's in both axes (made up; no kit's data). */
library (reference) {
  cell (ilb_ref_buf) {
    pin (A) { direction : input; }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.15, 0.3, 0.6");
          index_2 ("0.0015, 0.003, 0.012");
          values ("0.10, 0.20, 0.40", "0.12, 0.22, 0.44", "0.16, 0.25, 0.50");
        }
      }
    }
  }
}

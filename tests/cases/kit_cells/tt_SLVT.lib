/* Cell names of flavour SL for tests/kit_cells.rs, in place of the shipped TT Liberty of SLVT.
   DECAPx1 is left out, as if the shipped Liberty of SL lacked it. */
library (kit_cells_SLVT) {
  cell (INVx1_ASAP7_75t_SL) {
    area : 0.0;
  }
  cell (NAND2xp5_ASAP7_75t_SL) {
    area : 0.0;
  }
}

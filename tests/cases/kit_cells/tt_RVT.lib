/* Cell names of flavour R for tests/kit_cells.rs, in place of the shipped TT Liberty of RVT.
   INVx1, NAND2xp5 and DECAPx1 are named. */
library (kit_cells_RVT) {
  cell (INVx1_ASAP7_75t_R) {
    area : 0.0;
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.0;
  }
  cell (DECAPx1_ASAP7_75t_R) {
    area : 0.0;
  }
}

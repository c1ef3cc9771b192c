// Shipped Liberty header and grids

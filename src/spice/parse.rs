// SPICE subcircuit parser

// Arcs, senses and when conditions

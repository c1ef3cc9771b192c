// ngspice session

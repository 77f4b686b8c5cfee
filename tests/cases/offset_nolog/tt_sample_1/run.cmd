ngspice was not run

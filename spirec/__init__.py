"""Spirec active rectifier: trim procedure, bench measurements and ngspice session."""

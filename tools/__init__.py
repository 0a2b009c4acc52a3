"""Measurement code of vitaclock: pattern maker, edge counter, bit-error counter, ngspice session."""

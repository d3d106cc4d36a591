Undefined constant in the passives model
========================================

The lumped T1 and source-coil model first wrote its loss resistors as 2 pi f L / Q with the name pi. Ngspice
knows no such constant in a subcircuit's parameter expression, so the deck failed to load. The angular frequency is now a subcircuit parameter, omega_q, computed
from a numeric value of pi.

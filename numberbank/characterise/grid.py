SLEWS = (10e-12, 20e-12, 40e-12, 80e-12, 150e-12, 280e-12, 500e-12)
LOADS = (0.5e-15, 1e-15, 2e-15, 4e-15, 7e-15, 12e-15, 20e-15)
STORAGE_LOADS = (0.5e-15, 1e-15, 1.5e-15, 2e-15, 3e-15, 4e-15, 5e-15)
# drivers of the register file's long lines: bitlines, PCLK, P and PB, predecode and data lines
LINE_LOADS = (1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15, 64e-15)
CONSTRAINT_SLEWS = (10e-12, 100e-12, 500e-12)

# signoff leads up to its measurements with 50 ps edges, and takes pin capacitance there at the lightest load
QUICK_SLEW = 50e-12

LEAD = 0.2e-9
SETTLE = 2e-9
# a line driver at its heaviest load needs longer before its supply current has died away
LINE_SETTLE = 4e-9

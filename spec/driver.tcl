# Targets of the driver slice, as its specification gives them

# Carrier and band, Hz
set f0 1.75e9
set flo 1.71e9
set fhi 1.785e9

# Load and port impedance, differential, ohm
set rload 100

# Full-scale quiescent current of the pair, A
set itarget 8e-3

# Supply, V, and its tolerance: the slow corner runs at vdd * (1 - vdd_tolerance)
set vdd 3.3
set vdd_tolerance 0.05

# Quality factor of the benches' tank inductors
set q_tank 10

# Power gain window at f0, dB
set gain_min 12
set gain_max 20

# Output 1 dB compression point, least, dBm
set op1db_min 8

# Largest drain-source, drain-gate or gate-source voltage of a stacked device, V
set stress_max 3.6

# Largest change of Cin up to the OP1dB drive, percent
set cin_change_max 15

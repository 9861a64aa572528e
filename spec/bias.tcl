# Targets of the bias reference and its trim, as the specification gives them

# Full-scale quiescent current of the pair, A, and the band the trim must reach, percent
set itarget 8e-3
set itail_tolerance 5

# Worst step of the 4-bit trim, percent, and the untrimmed spread over the nine points, a ratio
# (review finding DR-4)
set trim_step_max 9
set spread_max 2

# Supply, V, and its tolerance
set vdd 3.3
set vdd_tolerance 0.05

# The temperatures of each corner, C
set temp_low -40
set temp_mid 27
set temp_high 125

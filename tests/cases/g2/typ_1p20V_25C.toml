# Failing points of reviews, which G2 judges on every build beside its seeded draw. The load is the
# capacitor on the output (for Z without its own capacitance); the ratio is |error| over G2's bar.
# Found on the Liberty of run AC and the grid of run AB: ngspice against our lookup, in ps.
corner = "typ_1p20V_25C"

[[point]]
cell = "sg13g2_ebufn_2"
output = "Z"
related_pin = "TE_B"
timing_type = "three_state_enable"
when = ""
edge = "rise"
table = "cell_rise"
input_net_transition = 2.383  # ns
load = 0.00501  # pF
ratio = 13.05  # ngspice -6.78, ours -32.88

[[point]]
cell = "sg13g2_ebufn_2"
output = "Z"
related_pin = "TE_B"
timing_type = "three_state_disable"
when = ""
edge = "fall"
table = "cell_fall"
input_net_transition = 1.014  # ns
load = 0.00673  # pF
ratio = 1.71  # ngspice 3.77, ours 0.34

[[point]]
cell = "sg13g2_mux2_1"
output = "X"
related_pin = "A0"
timing_type = "combinational"
when = ""
edge = "fall"
table = "fall_transition"
input_net_transition = 1.761  # ns
load = 0.00548  # pF
ratio = 1.33  # ngspice 98.49, ours 91.93

[[point]]
cell = "sg13g2_mux2_1"
output = "X"
related_pin = "A1"
timing_type = "combinational"
when = ""
edge = "fall"
table = "fall_transition"
input_net_transition = 1.761  # ns
load = 0.00548  # pF
ratio = 1.33  # ngspice 98.49, ours 91.93

[[point]]
cell = "sg13g2_mux2_1"
output = "X"
related_pin = "A0"
timing_type = "combinational"
when = ""
edge = "fall"
table = "fall_transition"
input_net_transition = 0.8346  # ns
load = 0.00361  # pF
ratio = 1.31  # ngspice 69.81, ours 65.23

[[point]]
cell = "sg13g2_mux2_1"
output = "X"
related_pin = "A0"
timing_type = "combinational"
when = ""
edge = "rise"
table = "rise_transition"
input_net_transition = 1.761  # ns
load = 0.00548  # pF
ratio = 1.23  # ngspice 95.81, ours 89.91

[[point]]
cell = "sg13g2_mux2_1"
output = "X"
related_pin = "A0"
timing_type = "combinational"
when = ""
edge = "rise"
table = "cell_rise"
input_net_transition = 1.761  # ns
load = 0.00884  # pF
ratio = 1.05  # ngspice 373.24, ours 353.62

[[point]]
cell = "sg13g2_a21oi_1"
output = "Y"
related_pin = "B1"
timing_type = "combinational"
when = "(!A1 * A2)"
edge = "fall"
table = "cell_fall"
input_net_transition = 1.761  # ns
load = 0.00296  # pF
ratio = 1.10  # ngspice 175.86, ours 166.16

[[point]]
cell = "sg13g2_a21oi_1"
output = "Y"
related_pin = "B1"
timing_type = "combinational"
when = "(!A1 * !A2)"
edge = "fall"
table = "cell_fall"
input_net_transition = 1.761  # ns
load = 0.00296  # pF
ratio = 1.03  # ngspice 181.36, ours 172.06

[[point]]
cell = "sg13g2_nor3_1"
output = "Y"
related_pin = "C"
timing_type = "combinational"
when = ""
edge = "fall"
table = "cell_fall"
input_net_transition = 1.761  # ns
load = 0.00296  # pF
ratio = 1.08  # ngspice 173.12, ours 163.81

[[point]]
cell = "sg13g2_buf_8"
output = "X"
related_pin = "A"
timing_type = "combinational"
when = ""
edge = "rise"
table = "cell_rise"
input_net_transition = 0.0381  # ns
load = 0.01264  # pF
ratio = 1.07  # ngspice 65.57, ours 62.05

[[point]]
cell = "sg13g2_ebufn_2"
output = "Z"
related_pin = "A"
timing_type = "combinational"
when = ""
edge = "rise"
table = "rise_transition"
input_net_transition = 0.2128  # ns
load = 0.00673  # pF
ratio = 1.07  # ngspice 45.63, ours 48.06

# band, source and budget
spec band_low 3.1e9
spec band_high 5.0e9
spec source_resistance 50
spec supply 1.2
spec core_current 8e-3

# M1's width and the ratio to its replica MB come from the sizing. MB is
# two of M1's fingers, so the ratio N is M1's fingers over two.
designer m1_finger_width 4.25e-6
designer replica_fingers 2
designer dummy_fingers 2
designer m2_width 240e-6
designer m2_finger_width 5e-6
designer gate_length 0.13e-6

# R_f's length comes from the sizing; C_f is about 2 pF.
designer feedback_resistor_width 1e-6
designer feedback_resistor_bends 0
designer feedback_capacitor_width 36.5e-6
designer feedback_capacitor_length 36.5e-6
designer dc_block_capacitance 6e-12

# Least S21 in the band at ss_hot in dB, which sets R_load and L_load; R_f
# follows from the match. The IIP3 bench may lower it, and the rule keeps
# M2's headroom whatever it asks.
designer gain_target 12.5
designer load_resistor_width 10e-6
designer load_inductor_diameter 200e-6

# 50 ohm buffer and decoupling of each supply
designer buffer_current 3e-3
designer m3_width 120e-6
designer m3_finger_width 5e-6
designer decoupling_capacitance 5e-12

# src downbonds to the paddle, one on each of four src pads
designer src_downbond_count 4
designer src_downbond_length 0.5e-3
designer src_downbond_pitch 150e-6

# Round parameters for the compiled model, near those fitted at tt. The tests
# work out the gain and the intermodulation that its equations give by hand.

[parameters]
r_in = 50.0
gm_lna = 0.05
r_tank = 130.0
f_tank = 2.3e9
q_tank = 2.5
gm_lna_low = 0.05
r_tank_low = 20.0
f_tank_low = 2.3e9
q_tank_low = 0.4
g_rf = 0.0095
phase_rf = -50.0
a3 = 0.0
i_tail = 600e-6
di_trimmed = 0.0
code_trimmed = 8
i_lsb = 8e-6
k_s = 0.015
r_f = 20.0
c_f = 20e-12
vdd_op = 1.2
k_lo = 0.67
v_sw = 0.5
r_load = 480.0
c_if = 0.125e-12
r_lo = 3900.0
c_lo = 0.19e-12
i_supply = 4.9e-3

[linearity]
a3 = 16.0
two_tone_dbm = -55.0

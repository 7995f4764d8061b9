# Known parameters for the fits of micobal/fit.py; the tests build each curve from them.

[tank]
peak = 3.5
centre_hz = 2.26e9
q = 2.8
frequencies_hz = [2.2e9, 2.25e9, 2.3e9, 2.35e9, 2.4e9, 2.45e9, 2.5e9, 2.55e9, 2.6e9]

[steering]
v_sw = 0.124
volts = [-0.6, -0.4, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.4, 0.6]

[third_order]
gain = 0.0095
a3 = 15.8
low_amplitude = 0.022
high_amplitude = 0.069

[third_order_expanding]
gain = 0.0095
a3 = -6.0
low_amplitude = 0.022
high_amplitude = 0.069

[supply]
k_s = 0.0154
vdda_ratio = [0.178, -0.061]

[trim]
untrimmed = 62.3e-6
lsb = 8.3e-6

[low_pass]
resistance = 20.0
capacitance = 20.3e-12
frequency_hz = 2.4e9

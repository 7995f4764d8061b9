# Synthetic records for the tone measurement (sample step 1 ps unless given)

[single]
duration_s = 20e-9
tones = [{frequency_hz = 300e6, amplitude = 0.0123, phase_deg = 37.0}]
offset = 0.9

[two_tones_if_larger]
duration_s = 20e-9
tones = [
  {frequency_hz = 300e6, amplitude = 0.050, phase_deg = 0.0},
  {frequency_hz = 2.1e9, amplitude = 0.0011, phase_deg = 80.0},
]

[two_tones_lo_larger]
duration_s = 20e-9
tones = [
  {frequency_hz = 300e6, amplitude = 0.0011, phase_deg = 10.0},
  {frequency_hz = 2.1e9, amplitude = 0.050, phase_deg = -45.0},
]

# 3 ns time constant: about 9.6 dB between the last two windows
[decaying]
duration_s = 20e-9
decay_s = 3e-9
tones = [{frequency_hz = 300e6, amplitude = 0.2, phase_deg = 0.0}]

[short]
duration_s = 5e-9
tones = [{frequency_hz = 300e6, amplitude = 0.01, phase_deg = 0.0}]

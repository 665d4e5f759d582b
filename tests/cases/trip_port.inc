* Port amplitude rising linearly from {low_amplitude} at the first strobe to {high_amplitude} 440 ns later,
* with a second harmonic.
Vamplitude amplitude 0 pwl(0 {low_amplitude} {first_edge} {low_amplitude} {first_edge + 440n} {high_amplitude} {first_edge + 450n} {high_amplitude})
Bant ant 0 V = v(amplitude)*(sin(2*pi*915e6*time) + 0.2*sin(4*pi*915e6*time + 1.0))
Rant ant 0 50

* Port amplitude rising linearly from 1.1 V at 90 ns to 1.4 V at 530 ns, with a second harmonic.
Vamplitude amplitude 0 pwl(0 1.1 90n 1.1 530n 1.4 540n 1.4)
Bant ant 0 V = v(amplitude)*(sin(2*pi*915e6*time) + 0.2*sin(4*pi*915e6*time + 1.0))
Rant ant 0 50

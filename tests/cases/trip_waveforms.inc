* Synthetic trip-bench waveforms. The port amplitude falls linearly from 1.4 V at 100 ns to 1.0 V at
* 900 ns, and the latch output falls 1 ns after the strobe at {strobe}.
Vrail vdd18 0 1.8
Vamplitude amplitude 0 pwl(0 1.4 100n 1.4 900n 1.0 960n 1.0)
Bant ant 0 V = v(amplitude)*(sin(2*pi*915e6*time) + 0.2*sin(4*pi*915e6*time + 1.0))
Rant ant 0 50
Vreached reached 0 pwl(0 0 51n 0 51.2n 1.8 {strobe+1n} 1.8 {strobe+1.2n} {1.8*(1-falls)})
.tran 50p 960n 0 50p

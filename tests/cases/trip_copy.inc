* Unstrobed detector copy, 50 mV a dB of the port amplitude about 0.8 V.
Bdet_copy det_copy 0 V = 0.8 + 0.05*(10*log10(v(amplitude)*v(amplitude)/0.1) - 11.65)
Vrep_copy rep_copy 0 0.8

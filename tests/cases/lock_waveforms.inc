* Synthetic lock-bench waveforms with a known answer. Three locks at 7, 6.5 and 7.5 clocks after
* their triggers (the third after a restart at 700 ns), codes 5, 3 and {code3}, amplitudes for 11,
* 12 and 10 dBm in the three windows, 40 mA from a 2.3 V store and 5 mA from a 1.8 V rail. With
* second_lock = 0 the second search never locks, and with idle_lock = 1 locked rises again at
* 1100 ns, while rf_en is low.
Vstore vstore 0 2.3
Rstore vstore 0 57.5
Vrail vdd18 0 1.8
Rrail vdd18 0 360

Vtrigger trigger 0 pwl(0 0 110n 0 110.2n 1.8 130n 1.8 130.2n 0 410n 0 410.2n 1.8 430n 1.8 430.2n 0
+ 630n 0 630.2n 1.8 650n 1.8 650.2n 0 700n 0 700.2n 1.8 720n 1.8 720.2n 0 1050n 0 1050.2n 1.8 1070n 1.8 1070.2n 0)
Vlocked locked 0 pwl(0 0 250n 0 250.2n 1.8 420n 1.8 420.2n 0 540n 0 540.2n {1.8*second_lock}
+ 640n {1.8*second_lock} 640.2n 0 850n 0 850.2n 1.8 1040n 1.8 1040.2n 0 1100n 0 1100.2n {1.8*idle_lock})
Vcode0 code0 0 pwl(0 0 250n 0 250.2n 1.8 420n 1.8 420.2n 0 540n 0 540.2n 1.8 640n 1.8 640.2n 0
+ 850n 0 850.2n {1.8*(code3-2*floor(code3/2))} 1040n {1.8*(code3-2*floor(code3/2))} 1040.2n 0)
Vcode1 code1 0 pwl(0 0 540n 0 540.2n 1.8 640n 1.8 640.2n 0
+ 850n 0 850.2n {1.8*floor((code3-4*floor(code3/4))/2)} 1040n {1.8*floor((code3-4*floor(code3/4))/2)} 1040.2n 0)
Vcode2 code2 0 pwl(0 0 250n 0 250.2n 1.8 420n 1.8 420.2n 0
+ 850n 0 850.2n {1.8*floor(code3/4)} 1040n {1.8*floor(code3/4)} 1040.2n 0)

Vamplitude amplitude 0 pwl(0 0.5 255n 0.5 255.1n 1.12202 280n 1.12202 280.1n 0.5
+ 545n 0.5 545.1n 1.25893 600n 1.25893 600.1n 0.5 855n 0.5 855.1n 1.0 900n 1.0 900.1n 0.5)

.tran 50p 1140n 0 50p

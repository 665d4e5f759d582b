* transformer
.subckt transformer primary_hot primary_cold secondary_hot secondary_cold

* WINDINGS
* The primary's 15 nH is the class-E feed. The secondary loop runs at 25 ohm (the filter's input), so its
* 6.8 nH is half of a 50 ohm design and the drain sees the same load. With k = 0.7 the secondary's leakage
* (about 3.5 nH) stays in series with the array.
Lprimary primary_hot primary_loss 15n
Rprimary primary_loss primary_cold 5.75
Lsecondary secondary_hot secondary_loss 6.8n
Rsecondary secondary_loss secondary_cold 2.61
Kwinding Lprimary Lsecondary 0.7
.ends

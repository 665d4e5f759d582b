* transformer
.subckt transformer primary_hot primary_cold secondary_hot secondary_cold

* WINDINGS
* The primary's 15 nH is the class-E feed. With k = 0.7 the secondary's leakage (about 7 nH) stays in series
* with the array, and the step-up seen by the drain is L1 / (k^2 L2) = 2.25.
Lprimary primary_hot primary_loss 15n
Rprimary primary_loss primary_cold 5.75
Lsecondary secondary_hot secondary_loss 13.6n
Rsecondary secondary_loss secondary_cold 5.22
Kwinding Lprimary Lsecondary 0.7
.ends

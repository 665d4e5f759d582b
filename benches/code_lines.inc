* The code is static, so each line is a source behind 1 kohm, about the pull-up of the logic's
* and2_4 that drives it in the product (a scratch operating point at tt read 1.1 kohm at 100 uA).
* The including bench sets {code}.
Vbit0 bit0 0 {vdd18*(code-2*floor(code/2))}
Vbit1 bit1 0 {vdd18*floor((code-4*floor(code/4))/2)}
Vbit2 bit2 0 {vdd18*floor(code/4)}
Rcode0 bit0 code0 1k
Rcode1 bit1 code1 1k
Rcode2 bit2 code2 1k

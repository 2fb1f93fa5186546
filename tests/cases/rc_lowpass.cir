RC low-pass, 1 kohm and 1 pF, pole at 159.15 MHz
vin in 0 dc 0 ac 1 pulse(0 1 1n 10p 10p 20n 40n)
r1 in out 1k
c1 out 0 1p
.ac dec 20 1meg 100g
.tran 10p 10n
.end

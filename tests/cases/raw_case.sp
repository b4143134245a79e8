* raw case: a 1 V step through 1 kOhm into 1 pF, and a 2 V sine
vstep a 0 pwl(0 0 1n 0 1.001n 1)
r1 a b 1k
c1 b 0 1p
vsin s 0 sin(0 2 1g)
.control
tran 10p 5n 0 10p
write raw_case.bin v(b) v(s)
.endc
.end

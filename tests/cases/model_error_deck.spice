model test deck with an unknown device model
v1 a 0 1
r1 a b 1k
m1 b b 0 0 nomodel
.control
op
wrdata model_divider.dat v(b)
.endc
.end

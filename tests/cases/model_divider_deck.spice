model test deck, a divider swept in dc
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
dc v1 0 1 0.25
set wr_singlescale
set wr_vecnames
wrdata model_divider.dat v(b)
.endc
.end

model test deck that writes nothing
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
.endc
.end

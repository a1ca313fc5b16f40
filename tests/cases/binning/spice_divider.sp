* divider
v1 in 0 1.8
r1 in out 1k
r2 out 0 1k
.control
op
let vout = v(out)
print vout
.endc
.end

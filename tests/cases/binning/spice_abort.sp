* bad model
v1 d 0 1.8
m1 d d 0 0 bad L=0.15u W=1u
.model bad nmos level=54 version=4.5 pclm=-1
.control
unset ng_nomodcheck
op
let id = -i(v1)
print id
.endc
.end

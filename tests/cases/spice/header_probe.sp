* composed header probe
HEADER
.temp 27
vd d 0 1.8
vg g 0 0.9
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
vr r 0 1
xr r 0 0 sky130_fd_pr__res_high_po_0p35 l=10 mult=1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vc c 0 dc 0 ac 1
.control
op
let inmos = -i(vd)
let ires = -i(vr)
print inmos ires
ac lin 1 1e6 1e6
let cmim = abs(imag(-i(vc)))/(2*pi*1e6)
print cmim
.endc
.end

* Reference start-up
* hold bias code 11 (01011) with its ones on the supply
xref 0 vdd 0 vdd vdd icg ig2 ibs i3r ip1 isf vdd 0 reference

* ramp the supply
* The operating point takes the DC value and the transient the ramp.
Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd} 200u {vdd})

* load the outputs with the amplifier's diode voltages
* Each pin ramps with the supply. With the pins held from time zero they sat
* above VDD early in the ramp, and the core then started without its
* start-up device at tt and ss_hot.
Vicg icg 0 dc 0.88 pwl(0 0 100u 0.88)
Vig2 ig2 0 dc 1.06 pwl(0 0 100u 1.06)
Vibs ibs 0 dc 1.32 pwl(0 0 100u 1.32)
Vi3r i3r 0 dc 0.79 pwl(0 0 100u 0.79)
Vip1 ip1 0 dc 0.76 pwl(0 0 100u 0.76)
Visf isf 0 dc 0.61 pwl(0 0 100u 0.61)

* start the operating point near the running state
* The core also has a zero-current solution, which must not be taken as the
* live one.
.nodeset v(xref.n1)=0.77 v(xref.n2)={vdd-1.05}

.control
set wr_singlescale
set wr_vecnames

* write the live currents
op
let live_icg = i(vicg)
let live_ig2 = i(vig2)
let live_ibs = i(vibs)
let live_i3r = i(vi3r)
let live_ip1 = -i(vip1)
let live_isf = -i(visf)
wrdata live.txt live_icg live_ig2 live_ibs live_i3r live_ip1 live_isf

* write the start-up waveforms
tran 0.1u 200u 0 0.1u
let icg = i(vicg)
let ig2 = i(vig2)
let ibs = i(vibs)
let i3r = i(vi3r)
let ip1 = -i(vip1)
let isf = -i(visf)
wrdata startup.txt icg ig2 ibs i3r ip1 isf
.endc
.end

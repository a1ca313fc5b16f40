* Reference Monte Carlo
xref trim4 trim3 trim2 trim1 trim0 icg ig2 ibs i3r ip1 isf vdd 0 reference
vvdd vdd 0 {vdd}

* trim code, altered per run below
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* hold the mirror legs at the amplifier's pin levels
vicg icg 0 0.88
vig2 ig2 0 1.06
vibs ibs 0 1.32
vi3r i3r 0 0.79
vip1 ip1 0 0.76
visf isf 0 0.61

.control
let supply = @vvdd[dc]
let code = 0
while code < 32
  * set the code, TRIM4 first
  let bit4 = supply * (floor(code / 16) % 2)
  let bit3 = supply * (floor(code / 8) % 2)
  let bit2 = supply * (floor(code / 4) % 2)
  let bit1 = supply * (floor(code / 2) % 2)
  let bit0 = supply * (code % 2)
  alter vtrim4 dc = bit4
  alter vtrim3 dc = bit3
  alter vtrim2 dc = bit2
  alter vtrim1 dc = bit1
  alter vtrim0 dc = bit0
  op

  * write the legs at code 0, then I3R at every code
  if code = 0
    let icg = i(vicg)
    let ig2 = i(vig2)
    let ibs = i(vibs)
    let ip1 = -i(vip1)
    let isf = -i(visf)
    echo "icg 0 $&icg" > refmc.txt
    echo "ig2 0 $&ig2" >> refmc.txt
    echo "ibs 0 $&ibs" >> refmc.txt
    echo "ip1 0 $&ip1" >> refmc.txt
    echo "isf 0 $&isf" >> refmc.txt
  end
  let i3r = i(vi3r)
  echo "i3r $&code $&i3r" >> refmc.txt
  let code = code + 1
end
.endc
.end

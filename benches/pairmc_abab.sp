* Interdigitated pair matching
* Both gates sit at one bias and both drains at one voltage, so the
* drain-current ratio shows the mismatch alone.
Xpair g g da db 0 0 sample_pair_abab
Vg g 0 0.9
Vda da 0 {vdd/2}
Vdb db 0 {vdd/2}
.control
op
let ratio = 100 * (i(vda) / i(vdb) - 1)
echo "ratio_pct = $&ratio"
.endc
.end

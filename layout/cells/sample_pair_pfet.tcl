# Pfet pair sample in an n-tap ring
set pair {pfet_01v8 1500 150 3 abab}
set estimate [list assora::pair::estimate_for {*}$pair]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
assora::pair::draw sample_pair_pfet {*}$pair

# Two-row common-centroid lvt pair sample
set pair {nfet_01v8_lvt 1000 150 6 2x2}
set estimate [list assora::pair::estimate_for {*}$pair]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
assora::pair::draw sample_pair_2x2 {*}$pair

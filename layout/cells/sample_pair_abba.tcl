# Common-centroid pair sample
set pair {nfet_01v8 1000 500 4 abba}
set estimate [list assora::pair::estimate_for {*}$pair]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
assora::pair::draw sample_pair_abba {*}$pair

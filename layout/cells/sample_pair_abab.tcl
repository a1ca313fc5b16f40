# Interdigitated pair sample, same size as the common-centroid one
set pair {nfet_01v8 1000 500 4 abab}
set estimate [list assora::pair::estimate_for {*}$pair]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
assora::pair::draw sample_pair_abab {*}$pair

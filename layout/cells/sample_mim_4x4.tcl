# Large MIM capacitor array sample
set units {4 4 10000 10000}
set estimate [list assora::mimcap::estimate_for {*}$units]
set device [list assora::mimcap::device_for {*}$units]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
assora::newcell sample_mim_4x4

# clear what an earlier build left, since newcell keeps labels and contacts
select top cell
select area
delete

# draw the array
assora::mimcap::draw {*}$units

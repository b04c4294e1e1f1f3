# Netgen setup for the schematic check

# Compare device by device: no parallel merging, every property counts.
permute default
property default
property parallel none

# Swap drain and source, and the ends of two-terminal devices
foreach circuit {-circuit1 -circuit2} {
    set cells [cells list -all $circuit]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        if {[lsearch $cells $device] >= 0} {
            permute "$circuit $device" 1 3
        }
    }
    foreach device {rppd rhigh cap_cmim cparasitic} {
        if {[lsearch $cells $device] >= 0} {
            permute "$circuit $device" 1 2
        }
    }
}

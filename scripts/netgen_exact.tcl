# Netgen setup for schematic against schematic, device for device
#
# The kit's setup merges parallel and series devices and drops ng, which is right
# for layout against schematic but would let a redrawn cell lose a finger or a
# resistor segment unseen. Here no device is merged and every property is compared.

permute default
property default
property parallel none

foreach circuit {-circuit1 -circuit2} {
    set cells [cells list -all $circuit]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        if {[lsearch $cells $device] >= 0} {
            permute "$circuit $device" 1 3
        }
    }
    # rppd's body is its third pin, the two ends swap freely
    if {[lsearch $cells rppd] >= 0} {
        permute "$circuit rppd" 1 2
    }
}

* rf_in as bonded: the kit's 2 kV ESD pair and the bond pad
* The kit's bondpad model is empty, so the pad is an estimated load like the wire loads.
.param pad_c=50f
xesd_vdd vdd rf_in 0 diodevdd_2kv
xesd_vss vdd rf_in 0 diodevss_2kv
xpad rf_in 0 cparasitic c={pad_c}

* ==============================================================================
* sg13_lv_nmos.sp: biased sg13_lv_nmos for gm, fT and Ron
* ==============================================================================

* ------------------------------------------------------------------------------
* Gate driven at vds (Y11, Y21)
* ------------------------------------------------------------------------------
vga   ga  0   dc 0.6   ac 1
vda   da  0   dc {vds} ac 0
xma   da  ga  0   0   sg13_lv_nmos w={width} l={length} ng={fingers}
+     as={source_area} ad={drain_area} ps={source_perimeter} pd={drain_perimeter}

* ------------------------------------------------------------------------------
* Drain driven at VDS = 0 (Y22 for Ron)
* ------------------------------------------------------------------------------
vgb   gb  0   dc 0.6   ac 0
vdb   db  0   dc 0     ac 1
xmb   db  gb  0   0   sg13_lv_nmos w={width} l={length} ng={fingers}
+     as={source_area} ad={drain_area} ps={source_perimeter} pd={drain_perimeter}

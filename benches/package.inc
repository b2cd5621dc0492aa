* package: 1 nH and 50 mOhm on each power pin, from the board (vin, vout, 0) to the die (pvin, pvout, pvss)
lpkg_vin vin pkg_vin 1n
rpkg_vin pkg_vin pvin 50m
lpkg_vout pvout pkg_vout 1n
rpkg_vout pkg_vout vout 50m
lpkg_vss pvss pkg_vss 1n
rpkg_vss pkg_vss 0 50m

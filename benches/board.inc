* board parts shared by the regulator benches: DVDD, TEST pin load, the off-chip capacitor and the package
vdvdd dsupply 0 {dvdd}
rdvdd dsupply dvdd 10
ctest test 0 5p
lesl vout cesl 1n
resr cesl cesr 20m
cout cesr 0 1u
.include $ROOT/benches/package.inc

* stand-in for the core's limbias sink of 1 x I_PTAT until ldo_core has the port: the PTAT current
* of each signoff corner at its own temperature, told apart by the corner's rhigh sheet resistance
.param limbias = {rsh_rhigh > 1500 ? 0.5u : (rsh_rhigh < 1200 ? 1.9u : 0.94u)}

* the sink is a 1:1 NMOS mirror, so it lets go below about 0.3 V as the core's will; an ideal
* sink pulls limbias far below ground while the operating point is sought, which fails it at ss_cold
ilimbias 0 limbias_ref {limbias}
xlimbias_ref limbias_ref limbias_ref pvss pvss sg13_hv_nmos w=10u l=4u ng=1
xlimbias limbias limbias_ref pvss pvss sg13_hv_nmos w=10u l=4u ng=1

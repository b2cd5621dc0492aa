* stand-in for the core's limbias sink of 1 x I_PTAT until ldo_core has the port: the PTAT current
* of each signoff corner at its own temperature, told apart by the corner's rhigh sheet resistance
.param limbias = {rsh_rhigh > 1500 ? 0.5u : (rsh_rhigh < 1200 ? 1.9u : 0.94u)}
ilimbias limbias pvss {limbias}

* the regulating state of tt as a hint for the operating point, on the core's instance xcore: where
* gmin stepping fails, ngspice's transient fallback can end short of regulation (design notes,
* "Operating points from the transient fallback"); each node is named as in the schematic and as in
* the extracted core, and ngspice ignores the name that the netlist does not have
.nodeset v(xcore.xea.ssl)=1.05 v(xcore.xea_ssl)=1.05 v(xcore.xea.nb)=0.52 v(xcore.xea_nb)=0.52
.nodeset v(xcore.xea.fb)=0.72 v(xcore.xea_fb)=0.72

* the regulating state as a hint for the operating point, on the core of the top-level instance xldo: the amplifier also
* has a DC solution with VOUT at 0 V, ssl near VIN and fb and nb near VSS, which gmin stepping can find
* (design notes, "A second DC solution of the amplifier"); each node is named as in the schematic and as
* in the extracted core, and ngspice ignores the name that the netlist does not have
.nodeset v(xldo.xcore.xea.ssl)=1.05 v(xldo.xcore.xea_ssl)=1.05 v(xldo.xcore.xea.nb)=0.52 v(xldo.xcore.xea_nb)=0.52
.nodeset v(xldo.xcore.xea.fb)=0.72 v(xldo.xcore.xea_fb)=0.72

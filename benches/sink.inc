* electronic load: v(set) amperes out of the node out, resistive below 1 V and ideal in regulation, so
* that no search for the operating point pulls VOUT below ground
.subckt load_sink out set
bsink out 0 i = v(set) * min(max(v(out), 0), 1)
.ends load_sink

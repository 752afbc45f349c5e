* esd_bound: {label}
{header}

* terminal voltages as lists, stepped together by index
Vindex index 0 0
Bdrain drain 0 V=pwl(v(index),
+ {drain})
Bgate gate 0 V=pwl(v(index),
+ {gate})
Bsource source 0 V=pwl(v(index),
+ {source})
Bbody body 0 V=pwl(v(index),
+ {body})

* the substitute at the shipped size
Vsubstitute_drain drain substitute_drain 0
Vsubstitute_source source substitute_source 0
Xsubstitute substitute_drain gate substitute_source body sky130_fd_pr__nfet_g5v0d10v5
+ w={shipped_width} l={length}

* the ESD device at the smallest width its model takes
Vesd_drain drain esd_drain 0
Vesd_source source esd_source 0
Xesd esd_drain gate esd_source body sky130_fd_pr__esd_nfet_g5v0d10v5
+ w={esd_width} l={length}

.control
set filetype=binary
save v(drain) v(gate) v(source) v(body) i(vsubstitute_drain) i(vsubstitute_source) i(vesd_drain) i(vesd_source)
dc vindex 0 {last} 1
write out.raw v(drain) v(gate) v(source) v(body) i(vsubstitute_drain) i(vsubstitute_source) i(vesd_drain) i(vesd_source)
.endc
.end

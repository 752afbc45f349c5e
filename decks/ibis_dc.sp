* ibis_dc: {label}
Vvddio vddio 0 {vddio}
{driver}
Xdriver pad vddio ku kd ubis_driver
Vku ku 0 {ku}
Vkd kd 0 {kd}
* pad voltages as a list, stepped by index
Vindex index 0 0
Bdrive drive 0 V=pwl(v(index),
+ {points})
Vsense drive pad 0
.control
set filetype=binary
save v(pad) i(vsense)
dc vindex 0 {last} 1
write out.raw v(pad) i(vsense)
.endc
.end

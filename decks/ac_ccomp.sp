* ac_ccomp: {label}
{header}
.include "{netlist}"
{pad}
Vbias pad 0 dc {bias} ac 1
.control
set filetype=binary
save i(vbias)
ac lin 1 {frequency} {frequency}
write out.raw i(vbias)
.endc
.end

* tran_ccomp: {label}
{header}
.include "{netlist}"
{pad}
* a slow ramp across the bias point, so the pad current is C dV/dt
Vbias pad 0 pwl(0 {low} {start} {low} {stop} {high})
.control
set filetype=binary
save i(vbias)
tran {tstep} {tstop} 0 {tmax}
write out.raw i(vbias)
.endc
.end

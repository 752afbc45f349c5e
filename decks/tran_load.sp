* tran_load: {label}
{header}
.include "{netlist}"
{pad}
{load}
* tighter than the defaults: at reltol=1e-3 and trtol=7 a 50 ohm edge moved by 12 ps
* gear, because trapezoidal steps with the lossless line stopped on a too small timestep at ss
.options reltol=1e-4 trtol={trtol} method=gear
.control
set filetype=binary
save {probes}
tran {tstep} {tstop} 0 {tmax}
write out.raw {probes}
.endc
.end

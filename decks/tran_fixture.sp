* tran_fixture: {label}
{header}
.include "{netlist}"
{pad}
Rfixture pad fixture {r_fixture}
Vfixture fixture 0 {v_fixture}
* tighter than the defaults: at reltol=1e-3 and trtol=7 a 50 ohm edge moved by 12 ps
.options reltol=1e-4 trtol={trtol}
.control
set filetype=binary
save v(pad)
tran {tstep} {tstop} 0 {tmax}
write out.raw v(pad)
.endc
.end

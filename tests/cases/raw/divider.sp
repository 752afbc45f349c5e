* divider: a tiny deck whose binary raw file the raw reader tests read
V1 in 0 dc 1 ac 1
R1 in out 1k
R2 out 0 3k
C1 out 0 1p
.control
set filetype=binary
dc v1 0 2 0.5
write divider.raw v(out) i(v1)
ac lin 3 1meg 3meg
write divider_ac.raw v(out)
.endc
.end

* RC divider whose raw files feed the reader tests
V1 in 0 dc 1 ac 1
R1 in out 1k
R2 out 0 1k
C1 out 0 100p

.control
op
set filetype=binary
write tiny_op.raw v(in) v(out)
set filetype=ascii
write tiny_op_ascii.raw v(in) v(out)

ac lin 3 1meg 3meg
set filetype=binary
write tiny_ac.raw frequency v(in) v(out)
set filetype=ascii
write tiny_ac_ascii.raw frequency v(in) v(out)
.endc
.end

* RC step for the raw reader
vstep drive 0 pulse(0.75 1.05 1u 1n 1n 4u 10u)
rseries drive out 10k
cload out 0 10p
.control
tran 1n 10u
let input = v(drive)
let tail = v(out) * 0 + 0.2
write rc_step.raw input v(out) tail
set filetype=ascii
write rc_step_ascii.raw input v(out) tail
.endc
.end

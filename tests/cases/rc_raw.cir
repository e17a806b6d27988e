RC low-pass for the raw file reader tests
V1 in 0 pulse(0 1 1n 0.1n 0.1n 4.9n 10n)
R1 in out 1k
C1 out 0 1p

.control
tran 0.1n 20n
set filetype=binary
write rc_tran_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out) i(v1)

ac dec 3 1meg 1g
set filetype=binary
write rc_ac.raw v(out)
.endc

.end

rc lowpass for the raw file tests
v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n
.control
ac dec 5 1k 10meg
tran 50n 3u
set filetype=binary
write rc_lowpass_binary.raw ac1.all tran1.all
set filetype=ascii
write rc_lowpass_ascii.raw ac1.all tran1.all
.endc
.end

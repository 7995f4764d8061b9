Two tones into raw files of both kinds
V1 a 0 sin(0.9 0.02 300meg 0 0 0)
V2 b 0 sin(0 0.005 2.1g 0 0 90)
R1 a 0 1k
R2 b 0 1k
.control
set num_threads=1
tran 1p 20n 0 1p
set filetype=binary
write tone_binary.raw v(a) v(b)
set filetype=ascii
write tone_ascii.raw v(a) v(b)
.endc
.end

Loop of known gain, split at the amplifier output for double injection
* y side: the load Rl and the input of a transconductance into R1 || C1
* x side: an amplifier of gain -A behind Ro
* T(f) = gm A R1 / (1 + j 2 pi f R1 C1) * Rl / (Ro + Rl)
Vprobe y x dc 0 ac 1
Iinj 0 x dc 0 ac 0
Rl y 0 2k
G1 a 0 y 0 1m
R1 a 0 10k
C1 a 0 10p
E1 b 0 a 0 5
Ro b x 1k
.end

* electrode model, each channel
rep0 ep0 ep01 10k noisy=0
cep0 ep01 inp0 1n
ren0 en0 en01 10k noisy=0
cen0 en01 inn0 1n
rlp0 inp0 0 1T noisy=0
rln0 inn0 0 1T noisy=0
rep1 ep1 ep11 10k noisy=0
cep1 ep11 inp1 1n
ren1 en1 en11 10k noisy=0
cen1 en11 inn1 1n
rlp1 inp1 0 1T noisy=0
rln1 inn1 0 1T noisy=0
rep2 ep2 ep21 10k noisy=0
cep2 ep21 inp2 1n
ren2 en2 en21 10k noisy=0
cen2 en21 inn2 1n
rlp2 inp2 0 1T noisy=0
rln2 inn2 0 1T noisy=0
rep3 ep3 ep31 10k noisy=0
cep3 ep31 inp3 1n
ren3 en3 en31 10k noisy=0
cen3 en31 inn3 1n
rlp3 inp3 0 1T noisy=0
rln3 inn3 0 1T noisy=0

* electrode model, driven in antiphase at ep and en
rep ep ep1 10k noisy=0
cep ep1 inp 1n
ren en en1 10k noisy=0
cen en1 inn 1n
* electrode leakage: the pins' dc level
rlp inp 0 1T noisy=0
rln inn 0 1T noisy=0

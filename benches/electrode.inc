* The electrode model and the load, as the specification's reading of 'every bench' gives them:
* each input pin through 10 kOhm (noiseless) in series with 1 nF from its source node (ep, en), a
* noiseless 1 TOhm from each pin to the bench ground (electrode leakage: the pin's DC level), and
* 2 pF from each output to ground. The bench drives ep and en in antiphase.
rep ep ep1 10k noisy=0
cep ep1 inp 1n
ren en en1 10k noisy=0
cen en1 inn 1n
rlp inp 0 1T noisy=0
rln inn 0 1T noisy=0
cop outp 0 2p
con outn 0 2p

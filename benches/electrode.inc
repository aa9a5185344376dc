* The electrode model of the specification's reading of 'every bench': each input pin through
* 10 kOhm (noiseless) in series with 1 nF from its source node (ep, en), and a noiseless 1 TOhm from
* each pin to the bench ground (electrode leakage: the pin's DC level). The bench drives ep and en in
* antiphase. The outputs' 2 pF loads are in benches/load.inc.
rep ep ep1 10k noisy=0
cep ep1 inp 1n
ren en en1 10k noisy=0
cen en1 inn 1n
rlp inp 0 1T noisy=0
rln inn 0 1T noisy=0

* output loads
cop outp 0 2p
con outn 0 2p

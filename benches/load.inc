* The load of the specification's reading of 'every bench': 2 pF from each output to ground.
cop outp 0 2p
con outn 0 2p

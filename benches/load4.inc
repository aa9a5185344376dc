* output loads, each channel
cop0 outp0 0 2p
con0 outn0 0 2p
cop1 outp1 0 2p
con1 outn1 0 2p
cop2 outp2 0 2p
con2 outn2 0 2p
cop3 outp3 0 2p
con3 outn3 0 2p

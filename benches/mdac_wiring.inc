* Wiring of the drawn MDAC around the OTA, from its extraction (make layout prints the couplings)

* Each unit's plates couple about 12.7 fF beyond the MIM device, and each summing node about 40 fF
* to the supplies, VCMX and p1e
cwfp cfp xp 25.4f
cwspa cspa xp 12.7f
cwspb cspb xp 12.7f
cwfn cfn xn 25.4f
cwsna csna xn 12.7f
cwsnb csnb xn 12.7f
cwxp xp 0 40f
cwxn xn 0 40f

* Each output carries about 45 fF, a third of it to the Cs plates, which the DAC holds
cwmoutp outp 0 45f
cwmoutn outn 0 45f

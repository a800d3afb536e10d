CMFB start-up in the full stage
===============================

In the first full-stage run the output common mode started at 1.33 V and fell by about a third each cycle, so the first fifteen conversions ran with the output far off 0.8 V and the summing nodes 0.15 V above VCMX. The switched-capacitor CMFB only refreshes C2, so the charge on C1 starts wherever the operating point left it.

Fix: in p1 the outputs are reset to VCM by two bootstrapped switches and the CMFB sense node is reset to its reference. C1 then holds its settled charge at the start of every amplify phase, and the first conversion is as good as the rest.

The p1 reset was later replaced by two sense capacitor pairs that take turns and an output short in p1, because forcing the outputs while the sense node was reset left a 100 mV common-mode dip at the start of each hold (see the note on the hold-start common-mode dip).

Operating point of the CMFB sense node
======================================

A 1 Tohm testbench resistor meant to hold the CMFB sense node at its stored value in AC analysis did not hold, because the junction gmin on that node was larger.

Fix: 100 Mohm on that node, which is still far below the loop frequencies.

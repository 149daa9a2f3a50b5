# Converter noise run at ff

The noise run of the bias-fed copy of the converter at C = 0.1 aborted at ff: its operating point
came out as NaN at vctrl = 1.69 V, and the VBIC instance of Q1 stopped the noise analysis at
1 MHz. The first cell did the same. With 1 Tohm from every node (`.options rshunt=1e12`) the
operating point converges and the run completes at tt, ss and ff; the largest input current that
blk_vtoc prints moves by about 0.05 nA at each corner (8.85 to 8.80 nA at tt).

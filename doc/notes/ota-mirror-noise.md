# Summing mirror flicker in ota_ab

The first ota_ab had 30 uVrms of input noise over 20 Hz to 20 kHz and 350 nV/rtHz at 1 kHz, because the bottom summing mirror (W=4, L=4 at 1.5 uA) was the largest flicker source. The flicker current of a mirror device in strong inversion grows with its current and falls with the square of L, but the mirror gate carries half of the signal, so a long mirror adds a pole-zero doublet to both loops. The mirror now carries 1 uA with L=14, the tail current is split 3 uA to the n pair and 1 uA to the p pair so that little input current passes through the mirror, and the folding sources, which carry no signal, use L=20. The cell is at 6.1 uVrms at 27 C. L=20 in the mirror would save another 0.5 uVrms and cost about 10 deg of vtoi phase margin. The mirror is now L=7, W=1 at the same W/L, because its doublet set the vtoi phase margin at the low end of the control range. The note "Vtoi bandwidth and phase margin" gives the trade, about 2 uVrms more at the output at tt.

# Replica loops ringing near 600 kHz

With 900 kOhm from each replica drain to VM_REF and 1 pF Miller capacitors, the N and P replica loops had 26 and 4 degrees of phase margin at tt. The replica drain pole, the pole of the tap at the replica source and the driver output pole all sat near 1 MHz, and the ringing showed up as a sharp notch in the return ratio of the bias element loop as well. The drain resistor is now 600 kOhm, the drivers' tails are 0.25 uA, and each Miller capacitor is 3.2 pF with 100 kOhm in series, which puts the crossover near 100 kHz with 60 to 80 degrees of margin.

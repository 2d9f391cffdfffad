# Control amplifier phase margin at full scale

The class-AB output devices of the control amplifier have about 30 times more transconductance at 6 uA than at their idle current. With 5 pF at the amplifier outputs the crossover therefore rose to 1 to 1.5 MHz at VC - VCREF = ±0.75 V, and the phase margin went negative. The outputs now carry 20 pF each, the input tail is 0.5 uA and the output devices idle at 40 nA, which puts the crossover near 5 kHz at idle and between 160 and 330 kHz at full scale. The worst margin, from combined voltage and current injection, is 51 degrees at tt, -40 C with VC - VCREF = -0.75 V.

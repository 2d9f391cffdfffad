# Copier loops oscillating at -40 C

The first copier had Miller capacitors from the feed gate to one replica drain, a follower driving the 10 pF of replica gates, and slow PMOS mirror loads in its two amplifiers. At tt, -40 C the loops broke into a large limit cycle, and the return ratio of the feed loop showed a right-half-plane pole, because the Miller capacitor inside the sensing path of a loop that sensed both drains formed a second, positive loop. The feed amplifier now senses B2 alone and has its Miller capacitor to B2, the balance amplifier senses B1 against B2 and drives GP1 directly with 5 pF of Miller capacitance to B1, and the amplifier loads are short and wide so that their mirror poles sit above 2 MHz. Both loops keep at least 48 degrees of phase margin at every corner and at both ends of the control range.

# Replica drain level

A source follower from the drain of the GNB branch to GP1 set that drain 0.3 to 0.5 V above GP1, which left the pfet replica 40 mV of drain voltage at +30 dB at tt, 27 C, and the two branches then had unequal drain voltages. With L=0.5 devices a 0.1 V difference between the branch drains moves the branch ratio by about 4 %. The drains are now held equal by the balance amplifier (B1 against B2, driving GP1), and their common level is held by the feed amplifier at BREF, 30 % of the way from RN to RP, which is where the core's summing junctions sit between EN and EP.

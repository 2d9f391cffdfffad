# VGS-over-R generator at low supply

With a long pfet_01v8 diode (W=20, L=4) above the follower MT3, the generator had no drain voltage left at ss, -40 C, 1.62 V. The diode took 1.12 V and TG sat at 0.50 V, so MT3 ran in triode and the 0.1 uA source MT1 was squeezed to 20 mV. The diode is now short and wide (W=40, L=0.5) and MT2 is wide (W=40, L=1), which leaves MT3 0.21 V and MT1 0.48 V in that corner.

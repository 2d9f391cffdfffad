# Drain currents from the power-up operating point

With one drain pin per core device, the gainlaw and noise benches read the four core currents from 0 V sources on the pins instead of from the devices' own drain current. At tt, idle, 0 dB, the first run gave MN1 0.230 uA and MP1 0.256 uA where the devices themselves carried 0.2415 uA each, so the pins of the input side were out of balance by 26 nA while R_IN carried 27 pA. The halves row moved from 0.087 to 0.75 dB.

The operating point of every bench is the state at the end of the 1 ms power-up transient (`optran`), and ngspice keeps that transient's last matrix as the operating point. With trapezoidal integration the capacitor currents of that last step still ring by tens of nA while the node voltages have settled, and a 0 V source in series with a large drain carries the device's share of that ringing. A transient of 3 ms from the same state ends with the pin currents equal to the device currents, and a single device biased by ideal sources shows no difference at all.

The benches that read currents from an operating point (gainlaw, noise, oppoint) now integrate the power-up transient by gear (benches/settled.spice), which damps the ringing: the pin currents then agree with the device currents within 0.3 pA, and the halves row is 0.087 dB again at tt. Benches that judge transient waveforms keep the default integration.

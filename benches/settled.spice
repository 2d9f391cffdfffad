* the power-up transient that gives the operating point integrates by gear to a
* tight tolerance: trapezoidal steps leave ringing capacitor currents of tens of nA
* in the drain currents, and at the default tolerance the small-signal solution
* scatters by up to 3 dB at 20 kHz between control points 1.3 uV apart
.option method=gear reltol=1e-6 vntol=1e-8

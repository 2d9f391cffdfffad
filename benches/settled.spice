* the power-up transient that gives the operating point integrates by gear, which
* damps the capacitor currents of its last step, so that 0 V sources in series
* with the core drains read the device currents
* full partial pivoting, for ac outputs that are small differences of large currents
.option method=gear pivrel=1

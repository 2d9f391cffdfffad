# GNB sinking trim current when cold

The sink of the GNB output stage is a copy of the PTAT reference, and at 2 uA nominal it carried only 1.43 uA at ss, -40 C, less than the 1.5 uA that the trim and control currents may push into GNB. GNB then moved by 3.0 mV. The sink and the PMOS output device now run at 3 uA at 27 C (2.15 uA at ss, -40 C), and GNB moves by less than 0.6 mV for 1.5 uA of either sign at every corner.

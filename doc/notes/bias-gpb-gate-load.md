# P gate driver against the control port's replica gates

The control port hangs twelve core-size pfet gates on GPB, about 11 pF, and with a 1 uA output stage and a 2 pF Miller capacitor the P replica loop fell to 40 degrees of phase margin at ff, 85 C. The output stage now runs at 2 uA and the Miller network is 3.2 pF with 100 kOhm in series, which keeps at least 60 degrees with 15 pF on GPB at every corner. The N driver got the same network for the twelve nfet gates of the control port on GNB.

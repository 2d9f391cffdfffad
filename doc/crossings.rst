Crossings of the ranges
=======================

The locked corners pair slow transistors with the cold end, the low supply and high resistors and capacitors, and fast transistors with the hot end, the high supply and low passives. The crossings configuration, ``crossings/caplog_crossings.toml``, pairs them the other ways and runs each block's shortest bench once at each crossing. It has the same ``[library]`` and ``[spice]`` as ``signoff/caplog.toml``, and its rows copy the limits of the locked rows of the same names. ``make crossings`` runs it with two cores and only the spec check, outside CI, and fails when a row fails or a bench cannot run.

Corners
-------

================== ======= ====== ====== ===================
Corner             Process Supply Temp   Resistors, capacitors
================== ======= ====== ====== ===================
ss_cold_nominal_rc ss      1.62 V -40 C  nominal
ff_hot_low_vdd     ff      1.62 V 85 C   low
ss_cold_low_rc     ss      1.62 V -40 C  low
ff_hot_high_rc     ff      1.62 V 85 C   high
================== ======= ====== ====== ===================

ff_hot_low_vdd is the locked ff_hot at 1.62 V. The two crossings of passives against transistors are also at 1.62 V. Both were run at 1.98 V as well (see below), and 1.62 V gave the slower start-up at both and the smaller control-port margin at ss. At ff with high passives the loop margins differ by 1.2 degrees or less between the two supplies, while start-up takes 61 us longer at 1.62 V.

Benches
-------

========== =========== =================================== ==========================================================
Block      Bench       Rows                                Choice
========== =========== =================================== ==========================================================
whole VCA  function    function                            shortest run of the whole VCA
gain_core  gainlaw     gain_lo, gain_hi, gain_law, halves  the gain law is the core's main row; halves is shorter but
                                                           judges the split alone
ota_ab     loop_vtoi   pm_vtoi                             OA1 in its own loop through the core
ota_ab     loop_tia    pm_tia                              OA2 in its own loop
bias_gen   startup     startup                             shorter than loop_bias, and start-up is the self-biased
                                                           block's main risk
ctrl_port  loop_ctrl   pm_ctrl                             its one locked row
trim_dac   trim        thd_trimmed                         run without mismatch, so the full-scale symmetry errors
                                                           show the DAC's reach
========== =========== =================================== ==========================================================

The slope, the untrimmed THD, the picked code and the symmetry errors are printed rows.

Results
-------

Every figure below comes from the schematic (xschem netlists of the leaf cells with junction areas and estimated wire loads, SPICE above them), from one ``make crossings`` at commit b08a842, which ran ``signoff run -j 2 --only spec crossings/caplog_crossings.toml``. None comes from the model or an extracted layout.

===================== ============== ================== ============== ============== ==============
Row                   Limit          ss_cold_nominal_rc ff_hot_low_vdd ss_cold_low_rc ff_hot_high_rc
===================== ============== ================== ============== ============== ==============
function              at least 30 dB 46.73 dB           32.34 dB       46.55 dB       32.62 dB
gain_lo               at most -20 dB -35.96 dB          -24.47 dB      -35.80 dB      -24.66 dB
gain_hi               at least 20 dB 35.41 dB           24.27 dB       35.27 dB       24.47 dB
gain_law              at most 0.5 dB 0.093 dB           0.049 dB       0.092 dB       0.048 dB
halves                at most 0.5 dB 0.386 dB           0.046 dB       0.384 dB       0.039 dB
slope                 printed        47.34 dB/V         32.53 dB/V     47.16 dB/V     32.79 dB/V
pm_vtoi               at least 45    54.1 deg           58.8 deg       48.0 deg       66.5 deg
pm_tia                at least 45    61.5 deg           58.0 deg       56.5 deg       67.1 deg
startup               at most 500 us 304.4 us           213.0 us       231.8 us       392.5 us
pm_ctrl               at least 45    46.0 deg           54.7 deg       34.3 deg,      58.0 deg
                                                                       missed
thd_trimmed           at most 0.5 %  0.091 %            0.083 %        0.071 %        0.141 %
thd_untrimmed         printed        0.091 %            0.083 %        0.071 %        0.141 %
trim_code             printed        0                  0              0              0
symmetry_mid          printed        -0.269 mV          -0.240 mV      -0.272 mV      -0.234 mV
symmetry_code7        printed        14.65 mV           14.71 mV       14.59 mV       14.84 mV
symmetry_code15       printed        -13.56 mV          -13.78 mV      -13.52 mV      -13.89 mV
===================== ============== ================== ============== ============== ==============

The worst case of each loop bench is: pm_vtoi with VIN at its positive peak, at VC - VCREF = -0.75 V at three crossings and at -0.5 V at ff_hot_low_vdd, pm_tia at 0 dB idle, and pm_ctrl in the balance loop at +0.75 V (ss_cold_nominal_rc), the V-to-I loop at -0.75 V (both ff crossings) and the feed loop at -0.75 V (ss_cold_low_rc).

Without mismatch the symmetry bench picks code 0000, whose even part differs from that of mid-code by 0.1 to 0.5 uV. Both codes apply no correction, so the trimmed and untrimmed THD agree. Operating points come from the 1 ms power-up transient set in ``[spice]``, so signoff notes for every bench that the operating point converged through ngspice's transient fallback.

Both passive crossings at 1.98 V
--------------------------------

======================== ============== ==============
Row                      ss_cold_low_rc ff_hot_high_rc
======================== ============== ==============
pm_ctrl                  40.6 deg       57.8 deg
pm_vtoi                  48.0 deg       65.3 deg
startup                  225.9 us       331.7 us
======================== ============== ==============

The ss_cold_low_rc figures come from ``signoff sim crossings/caplog_crossings.toml BENCH --corner ss_cold_low_rc --at vdd=1.98`` at commit b08a842. The ff_hot_high_rc figures come from ``make crossings`` at commit f08ead3, where that corner was at 1.98 V. That run also gave function 32.65 dB, gain_lo -24.59 dB, gain_hi 24.58 dB, gain_law 0.017 dB, halves 0.036 dB, pm_tia 67.4 deg and thd_trimmed 0.128 % there, and the same figures as above at the other three crossings.

Misses
------

pm_ctrl at ss_cold_low_rc
~~~~~~~~~~~~~~~~~~~~~~~~~

The control port's feed loop at VC - VCREF = -0.75 V has 34.3 degrees at 318 kHz, and its balance loop at +0.75 V has 43.3 degrees at 36 kHz. The cause is the MIM capacitors' low corner: with the kit's parameter files swapped one at a time in copies of that run's deck, low resistors with nominal capacitors give 57.4 and 46.0 degrees, and nominal resistors with low capacitors give 34.6 and 43.4 degrees. In the copy with nominal resistors and low capacitors, the feed loop's return ratio at -0.75 V has a peak of about 1.2 dB near 220 kHz, where its phase falls from -92 to -150 degrees between 178 and 282 kHz, and the lower capacitance lifts the loop gain by 1.5 dB so that the crossover lands on it. In further copies, holding SUM, the input of the control port's V-to-I loop, at its operating point for AC removes the peak and leaves 86.2 and 82.1 degrees. Holding GNB or GN2 leaves 48 degrees in the feed loop, and holding D0 (the replica tail loop) changes neither margin. Both copier loops therefore lose their margin through the V-to-I loop, which drives the tap lines that the replica N pairs hang from and crosses over at 282 kHz at -0.75 V in that copy. The figures and the runs that made them are in the design note *Copier margin at ss, -40 C with low capacitors*.

The case cannot be kept as a row of ``signoff/caplog.toml``, because ``at`` sets the supply, the temperature and parameters but not the kit's resistor and capacitor corners, and a corner added there would run every row. It stays the pm_ctrl row of the crossings configuration, and it is open until the control port is mended.

Near the limits
~~~~~~~~~~~~~~~

No other row is missed. pm_vtoi at ss_cold_low_rc (48.0 deg) lies 3 degrees above its limit, and start-up at ff_hot_high_rc (392.5 us) is slower than at any locked corner (361.6 us at ss_cold from ``signoff sim signoff/caplog.toml startup --corner tt,ss_cold,ff_hot`` at commit b08a842).

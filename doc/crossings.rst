Crossings of the ranges
=======================

The locked corners pair slow transistors with the cold end, the low supply and high resistors and capacitors, and fast transistors with the hot end, the high supply and low passives. The crossings configuration, ``crossings/caplog_crossings.toml``, pairs them the other ways and runs each block's shortest bench once at each crossing. It has the same ``[library]`` and ``[spice]`` as ``signoff/caplog.toml``, and its rows copy the limits of the locked rows of the same names. ``make crossings`` runs it on ``CORES`` cores (two unless set) with only the spec check, then runs the two passive crossings again at 1.98 V for the loop margins and start-up, outside CI, and fails when a row fails or a bench cannot run.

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

ff_hot_low_vdd is the locked ff_hot at 1.62 V. The two crossings of passives against transistors are also at 1.62 V; both were also run at 1.98 V for the loop margins of OA1 and the control port and for start-up (see below).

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

Every figure below comes from the schematic (xschem netlists of the leaf cells with junction areas and estimated wire loads, SPICE above them), from one ``make crossings CORES=3`` at commit 5684502, which ran ``signoff run -j 3 --only spec crossings/caplog_crossings.toml`` and passed its spec check. None comes from the model or an extracted layout.

===================== ============== ================== ============== ============== ==============
Row                   Limit          ss_cold_nominal_rc ff_hot_low_vdd ss_cold_low_rc ff_hot_high_rc
===================== ============== ================== ============== ============== ==============
function              at least 30 dB 47.28 dB           32.51 dB       47.09 dB       32.77 dB
gain_lo               at most -20 dB -35.96 dB          -24.47 dB      -35.80 dB      -24.66 dB
gain_hi               at least 20 dB 35.41 dB           24.27 dB       35.28 dB       24.47 dB
gain_law              at most 0.5 dB 0.093 dB           0.049 dB       0.092 dB       0.046 dB
halves                at most 0.5 dB 0.386 dB           0.046 dB       0.384 dB       0.039 dB
slope                 printed        47.34 dB/V         32.53 dB/V     47.16 dB/V     32.79 dB/V
pm_vtoi               at least 45    51.9 deg           55.2 deg       48.2 deg       64.8 deg
pm_tia                at least 45    55.3 deg           51.3 deg       49.8 deg       60.8 deg
startup               at most 500 us 297.1 us           225.9 us       224.1 us       389.7 us
pm_ctrl               at least 45    56.2 deg           57.3 deg       53.6 deg       60.3 deg
thd_trimmed           at most 0.5 %  0.052 %            0.052 %        0.040 %        0.089 %
thd_untrimmed         printed        0.052 %            0.052 %        0.040 %        0.089 %
trim_code             printed        0                  0              0              0
symmetry_mid          printed        -0.188 mV          -0.177 mV      -0.189 mV      -0.169 mV
symmetry_code7        printed        10.37 mV           10.63 mV       10.32 mV       10.78 mV
symmetry_code15       printed        -9.35 mV           -9.70 mV       -9.31 mV       -9.83 mV
===================== ============== ================== ============== ============== ==============

The worst case of each loop bench is: pm_vtoi at VC - VCREF = -0.75 V, idle at both ss crossings and with VIN at its positive peak at both ff crossings; pm_tia at 0 dB idle at every crossing; pm_ctrl in the copier's balance loop at +0.75 V at both ss crossings and in the V-to-I loop at -0.75 V at both ff crossings.

Without mismatch the symmetry bench picks code 0000, whose even part differs from that of mid-code by less than 0.4 uV. Both codes apply no correction, so the trimmed and untrimmed THD agree. Operating points come from the 1 ms power-up transient set in ``[spice]``, so signoff notes for every bench that the operating point converged through ngspice's transient fallback.

Both passive crossings at 1.98 V
--------------------------------

======================== ============== ==============
Row                      ss_cold_low_rc ff_hot_high_rc
======================== ============== ==============
pm_ctrl                  54.2 deg       60.1 deg
pm_vtoi                  47.1 deg       62.3 deg
startup                  215.4 us       393.8 us
======================== ============== ==============

These figures come from the second step of ``make crossings``, ``signoff sim --corner ss_cold_low_rc,ff_hot_high_rc --at vdd=1.98 crossings/caplog_crossings.toml loop_vtoi loop_ctrl startup``, on the circuit of commit 5684502. That command was run alone with ``-j 6``; separate ``signoff sim`` runs of each bench and crossing gave the same figures. Against the same crossings at 1.62 V (table above): at ss_cold_low_rc, 1.62 V gives the slower start-up (224.1 against 215.4 us) and the smaller pm_ctrl (53.6 against 54.2 deg), and 1.98 V the smaller pm_vtoi (47.1 against 48.2 deg). At ff_hot_high_rc, 1.98 V gives the slower start-up (393.8 against 389.7 us) and the smaller margins (pm_ctrl 60.1 against 60.3 deg, pm_vtoi 62.3 against 64.8 deg). No row is missed at either supply. The other rows were not run at 1.98 V at these crossings.

Misses
------

None at commit 5684502. The first crossings run, at commit b08a842 on the one-unit core, missed pm_ctrl at ss_cold_low_rc with 34.3 degrees in the copier's feed loop at -0.75 V; the same bench on the two-unit core with the tap sections (commit 52489c5) gave 31.2 degrees there and 42.0 degrees in the balance loop at +0.75 V. The cause was the MIM capacitors' low corner, which put the feed loop's crossover onto a resonance next to the crossover of the control port's V-to-I loop. The copier's Miller capacitors were raised from 4.4 to 9.8 pF (feed) and from 5 to 8.5 pF (balance), which gives 53.6 degrees at that crossing and 58.1 degrees at the locked ss_cold. The runs and the figures are in the design note *Copier margin at ss, -40 C with low capacitors*.

The case cannot be kept as a row of ``signoff/caplog.toml``, because ``at`` sets the supply, the temperature and parameters but not the kit's resistor and capacitor corners, and a corner added there would run every row. It stays the pm_ctrl row of the crossings configuration.

Near the limits
~~~~~~~~~~~~~~~

pm_vtoi at ss_cold_low_rc lies 3.2 degrees above its limit at 1.62 V (48.2 deg) and 2.1 degrees at 1.98 V (47.1 deg), and pm_tia there (49.8 deg at 1.62 V) 4.8 degrees. Start-up at ff_hot_high_rc (389.7 us at 1.62 V, 393.8 us at 1.98 V) is slower than at any locked corner (361.1 us at ss_cold in the sign-off run at commit 5684502).

On the drawn core
-----------------

The crossings configuration now simulates gain_core and bias_gen from their extraction, as ``signoff/caplog.toml`` does, and ``make crossings`` builds the layout first. The whole configuration has not been run again on the drawn core. Only loop_vtoi was, with ``signoff sim`` at the two crossings at 1.62 V and at ss_cold_low_rc at 1.98 V, because the extraction cost OA1's loop most of its margin.

=========================== ========================== =================================
Crossing                    Miller capacitors 25.6 pF  Miller capacitors 30.3 pF, undone
=========================== ========================== =================================
ss_cold_low_rc, 1.62 V      43.6 deg, missed           51.1 deg
ff_hot_low_vdd, 1.62 V      49.1 deg                   54.5 deg
ss_cold_low_rc, 1.98 V      not run                    48.8 deg
=========================== ========================== =================================

The first column is the present circuit (commit ba8ef18). The second is that of commit 71914bb, where OA1's Miller capacitors were raised, which mended the crossing but missed the locked noise_budget row at ss_cold (1.52 dB against 1.5 dB) and was taken back (design note *OA1's loop margin on the extracted core*). The miss at ss_cold_low_rc is therefore open and listed in ``signoff/pending``. The other figures on this page come from the schematic.

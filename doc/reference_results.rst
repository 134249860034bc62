.. Written by benches/reference/results.py from benches/reference/results.csv; do not edit.

The figures come from ``make study at aac58a8``. Each pair is ours, then the reference's, and each ratio is ours over the reference's.

========= ====== ====== ====== ========== ===== ==== ======== ===== ====== ========== =====
Kind      Corner Errors Settle Ref settle Ratio Skew Ref skew Ratio Energy Ref energy Ratio
========= ====== ====== ====== ========== ===== ==== ======== ===== ====== ========== =====
exact     tt     0 / 0  1499   1221       1.23  1238 874      1.42  339.9  499.0      0.68
exact     ss     0 / 0  2206   1914       1.15  1811 1402     1.29  273.5  397.7      0.69
afa4_nab4 tt     0 / 0  1036   947        1.09  798  607      1.31  257.5  289.9      0.89
afa4_nab4 ss     0 / 0  1584   1498       1.06  1204 970      1.24  209.9  231.5      0.91
afa5_nab4 tt     0 / 0  1069   940        1.14  785  715      1.10  222.9  221.4      1.01
afa5_nab4 ss     0 / 0  1631   1513       1.08  1200 1117     1.07  180.5  176.6      1.02
afa6_nab4 tt     0 / 0  1758   898        1.96  1275 709      1.80  303.3  491.5      0.62
afa6_nab4 ss     0 / 0  2716   1389       1.95  1971 1112     1.77  243.4  393.0      0.62
ama1_nab4 tt     0 / 0  1519   1044       1.45  664  572      1.16  282.9  380.8      0.74
ama1_nab4 ss     0 / 0  2329   1628       1.43  957  892      1.07  227.2  305.2      0.74
loa_nab4  tt     0 / 0  1018   947        1.07  766  674      1.14  222.1  234.5      0.95
loa_nab4  ss     0 / 0  1555   1488       1.04  1180 1050     1.12  179.7  186.8      0.96
========= ====== ====== ====== ========== ===== ==== ======== ===== ====== ========== =====

Delays are in ps and energies in fJ per addition. Areas in um2, which do not depend on the corner:

========= ===== ========= ============= ======== ======= ========== =========
Kind      Ours  Ref cells Ref cell area Ref core Ref die Over cells Over core
========= ===== ========= ============= ======== ======= ========== =========
exact     275.3 43        324.1         1156.1   1582.5  0.85       0.24
afa4_nab4 275.3 28        196.4         775.7    1104.9  1.40       0.35
afa5_nab4 275.3 21        146.4         630.6    913.9   1.88       0.44
afa6_nab4 275.3 44        341.6         1268.7   1647.5  0.81       0.22
ama1_nab4 275.3 35        270.3         977.2    1382.3  1.02       0.28
loa_nab4  275.3 22        160.2         653.1    966.9   1.72       0.42
========= ===== ========= ============= ======== ======= ========== =========

The dual-supply NAB4 columns (VDDL at 1.20 V at tt and 1.08 V at ss) from their own column bench, beside the same references. Their figures come from ``signoff run signoff/daslice.toml --only spec at e80a0d9`` and ``signoff run signoff/daslice_study.toml --only spec at e80a0d9``.

========= ====== ====== ========== ===== ====== ========== =====
Kind      Corner Settle Ref settle Ratio Energy Ref energy Ratio
========= ====== ====== ========== ===== ====== ========== =====
afa4_nab4 tt     1933   947        2.04  412.3  289.9      1.42
afa4_nab4 ss     2996   1498       2.00  336.0  231.5      1.45
afa5_nab4 tt     2038   940        2.17  381.7  221.4      1.72
afa5_nab4 ss     3167   1513       2.09  310.9  176.6      1.76
afa6_nab4 tt     3756   898        4.18  458.1  491.5      0.93
afa6_nab4 ss     5941   1389       4.28  373.1  393.0      0.95
ama1_nab4 tt     3152   1044       3.02  410.5  380.8      1.08
ama1_nab4 ss     4904   1628       3.01  331.0  305.2      1.08
loa_nab4  tt     1895   947        2.00  360.0  234.5      1.54
loa_nab4  ss     2944   1488       1.98  292.9  186.8      1.57
========= ====== ====== ========== ===== ====== ========== =====

.. Written by benches/reference/results.py from benches/reference/results.csv; do not edit.

The figures come from ``make study at 3d8ec59``. Each pair is ours, then the reference's, and each ratio is ours over the reference's.

========= ====== ====== ====== ========== ===== ==== ======== ===== ====== ========== =====
Kind      Corner Errors Settle Ref settle Ratio Skew Ref skew Ratio Energy Ref energy Ratio
========= ====== ====== ====== ========== ===== ==== ======== ===== ====== ========== =====
exact     tt     0 / 0  1551   1258       1.23  1249 1044     1.20  340.1  498.2      0.68
exact     ss     0 / 0  2389   1978       1.21  1906 1663     1.15  273.8  397.1      0.69
afa4_nab4 tt     0 / 0  1119   989        1.13  985  688      1.43  258.8  290.2      0.89
afa4_nab4 ss     0 / 0  1709   1578       1.08  1516 1131     1.34  211.0  231.7      0.91
afa5_nab4 tt     0 / 0  1158   993        1.17  913  751      1.22  226.0  223.6      1.01
afa5_nab4 ss     0 / 0  1769   1584       1.12  1407 1205     1.17  182.9  178.3      1.03
afa6_nab4 tt     0 / 0  1819   999        1.82  1634 709      2.31  306.8  495.7      0.62
afa6_nab4 ss     0 / 0  2809   1577       1.78  2506 1112     2.25  246.2  396.3      0.62
ama1_nab4 tt     0 / 0  1578   1044       1.51  1320 764      1.73  284.3  381.3      0.75
ama1_nab4 ss     0 / 0  2415   1628       1.48  2019 1193     1.69  228.3  305.7      0.75
loa_nab4  tt     0 / 0  1106   983        1.12  969  674      1.44  223.1  234.0      0.95
loa_nab4  ss     0 / 0  1682   1567       1.07  1487 1083     1.37  180.5  186.5      0.97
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

The dual-supply NAB4 columns (VDDL at 1.20 V at tt and 1.08 V at ss) from their own column bench, beside the same references. Their figures come from ``make signoff at 3d8ec59`` and ``make study at 3d8ec59``.

========= ====== ====== ========== ===== ====== ========== =====
Kind      Corner Settle Ref settle Ratio Energy Ref energy Ratio
========= ====== ====== ========== ===== ====== ========== =====
afa4_nab4 tt     2010   989        2.03  360.7  290.2      1.24
afa4_nab4 ss     3116   1578       1.98  291.7  231.7      1.26
afa5_nab4 tt     2110   993        2.13  333.7  223.6      1.49
afa5_nab4 ss     3264   1584       2.06  269.4  178.3      1.51
afa6_nab4 tt     3808   999        3.81  403.0  495.7      0.81
afa6_nab4 ss     6018   1577       3.82  325.9  396.3      0.82
ama1_nab4 tt     3211   1044       3.08  367.7  381.3      0.96
ama1_nab4 ss     4977   1628       3.06  294.4  305.7      0.96
loa_nab4  tt     1970   983        2.00  319.4  234.0      1.36
loa_nab4  ss     3054   1567       1.95  258.0  186.5      1.38
========= ====== ====== ========== ===== ====== ========== =====

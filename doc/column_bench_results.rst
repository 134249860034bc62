.. Written by benches/columns/results.py from benches/columns/results.csv; do not edit.

The figures come from these runs:

- ``daslice``: make signoff at 3d8ec59
- ``daslice_study``: make study at 3d8ec59

================= ====== ====== ========= =============== =========== =========== =========== ============= =========
Column            Corner Errors Skew (ps) Chain skew (ps) Settle (ps) Energy (fJ) Static (nA) VDDL off (nA) Peak (nA)
================= ====== ====== ========= =============== =========== =========== =========== ============= =========
exact             tt     0      1249      1238            1553        339.8       5.9         -             -
exact             ss     0      1906      1809            2392        273.4       35.8        -             -
afa5_nab4         tt     0      1586      798             2110        333.7       5.1         -0.19         0.16
afa5_nab4         ss     0      2485      1211            3264        269.4       33.7        0.81          0.81
afa6_nab4         tt     0      3306      527             3808        403.0       5.1         1.38          0.07
afa6_nab4         ss     0      5262      771             6018        325.9       35.2        11.66         0.53
afa4_nab1         tt     0      1980      1296            2537        397.7       6.4         0.54          -0.03
afa4_nab1         ss     0      3088      1914            3932        319.2       39.5        4.66          1.03
afa4_nab2         tt     0      1814      1133            2361        389.7       5.9         0.82          -0.00
afa4_nab2         ss     0      2835      1657            3661        313.1       37.2        6.99          0.86
afa4_nab3         tt     0      1649      967             2185        394.3       5.8         1.10          0.02
afa4_nab3         ss     0      2582      1403            3388        316.7       37.6        9.33          0.70
afa4_nab4         tt     0      1482      802             2010        360.7       5.2         1.38          0.04
afa4_nab4         ss     0      2329      1151            3116        291.7       35.3        11.66         0.53
afa5_nab1         tt     0      2147      1294            2638        385.3       6.4         -0.03         -0.01
afa5_nab1         ss     0      3332      1974            4080        309.4       38.9        1.10          1.10
afa5_nab2         tt     0      1941      1129            2463        377.8       5.8         -0.25         0.04
afa5_nab2         ss     0      3052      1717            3809        303.6       36.6        1.01          1.01
afa5_nab3         tt     0      1753      963             2286        379.6       5.6         -0.22         0.10
afa5_nab3         ss     0      2726      1464            3536        304.7       35.9        0.91          0.91
afa6_nab1         tt     0      2073      1059            2531        399.8       6.4         0.54          -0.03
afa6_nab1         ss     0      3149      1546            3897        321.0       39.4        4.66          1.03
afa6_nab2         tt     0      2402      881             2923        405.3       6.0         0.83          0.00
afa6_nab2         ss     0      3762      1288            4562        325.5       38.0        6.99          0.86
afa6_nab3         tt     0      2851      705             3367        412.2       5.5         1.10          0.04
afa6_nab3         ss     0      4509      1029            5285        330.4       36.6        9.33          0.69
ama1_nab4         tt     0      2702      528             3211        367.7       6.0         1.34          0.09
ama1_nab4         ss     0      4217      771             4977        294.4       39.3        11.60         0.53
loa_nab4          tt     0      1452      528             1970        319.4       4.9         1.36          0.12
loa_nab4          ss     0      2281      773             3054        258.0       32.3        11.66         0.53
afa4_nab4_nominal tt     0      985       796             1119        258.4       4.5         -             -
afa4_nab4_nominal ss     0      1517      1202            1710        210.5       28.8        -             -
afa5_nab4_nominal tt     0      913       753             1158        225.6       3.2         -             -
afa5_nab4_nominal ss     0      1408      1151            1767        182.6       19.3        -             -
afa6_nab4_nominal tt     0      1639      530             1822        306.5       4.7         -             -
afa6_nab4_nominal ss     0      2521      774             2820        245.9       28.6        -             -
ama1_nab4_nominal tt     0      1322      530             1582        283.8       5.4         -             -
ama1_nab4_nominal ss     0      2029      774             2427        227.8       32.0        -             -
loa_nab4_nominal  tt     0      968       530             1106        222.7       3.5         -             -
loa_nab4_nominal  ss     0      1488      773             1683        180.2       22.5        -             -
================= ====== ====== ========= =============== =========== =========== =========== ============= =========

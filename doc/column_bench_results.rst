.. Written by benches/columns/results.py from benches/columns/results.csv; do not edit.

The figures come from these runs:

- ``daslice``: signoff run signoff/daslice.toml --only spec at e80a0d9
- ``daslice_study``: signoff run signoff/daslice_study.toml --only spec at e80a0d9

================= ====== ====== ========= =========== =========== =========== ============= =========
Column            Corner Errors Skew (ps) Settle (ps) Energy (fJ) Static (nA) VDDL off (nA) Peak (nA)
================= ====== ====== ========= =========== =========== =========== ============= =========
exact             tt     0      1238      1501        339.6       5.9         -             -
exact             ss     0      1809      2205        273.0       35.8        -             -
afa5_nab4         tt     0      1201      2038        381.7       5.0         -0.19         0.02
afa5_nab4         ss     0      1872      3167        310.9       34.3        0.81          0.81
afa6_nab4         tt     0      2386      3756        458.1       5.3         1.15          -0.04
afa6_nab4         ss     0      3619      5941        373.1       36.4        9.36          0.51
afa4_nab1         tt     0      1730      2430        415.1       6.4         0.46          -0.07
afa4_nab1         ss     0      2699      3760        334.2       39.3        3.74          1.03
afa4_nab2         tt     0      1220      2265        416.5       5.8         0.69          -0.07
afa4_nab2         ss     0      1937      3502        336.3       36.6        5.61          0.85
afa4_nab3         tt     0      1510      2106        435.0       5.7         0.92          -0.06
afa4_nab3         ss     0      2339      3276        351.7       37.2        7.49          0.68
afa4_nab4         tt     0      1316      1933        412.3       5.2         1.15          -0.05
afa4_nab4         ss     0      2076      2996        336.0       35.7        9.36          0.51
afa5_nab1         tt     0      1846      2533        401.1       6.4         -0.02         -0.07
afa5_nab1         ss     0      2886      3920        323.0       38.7        1.10          1.10
afa5_nab2         tt     0      1336      2370        404.1       5.8         -0.25         -0.04
afa5_nab2         ss     0      2118      3672        326.1       35.9        1.00          1.00
afa5_nab3         tt     0      1631      2219        420.1       5.6         -0.22         -0.01
afa5_nab3         ss     0      2519      3443        339.4       35.5        0.91          0.91
afa6_nab1         tt     0      1694      2469        417.5       6.4         0.46          -0.09
afa6_nab1         ss     0      2639      3696        336.1       39.2        3.74          1.03
afa6_nab2         tt     0      1802      2846        433.5       5.9         0.69          -0.07
afa6_nab2         ss     0      2687      4434        349.8       37.4        5.61          0.85
afa6_nab3         tt     0      2042      3299        454.3       5.4         0.92          -0.06
afa6_nab3         ss     0      2980      5194        366.6       35.5        7.49          0.68
ama1_nab4         tt     0      1611      3152        410.5       6.1         1.11          -0.03
ama1_nab4         ss     0      2637      4904        331.0       39.9        9.30          0.51
loa_nab4          tt     0      1141      1895        360.0       5.0         1.14          -0.03
loa_nab4          ss     0      1771      2944        292.9       33.4        9.36          0.51
afa4_nab4_nominal tt     0      796       1034        257.0       4.5         -             -
afa4_nab4_nominal ss     0      1202      1582        209.4       28.8        -             -
afa5_nab4_nominal tt     0      787       1067        222.4       3.2         -             -
afa5_nab4_nominal ss     0      1201      1627        180.1       19.3        -             -
afa6_nab4_nominal tt     0      1282      1762        303.0       4.7         -             -
afa6_nab4_nominal ss     0      1981      2728        243.1       28.6        -             -
ama1_nab4_nominal tt     0      665       1519        282.5       5.4         -             -
ama1_nab4_nominal ss     0      956       2333        226.7       32.0        -             -
loa_nab4_nominal  tt     0      769       1016        221.6       3.5         -             -
loa_nab4_nominal  ss     0      1184      1551        179.4       22.5        -             -
================= ====== ====== ========= =========== =========== =========== ============= =========

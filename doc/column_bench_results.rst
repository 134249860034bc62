.. Written by benches/columns/results.py from benches/columns/results.csv; do not edit.

The figures come from these runs:

- ``daslice``: signoff run signoff/daslice.toml --only spec at 194ebeb
- ``daslice_study``: signoff run signoff/daslice_study.toml at 66c884e

================= ====== ====== ========= =========== =========== =========== ============= =========
Column            Corner Errors Skew (ps) Settle (ps) Energy (fJ) Static (nA) VDDL off (nA) Peak (nA)
================= ====== ====== ========= =========== =========== =========== ============= =========
exact             tt     0      1230      1491        340.2       5.9         -             -
exact             ss     0      1799      2191        273.9       35.8        -             -
afa5_nab4         tt     0      1196      2031        381.6       5.0         -0.21         0.01
afa5_nab4         ss     0      1855      3149        311.0       34.3        0.80          0.80
afa6_nab4         tt     0      2363      3722        457.9       5.3         1.15          -0.05
afa6_nab4         ss     0      3589      5878        373.5       36.4        9.36          0.51
afa4_nab1         tt     0      1718      2414        415.5       6.4         0.46          -0.10
afa4_nab1         ss     0      2684      3740        335.1       39.3        3.74          1.02
afa4_nab2         tt     0      1214      2251        416.7       5.8         0.69          -0.09
afa4_nab2         ss     0      1932      3489        336.8       36.6        5.62          0.85
afa4_nab3         tt     0      1499      2094        435.2       5.7         0.92          -0.08
afa4_nab3         ss     0      2318      3251        352.4       37.2        7.49          0.68
afa4_nab4         tt     0      1307      1923        412.2       5.2         1.15          -0.06
afa4_nab4         ss     0      2058      2987        336.3       35.7        9.36          0.51
afa5_nab1         tt     0      1834      2523        401.5       6.4         -0.02         -0.09
afa5_nab1         ss     0      2865      3901        323.9       38.7        1.09          1.09
afa5_nab2         tt     0      1328      2360        404.2       5.8         -0.27         -0.06
afa5_nab2         ss     0      2103      3651        326.9       35.9        1.00          1.00
afa5_nab3         tt     0      1622      2209        420.2       5.6         -0.24         -0.02
afa5_nab3         ss     0      2505      3427        340.1       35.5        0.90          0.90
afa6_nab1         tt     0      1683      2452        417.7       6.4         0.46          -0.10
afa6_nab1         ss     0      2624      3664        336.9       39.2        3.74          1.02
afa6_nab2         tt     0      1794      2824        433.6       5.9         0.69          -0.09
afa6_nab2         ss     0      2679      4399        350.6       37.4        5.62          0.85
afa6_nab3         tt     0      2020      3273        454.2       5.4         0.92          -0.07
afa6_nab3         ss     0      2954      5140        367.3       35.5        7.49          0.68
ama1_nab4         tt     0      1595      3114        410.8       6.1         1.11          -0.04
ama1_nab4         ss     0      2612      4815        331.6       39.9        9.30          0.51
loa_nab4          tt     0      1133      1887        360.2       5.0         1.14          -0.04
loa_nab4          ss     0      1760      2929        293.6       33.4        9.36          0.51
afa4_nab4_nominal tt     0      793       1030        257.8       4.5         -             -
afa4_nab4_nominal ss     0      1197      1576        210.3       28.8        -             -
afa5_nab4_nominal tt     0      782       1064        223.3       3.2         -             -
afa5_nab4_nominal ss     0      1194      1624        180.8       19.3        -             -
afa6_nab4_nominal tt     0      1269      1747        303.6       4.7         -             -
afa6_nab4_nominal ss     0      1959      2699        243.8       28.6        -             -
ama1_nab4_nominal tt     0      662       1511        283.5       5.4         -             -
ama1_nab4_nominal ss     0      949       2313        227.6       32.0        -             -
loa_nab4_nominal  tt     0      764       1013        222.6       3.5         -             -
loa_nab4_nominal  ss     0      1176      1546        180.3       22.5        -             -
================= ====== ====== ========= =========== =========== =========== ============= =========

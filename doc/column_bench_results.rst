.. Written by benches/columns/results.py from benches/columns/results.csv; do not edit.

The figures come from these runs:

- ``daslice``: signoff run signoff/daslice.toml --only spec at b4f7447
- ``daslice_study``: signoff run signoff/daslice_study.toml --only spec at b4f7447

================= ====== ====== ========= =============== =========== =========== =========== ============= =========
Column            Corner Errors Skew (ps) Chain skew (ps) Settle (ps) Energy (fJ) Static (nA) VDDL off (nA) Peak (nA)
================= ====== ====== ========= =============== =========== =========== =========== ============= =========
exact             tt     0      1249      1238            1553        339.8       5.9         -             -
exact             ss     0      1906      1809            2392        273.4       35.8        -             -
afa5_nab4         tt     0      1592      822             2111        381.7       5.0         -0.19         0.02
afa5_nab4         ss     0      2520      1280            3274        310.9       34.3        0.81          0.81
afa6_nab4         tt     0      3251      527             3800        458.1       5.3         1.15          -0.04
afa6_nab4         ss     0      5196      771             6019        373.1       36.4        9.36          0.51
afa4_nab1         tt     0      1746      1295            2523        415.1       6.4         0.46          -0.07
afa4_nab1         ss     0      2699      1922            3918        334.2       39.3        3.74          1.03
afa4_nab2         tt     0      1708      1128            2347        416.5       5.8         0.69          -0.07
afa4_nab2         ss     0      2653      1669            3647        336.3       36.6        5.61          0.85
afa4_nab3         tt     0      1521      961             2172        435.0       5.7         0.92          -0.06
afa4_nab3         ss     0      2376      1416            3375        351.7       37.2        7.49          0.68
afa4_nab4         tt     0      1316      796             1996        412.3       5.2         1.15          -0.05
afa4_nab4         ss     0      2076      1164            3103        336.0       35.7        9.36          0.51
afa5_nab1         tt     0      2146      1320            2640        401.1       6.4         -0.02         -0.07
afa5_nab1         ss     0      3345      2033            4089        323.0       38.7        1.10          1.10
afa5_nab2         tt     0      1948      1154            2463        404.1       5.8         -0.25         -0.04
afa5_nab2         ss     0      3065      1785            3818        326.1       35.9        1.00          1.00
afa5_nab3         tt     0      1688      988             2286        420.1       5.6         -0.22         -0.01
afa5_nab3         ss     0      2656      1532            3546        339.4       35.5        0.91          0.91
afa6_nab1         tt     0      1978      1060            2526        417.5       6.4         0.46          -0.09
afa6_nab1         ss     0      2991      1547            3872        336.1       39.2        3.74          1.03
afa6_nab2         tt     0      2352      882             2914        433.5       5.9         0.69          -0.07
afa6_nab2         ss     0      3726      1288            4553        349.8       37.4        5.61          0.85
afa6_nab3         tt     0      2435      705             3354        454.3       5.4         0.92          -0.06
afa6_nab3         ss     0      3721      1030            5278        366.6       35.5        7.49          0.68
ama1_nab4         tt     0      2095      528             3198        410.5       6.1         1.11          -0.03
ama1_nab4         ss     0      3342      772             4968        331.0       39.9        9.30          0.51
loa_nab4          tt     0      1141      528             1958        360.0       5.0         1.14          -0.03
loa_nab4          ss     0      1771      772             3043        292.9       33.4        9.36          0.51
afa4_nab4_nominal tt     0      980       796             1119        258.4       4.5         -             -
afa4_nab4_nominal ss     0      1506      1202            1710        210.5       28.8        -             -
afa5_nab4_nominal tt     0      913       753             1158        225.6       3.2         -             -
afa5_nab4_nominal ss     0      1408      1151            1767        182.6       19.3        -             -
afa6_nab4_nominal tt     0      1639      530             1822        306.5       4.7         -             -
afa6_nab4_nominal ss     0      2521      774             2820        245.9       28.6        -             -
ama1_nab4_nominal tt     0      1315      530             1582        283.8       5.4         -             -
ama1_nab4_nominal ss     0      2015      774             2427        227.8       32.0        -             -
loa_nab4_nominal  tt     0      968       530             1106        222.7       3.5         -             -
loa_nab4_nominal  ss     0      1488      773             1683        180.2       22.5        -             -
================= ====== ====== ========= =============== =========== =========== =========== ============= =========

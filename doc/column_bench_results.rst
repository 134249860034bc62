.. Written by benches/columns/results.py from benches/columns/results.csv; do not edit.

The figures come from these runs:

- ``daslice``: make signoff at f450b7f
- ``daslice_study``: make study at f450b7f

================= ====== ====== ========= =============== =========== =========== =========== ============= =========
Column            Corner Errors Skew (ps) Chain skew (ps) Settle (ps) Energy (fJ) Static (nA) VDDL off (nA) Peak (nA)
================= ====== ====== ========= =============== =========== =========== =========== ============= =========
exact             tt     0      1249      1238            1553        339.8       5.9         -             -
exact             ss     0      1906      1809            2392        273.4       35.8        -             -
afa5_nab4         tt     0      1645      820             2166        325.8       4.9         -0.19         0.18
afa5_nab4         ss     0      2663      1276            3423        262.6       32.4        0.81          0.81
afa6_nab4         tt     0      3315      527             3865        393.8       5.0         1.15          0.04
afa6_nab4         ss     0      5367      771             6182        317.8       34.0        9.35          0.51
afa4_nab1         tt     0      1824      1284            2585        393.7       6.4         0.45          -0.03
afa4_nab1         ss     0      2860      1919            4080        315.9       38.8        3.74          1.03
afa4_nab2         tt     0      1782      1118            2409        384.5       5.8         0.68          -0.02
afa4_nab2         ss     0      2819      1664            3809        308.8       36.1        5.61          0.86
afa4_nab3         tt     0      1597      952             2233        387.2       5.6         0.92          -0.00
afa4_nab3         ss     0      2537      1411            3536        310.6       36.2        7.48          0.68
afa4_nab4         tt     0      1382      787             2058        352.1       5.0         1.15          0.01
afa4_nab4         ss     0      2242      1158            3264        284.3       33.6        9.35          0.51
afa5_nab1         tt     0      2198      1318            2696        381.7       6.3         -0.03         -0.02
afa5_nab1         ss     0      3491      2037            4240        306.3       38.2        1.10          1.10
afa5_nab2         tt     0      2000      1151            2519        372.8       5.7         -0.25         0.05
afa5_nab2         ss     0      3212      1782            3968        299.3       35.4        1.00          1.00
afa5_nab3         tt     0      1744      986             2343        372.6       5.5         -0.22         0.11
afa5_nab3         ss     0      2793      1529            3696        298.6       34.6        0.91          0.91
afa6_nab1         tt     0      2055      1059            2604        396.0       6.4         0.45          -0.04
afa6_nab1         ss     0      3156      1548            4041        317.7       38.7        3.74          1.03
afa6_nab2         tt     0      2415      882             2980        399.8       5.8         0.69          -0.01
afa6_nab2         ss     0      3894      1288            4724        320.7       36.9        5.61          0.86
afa6_nab3         tt     0      2443      705             3422        404.7       5.3         0.92          0.01
afa6_nab3         ss     0      3738      1030            5451        324.0       35.0        7.48          0.68
ama1_nab4         tt     0      2164      528             3271        360.1       5.9         1.10          0.06
ama1_nab4         ss     0      3506      771             5141        287.9       38.0        9.29          0.51
loa_nab4          tt     0      1221      528             2025        312.3       4.8         1.13          0.10
loa_nab4          ss     0      1949      771             3216        251.9       31.0        9.35          0.51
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

.. Written by python -m daslice.sharpen --write; make test fails when it differs from what the model computes.

Mean PSNR (dB) and MSSIM over the five synthetic images, each output against the exact
datapath's. Ours comes first and Table 9 of the approximate arithmetic paper second, from five
photographs. An image whose output equals the exact one has an infinite PSNR. It is left out of
the mean and counted in brackets, and inf means that every image came out exact.

===== ============= =============== ============= ===============
Adder PSNR, Config1 MSSIM, Config1  PSNR, Config2 MSSIM, Config2
===== ============= =============== ============= ===============
AMA1  40.71 / 31.84 0.9952 / 0.9573 46.28 / 36.34 0.9982 / 0.9842
AMA2  33.22 / 25.59 0.9871 / 0.8525 39.24 / 28.03 0.9964 / 0.9200
AMA3  21.61 / 21.97 0.9371 / 0.7400 27.31 / 24.34 0.9802 / 0.8366
VAFA  30.16 / 23.42 0.9894 / 0.8289 36.84 / 25.40 0.9965 / 0.8822
NFAx  26.69 / 22.09 0.9749 / 0.7355 32.85 / 24.75 0.9922 / 0.8473
TGA2  27.49 / 22.26 0.9751 / 0.7479 34.73 / 25.39 0.9946 / 0.8647
LOA   45.75 / 31.83 0.9985 / 0.9547 50.21 / 33.11 0.9991 / 0.9666
AFA1  37.73 / 25.60 0.9944 / 0.8526 42.89 / 28.03 0.9982 / 0.9200
AFA2  34.07 / 24.83 0.9942 / 0.8536 40.40 / 27.76 0.9983 / 0.9153
AFA3  43.00 / 25.79 0.9977 / 0.8825 47.93 / 28.44 0.9990 / 0.9268
AFA4  40.88 / 27.72 0.9980 / 0.9160 48.04 / 31.17 0.9992 / 0.9558
AFA5  39.98 / 29.83 0.9963 / 0.9371 44.72 / 31.46 0.9985 / 0.9611
AFA6  47.80 / 33.21 0.9982 / 0.9687 53.38 / 36.81 0.9991 / 0.9847
===== ============= =============== ============= ===============

Ranking by mean PSNR, best first
--------------------------------

Two variants of each configuration are ranked beside ours. Swapped has the running sums on A and
the new operand on B, in the multiplier's columns and in the adder. 14-bit sum keeps 14 bits of
the running sum, which wraps around past 16,383, and is judged against the exact datapath that
wraps in the same way.

===== ======= =============== ================== ============= ======= =============== ================== =============
Place Config1 Config1 swapped Config1 14-bit sum Config1 paper Config2 Config2 swapped Config2 14-bit sum Config2 paper
===== ======= =============== ================== ============= ======= =============== ================== =============
1     AFA6    AFA6            AFA6               AFA6          AFA6    AFA6            AFA6               AFA6
2     LOA     LOA             LOA                AMA1          LOA     AMA1            LOA                AMA1
3     AFA3    AMA1            AFA5               LOA           AFA4    LOA             AFA4               LOA
4     AFA4    AFA4            AFA3               AFA5          AFA3    AFA4            AFA3               AFA5
5     AMA1    AFA5            AFA1               AFA4          AMA1    AFA5            AFA5               AFA4
6     AFA5    AFA3            AMA1               AFA3          AFA5    AFA3            AMA1               AFA3
7     AFA1    AFA2            AFA4               AFA1          AFA1    AFA2            AFA1               AMA2
8     AFA2    AFA1            AMA2               AMA2          AFA2    AFA1            AFA2               AFA1
9     AMA2    AMA2            AFA2               AFA2          AMA2    AMA2            AMA2               AFA2
10    VAFA    VAFA            TGA2               VAFA          VAFA    VAFA            TGA2               VAFA
11    TGA2    TGA2            NFAx               TGA2          TGA2    TGA2            NFAx               TGA2
12    NFAx    NFAx            VAFA               NFAx          NFAx    NFAx            VAFA               NFAx
13    AMA3    AMA3            AMA3               AMA3          AMA3    AMA3            AMA3               AMA3
rho   0.929   0.973           0.901              1.000         0.923   0.973           0.896              1.000
===== ======= =============== ================== ============= ======= =============== ================== =============

rho is Spearman's rank correlation with the paper's ranking.

Mean PSNR (dB) of the variants.

===== =============== ================== =============== ==================
Adder Config1 swapped Config1 14-bit sum Config2 swapped Config2 14-bit sum
===== =============== ================== =============== ==================
AMA1  45.21           31.14              50.71           35.83
AMA2  33.22           30.15              39.24           32.46
AMA3  26.34           21.49              32.34           24.95
VAFA  30.16           24.66              36.84           27.39
NFAx  26.69           25.01              32.85           28.44
TGA2  27.49           25.49              34.73           30.09
LOA   45.75           34.61              50.21           39.23
AFA1  33.25           31.36              39.25           35.16
AFA2  34.07           29.19              40.40           32.80
AFA3  36.34           34.09              42.31           37.58
AFA4  40.88           30.27              48.04           38.01
AFA5  39.98           34.51              44.72           37.54
AFA6  47.64           38.09              53.36           42.86
===== =============== ================== =============== ==================

PSNR of each image at Config1 and Config2
-----------------------------------------

===== ======== ======== ===== ===== ======= =====
Adder Datapath gradient edges disks stripes noise
===== ======== ======== ===== ===== ======= =====
AMA1  Config1  37.96    37.33 43.31 44.80   40.16
AMA1  Config2  44.62    43.07 47.21 49.98   46.54
AMA2  Config1  31.11    31.91 35.03 35.72   32.36
AMA2  Config2  37.70    38.08 39.90 41.92   38.60
AMA3  Config1  21.01    21.56 19.66 24.54   21.27
AMA3  Config2  26.80    27.44 24.89 30.36   27.06
VAFA  Config1  28.62    28.93 31.76 32.43   29.04
VAFA  Config2  34.99    34.85 40.11 38.75   35.49
NFAx  Config1  25.22    25.82 27.80 29.00   25.60
NFAx  Config2  31.67    32.00 33.35 35.31   31.93
TGA2  Config1  25.85    26.40 28.98 29.76   26.44
TGA2  Config2  33.28    33.26 36.29 37.12   33.69
LOA   Config1  44.85    44.63 39.71 51.83   47.72
LOA   Config2  48.94    49.17 48.01 54.21   50.74
AFA1  Config1  35.69    38.30 37.12 40.49   37.04
AFA1  Config2  41.17    43.42 42.46 45.37   42.04
AFA2  Config1  32.44    33.45 36.21 35.78   32.49
AFA2  Config2  38.78    39.19 43.12 42.15   38.78
AFA3  Config1  42.16    42.68 38.89 47.02   44.24
AFA3  Config2  46.49    47.61 47.26 50.62   47.66
AFA4  Config1  39.19    39.60 43.42 42.63   39.57
AFA4  Config2  46.28    45.92 51.81 49.71   46.47
AFA5  Config1  38.39    39.90 37.75 43.72   40.15
AFA5  Config2  43.65    44.35 42.66 48.21   44.75
AFA6  Config1  45.39    46.30 47.12 51.97   48.20
AFA6  Config2  51.54    51.36 54.23 56.64   53.15
===== ======== ======== ===== ===== ======= =====

The 14-bit adder alone
----------------------

Mean PSNR (dB) with an exact multiplier and the approximate adder in the NAB low bits of the
accumulation.

===== ===== =============== ===== ===== ===== ===== =====
Adder NAB 1 NAB 2           NAB 3 NAB 4 NAB 5 NAB 6 NAB 7
===== ===== =============== ===== ===== ===== ===== =====
AMA1  75.99 66.43           59.15 52.67 47.04 40.85 34.23
AMA2  75.23 68.99           63.72 60.91 58.13 52.72 47.84
AMA3  64.24 60.92           59.62 55.20 52.33 50.17 45.75
VAFA  77.92 68.38           59.88 53.34 47.99 41.43 34.87
NFAx  74.92 66.19           60.17 54.98 50.48 44.22 38.20
TGA2  75.14 66.91           60.40 57.36 51.42 47.49 42.12
LOA   76.10 71.56           63.41 62.40 55.41 52.38 48.60
AFA1  75.23 72.97           69.46 65.33 59.78 51.58 47.72
AFA2  76.10 67.53           59.61 53.54 48.57 41.91 35.32
AFA3  76.10 71.00           63.33 62.32 55.35 52.25 48.38
AFA4  inf   75.02 (1 exact) 70.95 62.25 57.79 50.94 44.65
AFA5  75.23 73.68           70.72 63.86 57.59 50.49 45.60
AFA6  inf   75.44 (1 exact) 74.76 67.09 61.84 55.08 49.31
===== ===== =============== ===== ===== ===== ===== =====

Mean MSSIM of the same runs.

===== ====== ====== ====== ====== ====== ====== ======
Adder NAB 1  NAB 2  NAB 3  NAB 4  NAB 5  NAB 6  NAB 7
===== ====== ====== ====== ====== ====== ====== ======
AMA1  1.0000 1.0000 0.9994 0.9991 0.9992 0.9985 0.9959
AMA2  1.0000 1.0000 0.9999 0.9997 0.9995 0.9991 0.9982
AMA3  0.9999 0.9997 0.9996 0.9994 0.9993 0.9989 0.9976
VAFA  1.0000 1.0000 0.9995 0.9991 0.9993 0.9985 0.9962
NFAx  1.0000 1.0000 0.9995 0.9992 0.9993 0.9987 0.9956
TGA2  1.0000 1.0000 0.9996 0.9993 0.9991 0.9993 0.9985
LOA   1.0000 1.0000 0.9998 0.9998 0.9994 0.9992 0.9983
AFA1  1.0000 1.0000 1.0000 0.9999 0.9996 0.9992 0.9987
AFA2  1.0000 1.0000 0.9995 0.9991 0.9994 0.9984 0.9942
AFA3  1.0000 1.0000 0.9998 0.9998 0.9993 0.9992 0.9983
AFA4  1.0000 1.0000 1.0000 0.9998 0.9993 0.9992 0.9989
AFA5  1.0000 1.0000 1.0000 0.9999 0.9994 0.9992 0.9986
AFA6  1.0000 1.0000 1.0000 1.0000 0.9997 0.9993 0.9987
===== ====== ====== ====== ====== ====== ====== ======

Approximate full adders of the multiplier
-----------------------------------------

Config1: P1 to P6 approximate, columns 1 to 5 at NAB 6, 5, 4, 3, 2, adder NAB 7.

::

    Row  j = 0   j = 1   j = 2   j = 3   j = 4   j = 5   
    7    &7      e8      e9      e10     e11     e12
    6    &6      e7      e8      e9      e10     e11
    5    &5      a6      e7      e8      e9      e10
    4    &4      a5      a6      e7      e8      e9
    3    &3      a4      a5      a6      e7      e8
    2    &2      a3      a4      a5      a6      e7
    1    &1      a2      a3      a4      a5      a6
    0    &0      a1      a2      a3      a4      a5

Config2: P1 to P5 approximate, columns 1 to 5 at NAB 5, 4, 3, 2, 1, adder NAB 6.

::

    Row  j = 0   j = 1   j = 2   j = 3   j = 4   j = 5   
    7    &7      e8      e9      e10     e11     e12
    6    &6      e7      e8      e9      e10     e11
    5    &5      e6      e7      e8      e9      e10
    4    &4      a5      e6      e7      e8      e9
    3    &3      a4      a5      e6      e7      e8
    2    &2      a3      a4      a5      e6      e7
    1    &1      a2      a3      a4      a5      e6
    0    &0      a1      a2      a3      a4      a5

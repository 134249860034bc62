# Design review R20: a change from a draw of 160 random additions with a random carry-in, on the extracted
# daslice_rca8_exact through the column bench's own functions, with a seed that the bench does not use. The
# change drops all eight carries with CIN held at 1; settle_ps is what the draw measured on it.
column = "exact"
before = { a = 255, b = 95, cin = 1 }
after = { a = 254, b = 0, cin = 1 }
bench_settle_ps = 2204.8                   # the bench's worst at ss before R20, from its longest-chain changes

[settle_ps]
tt_025C_1v80 = 1566.1
ss_100C_1v60 = 2323.7

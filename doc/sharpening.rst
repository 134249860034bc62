================
Sharpening study
================

The sharpening filter of the approximate arithmetic paper (section 5, equations 12 and 13) tells our user which
adder and NAB an image filter can afford. ``daslice/sharpen.py`` models the filter's datapath bit by bit from the
golden model's full adders, runs it on five synthetic images, and gives PSNR and MSSIM of every approximate output
against the exact datapath's for all thirteen approximate adders of Table 1. ``make test`` runs it
(``python -m daslice.sharpen --check``), prints the tables and fails when ``doc/sharpening_results.rst`` differs
from what the model computes.

Datapath
========

Each output pixel is

    O = 2 I - round(S / 273), clipped to 0 to 255

where S accumulates the 25 products I(x + i, y + j) Mask(i + 3, j + 3) of equation 12 in the order of its sums,
row offset i outer and column offset j inner. Each product comes from the 8x6 unsigned array multiplier (X is the
pixel, Y the mask coefficient) and is added to the running sum by the adder, starting from 0, so one output pixel
takes 25 multiply-adds. The rounding is to the nearest integer, and because 273 is odd no sum falls halfway.
Pixels beyond the border repeat the nearest edge pixel. The doubling, the division and the subtraction are exact.

The running sum needs 17 bits, because 255 x 273 = 69,615. The adder is therefore the paper's 14-bit adder, with
its NAB low bits approximate, and three exact rows above it, as the multiply-add block of release 2 will be drawn.
A flat image of 255 gives S = 69,615 and O = 255 through the exact datapath, and a test holds it.

Both adders of the datapath take the new operand on A and the running sum on B with a carry-in of 0: the partial
product pp_j in a multiplier column, and the product in the accumulating adder. This matters for the adders whose
functions are not symmetric in A and B (AMA1, AMA3, AFA1, AFA3 and AFA6).

.. list-table::
   :header-rows: 1

   * - Datapath
     - Multiplier
     - Adder
   * - Config1
     - P1 to P6 approximate, columns 1 to 5 at NAB 6, 5, 4, 3, 2
     - NAB 7
   * - Config2
     - P1 to P5 approximate, columns 1 to 5 at NAB 5, 4, 3, 2, 1
     - NAB 6
   * - NAB 1 to 7
     - exact
     - NAB 1 to 7

Multiplier
----------

The paper says only that P0 comes from an AND gate and that P1 to P6 (Config1) come from approximate full adders.
Our reading is the ripple-carry array that release 2 draws in silicon. Partial product j is pp_j = X and Y[j].
The running sum starts as pp_0, whose bit 0 is P0. For j = 1 to 5, column j is an 8-bit ripple-carry adder that
adds pp_j to the running sum shifted down one bit (pp_0[7:1] for column 1, the previous column's COUT and S[7:1]
after it), and its S[0] is P_j. The last column gives P5 to P13 from S[7:0] and COUT.

Row i of column j has weight i + j, and we count a full adder as producing one of P1 to P6 when its weight is at
most 6. Config1 thus has 20 approximate full adders (27 partial-product gates feed them or P0), and Config2 has
15. The pictures at the end of the results show each row's weight, with ``a`` for an approximate full adder,
``e`` for an exact one and ``&`` for the gates of pp_0.

Images
======

The five images are 256 x 256 pixels and are made at run time from fixed seeds (``sharpen.IMAGE_SEEDS``), so no
image is taken from elsewhere.

============ =====================================================================================================
Image        Content
============ =====================================================================================================
gradient     a diagonal ramp from 0 to 215 with a broad Gaussian bump
edges        8 x 8 blocks of random grey levels with a white diagonal band and a black diagonal line
disks        24 disks of random size (radius 6 to 40 pixels) and grey level on a grey background
stripes      a cosine whose frequency runs from 0.35 to 0.49 cycles per pixel across the image, slightly tilted
noise        coarse Gaussian noise, smoothed with a 9-pixel box, with fine Gaussian noise on top
============ =====================================================================================================

Quality
=======

PSNR follows equation 15 with the mean squared error of equation 14. Where an output equals the exact one the PSNR
is infinite, is printed as ``inf``, and is left out of the mean over images, which counts it in brackets. MSSIM
(equation 16) comes from ``skimage.metrics.structural_similarity`` of scikit-image 0.26.0, with the Gaussian window
of sigma 1.5, the constants K1 = 0.01 and K2 = 0.03, a data range of 255 and population statistics, which are the
settings of the SSIM paper by Wang, Bovik, Sheikh and Simoncelli that the paper cites for MSSIM. The figures are
means over the five images, as the paper gives them.

Tests
=====

``tests/test_23_sharpen.py`` checks:

- the exact datapath against a plain NumPy convolution on one image, and flat images of 0, 128 and 255;
- a hand-worked pixel of AFA5 at Config1: 3 x 1 gives 127, 0 x c gives 126, and a black image accumulates 1663;
- the multiplier against a loop over its full adders, for AFA6, AMA1 and AMA3 at both regions;
- the adder against the golden model's ripple-carry adder at 17 bits, for every adder and NAB 0 to 7;
- PSNR of identical images (infinite) and of known offsets, MSSIM of identical images, of a flat image against
  the same image one level brighter by hand, and of one output against a second SSIM written with SciPy;
- that a wrong-sized, garbled or out-of-range image fails, as do regions, NABs and operands past their limits.

Results
=======

The figures below are written by ``python -m daslice.sharpen --write`` and are checked again by ``make test`` at
every CI run. They were written at commit 016ad3e.

.. include:: sharpening_results.rst

Against the paper
=================

The ranking agrees with Table 9 at both ends. AFA6 comes first at both configurations, and VAFA, TGA2, NFAx and
AMA3 hold places 10 to 13, with AMA3 last. Spearman's rank correlation with the paper's ranking is 0.929 at
Config1 and 0.923 at Config2.

The middle differs. AMA1 is second in the paper and fifth in ours, and LOA and AFA3 rank higher in ours. AMA1 and
AFA3 are not symmetric in A and B, and the operands of our adders do not have the same bits: the even mask
coefficients (4, 16 and 26) give even products, while the running sum has no such bias. With the operands
swapped, AMA1 moves to third at Config1 and second at Config2, AFA3 falls to sixth as in the paper, and the rank
correlation rises to 0.973 at both. The paper does not say which operand takes the running sum, so we keep the
order of release 2's multiply-add block (the product on A) and show the swapped ranking beside it.

Our PSNR lies 4.6 to 17.2 dB above the paper's at Config1 and 3.0 to 19.5 dB above at Config2, except AMA3 at
Config1, which is 0.4 dB under. Three differences can explain this, and we cannot separate them without the
paper's images and code:

- Our images are synthetic, and the paper's are five photographs.
- The paper names an 8x6 array multiplier without giving its form, and ours is the ripple-carry array above.
- The paper names a 14-bit adder. A running sum of 14 bits wraps around on any bright patch, and an error near a
  wrap moves the output by 16,384 / 273, or 60 grey levels. With a 14-bit running sum, judged against an exact
  datapath that wraps the same way, our figures come within -0.7 to 8.3 dB of the paper's at Config1 (AMA1 31.14
  against 31.84 dB) and -0.5 to 9.1 dB at Config2, but the ranking agrees less (0.901 and 0.896).

With an exact multiplier and the adder at NAB 7, the mean PSNR runs from 34.2 dB (AMA1) to 49.3 dB (AFA6). AMA1
loses more there than at Config1 (40.7 dB), where the approximate multiplier changes the bits that reach the
adder. AFA4 and AFA6 are exact at NAB 1, because their errors need a carry-in, and at NAB 2 their errors in S
(at most 8) still leave the gradient image exact after the division by 273.

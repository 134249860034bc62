import math

import numpy as np
import pytest
from numpy.lib.stride_tricks import sliding_window_view

from daslice import golden
from daslice import sharpen
from daslice.sharpen import SharpenError


def plain_sharpening(image):
    padded = np.pad(image.astype(np.int64), 2, mode="edge")
    windows = sliding_window_view(padded, (5, 5))
    total = np.einsum("rcij,ij->rc", windows, sharpen.MASK)
    return np.clip(2 * image.astype(np.int64) - np.rint(total / 273.0).astype(np.int64), 0, 255)


# EXACT DATAPATH

def test_exact_datapath_equals_a_plain_convolution():
    image = sharpen.images()["disks"]
    assert np.array_equal(sharpen.sharpen(image), plain_sharpening(image))


def test_exact_products_and_sums():
    x, y = np.meshgrid(np.arange(256), np.arange(64), indexing="ij")
    assert np.array_equal(sharpen.product_table("CMA", 0), x * y)
    a, b = np.random.default_rng(5).integers(0, 1 << 16, size=(2, 4096))
    assert np.array_equal(sharpen.add("CMA", 0, a, b), a + b)


@pytest.mark.parametrize("level", [0, 128, 255])
def test_flat_image_gives_equation_12_bit_for_bit(level):
    flat = np.full((256, 256), level, dtype=np.uint8)
    assert np.all(sharpen.accumulate(flat, sharpen.EXACT) == 273 * level)   # 69,615 for 255, past 14 bits
    assert np.all(sharpen.sharpen(flat) == level)


# HAND-WORKED CASES
# AFA5 at Config1: S = not (A B) and COUT = A B in the approximate rows, so two zero bits give a one.

def test_hand_worked_afa5_products():
    # 3 x 1: P0 = 1. Column 1 (NAB 6) adds pp_1 = 0 to 3 >> 1 = 1 and gives 63 (six ones), P1 = 1. Columns 2,
    # 3 and 4 give 31, 15 and 7, so P2 to P4 are 1. Column 5 (NAB 2) adds 0 to 3 and gives 3: P5 = P6 = 1.
    assert sharpen.multiply("AFA5", 6, 3, 1) == 1 + 2 + 4 + 8 + 16 + (3 << 5) == 127
    # 0 x c: the same with P0 = 0, for every coefficient
    assert np.all(sharpen.product_table("AFA5", 6)[0] == 126)


def test_hand_worked_afa5_pixel():
    # each step adds 126 (1111110) to the sum with NAB 7. 0 + 126 gives 127. 127 + 126: the low bits give
    # not (1111110) = 0000001 and a carry out of bit 6, so 129. 129 + 126 gives 128 + 127 = 255, and so on:
    # after an odd step n the sum is 128 (n - 1) / 2 + 127, so 1663 after the 25th.
    assert [int(sharpen.add("AFA5", 7, 126, value)) for value in (0, 127, 129, 255)] == [127, 129, 255, 257]
    flat = np.zeros((256, 256), dtype=np.uint8)
    total = sharpen.accumulate(flat, sharpen.configuration("AFA5", "Config1"))
    assert np.all(total == 1663)
    # 2 x 0 - round(1663 / 273) = -6, clipped to 0
    assert np.all(sharpen.output(flat, total) == 0)


# MULTIPLIER

def test_column_nabs_of_the_two_configurations():
    assert sharpen.column_nabs(6) == (6, 5, 4, 3, 2)
    assert sharpen.column_nabs(5) == (5, 4, 3, 2, 1)
    assert sharpen.column_nabs(0) == (0, 0, 0, 0, 0)
    assert sharpen.column_nabs(12) == (8, 8, 8, 8, 8)


@pytest.mark.parametrize("region", [-1, 13])
def test_region_past_its_limit_fails(region):
    with pytest.raises(SharpenError, match="region"):
        sharpen.column_nabs(region)
    with pytest.raises(SharpenError, match="region"):
        sharpen.Datapath("AFA6", region, 7)


def array_by_hand(adder, region, x, y):
    """The array one full adder at a time, with pp_j on A and the running sum on B."""
    table = golden.TABLES[adder]
    exact = golden.TABLES["CMA"]
    partial = [[x >> i & 1 & (y >> j) for i in range(8)] for j in range(6)]
    running = partial[0] + [0]
    product = [running[0]]
    for j in range(1, 6):
        carry, sums = 0, []
        for i in range(8):
            a, b = partial[j][i], running[i + 1]
            carry, total = (table if i + j <= region else exact)[4 * a + 2 * b + carry]
            sums.append(total)
        running = sums + [carry]
        product.append(running[0])
    bits = product + running[1:]
    return sum(bit << weight for weight, bit in enumerate(bits))


@pytest.mark.parametrize("adder", ["AFA6", "AMA1", "AMA3"])
def test_multiplier_against_a_full_adder_loop(adder):
    rng = np.random.default_rng(17)
    pairs = [(int(x), int(y)) for x, y in zip(rng.integers(0, 256, 300), rng.integers(0, 64, 300))]
    pairs += [(255, 63), (255, 41), (0, 0), (1, 1)]
    for region in (5, 6):
        table = sharpen.product_table(adder, region)
        wrong = [(x, y) for x, y in pairs if table[x, y] != array_by_hand(adder, region, x, y)]
        assert not wrong, f"{adder} region {region}: {wrong[:5]}"


def test_a_multiplier_with_its_operands_exchanged_differs():
    # AFA6 is not symmetric in A and B, so the operand order is part of the model
    assert not np.array_equal(sharpen.product_table("AFA6", 6), sharpen.product_table("AFA6", 6, swapped=True))
    assert np.array_equal(sharpen.product_table("AFA5", 6), sharpen.product_table("AFA5", 6, swapped=True))


def test_operands_outside_the_multiplier_fail():
    with pytest.raises(SharpenError):
        sharpen.multiply("AFA6", 6, 256, 1)
    with pytest.raises(SharpenError):
        sharpen.multiply("AFA6", 6, 1, 64)


# ADDER

@pytest.mark.parametrize("adder", sharpen.APPROXIMATE)
def test_adder_equals_the_golden_ripple(adder):
    a, b = np.random.default_rng(29).integers(0, 1 << 17, size=(2, 2000))
    for nab in range(8):
        assert np.array_equal(sharpen.add(adder, nab, a, b), golden.ripple(adder, nab, a, b, width=17))


def test_adder_limits():
    with pytest.raises(SharpenError):
        sharpen.add("AFA6", 15, 1, 1)
    with pytest.raises(SharpenError):
        sharpen.add("AFA6", 7, 1 << 17, 1)
    with pytest.raises(SharpenError):
        sharpen.add("AFA6", 7, -1, 1)
    with pytest.raises(SharpenError):
        sharpen.Datapath("AFA6", 6, 15)
    with pytest.raises(SharpenError, match="Table 1"):
        sharpen.Datapath("AFA7", 6, 7)


# IMAGES AND QUALITY

def test_images_are_fixed():
    first = sharpen.images()
    sharpen._image.cache_clear()
    again = sharpen.images()
    assert list(first) == ["gradient", "edges", "disks", "stripes", "noise"]
    for name in first:
        assert first[name].shape == (256, 256) and first[name].dtype == np.uint8
        assert np.array_equal(first[name], again[name]), name


def test_stripes_lie_near_the_nyquist_rate():
    row = sharpen.images()["stripes"][128].astype(float)
    spectrum = np.abs(np.fft.rfft(row - row.mean()))
    assert np.fft.rfftfreq(256)[np.argmax(spectrum)] >= 0.35


def test_psnr_of_identical_images_is_infinite():
    image = sharpen.images()["noise"]
    assert sharpen.psnr(image, image) == math.inf
    assert sharpen._db(sharpen.psnr(image, image)) == "inf"
    assert sharpen.mssim(image, image) == pytest.approx(1.0)


def test_psnr_of_a_known_offset():
    image = np.full((256, 256), 100, dtype=np.uint8)
    assert sharpen.psnr(image, image + 1) == pytest.approx(20 * math.log10(255), abs=1e-9)   # 48.13 dB
    shifted = image.copy()
    shifted[:128] += 2                                  # MSE 2
    assert sharpen.psnr(image, shifted) == pytest.approx(10 * math.log10(255 ** 2 / 2), abs=1e-9)
    assert sharpen.psnr(shifted, image) == sharpen.psnr(image, shifted)


def test_mssim_of_a_flat_offset_by_hand():
    # flat images have no variance, so SSIM is the luminance term (2 mx my + C1) / (mx^2 + my^2 + C1)
    # with C1 = (0.01 x 255)^2
    first = np.full((256, 256), 100, dtype=np.uint8)
    c1 = (0.01 * 255) ** 2
    assert sharpen.mssim(first, first + 1) == pytest.approx((2 * 100 * 101 + c1) / (100 ** 2 + 101 ** 2 + c1),
                                                            rel=1e-9)


def test_mssim_against_a_second_implementation():
    from scipy.ndimage import gaussian_filter

    exact = sharpen.sharpen(sharpen.images()["noise"]).astype(float)
    approximate = sharpen.sharpen(sharpen.images()["noise"], sharpen.configuration("AMA3", "Config1")).astype(float)
    blur = lambda image: gaussian_filter(image, 1.5, truncate=3.5, mode="reflect")
    mx, my = blur(exact), blur(approximate)
    vx, vy = blur(exact * exact) - mx * mx, blur(approximate * approximate) - my * my
    cov = blur(exact * approximate) - mx * my
    c1, c2 = (0.01 * 255) ** 2, (0.03 * 255) ** 2
    ssim = (2 * mx * my + c1) * (2 * cov + c2) / ((mx * mx + my * my + c1) * (vx + vy + c2))
    inner = ssim[5:-5, 5:-5]                            # the window reaches 5 pixels, and the edges are left out
    assert sharpen.mssim(exact.astype(np.uint8), approximate.astype(np.uint8)) == pytest.approx(inner.mean(),
                                                                                              abs=1e-9)


@pytest.mark.parametrize("image", [
    np.zeros((255, 256), dtype=np.uint8),
    np.zeros((256, 256, 3), dtype=np.uint8),
    np.full((256, 256), 0.5),
    np.full((256, 256), 256, dtype=np.int64),
    np.full((256, 256), -1, dtype=np.int64),
    [[0] * 256] * 256,
], ids=["short", "colour", "float", "over", "negative", "list"])
def test_garbled_or_wrong_sized_image_fails(image):
    good = np.zeros((256, 256), dtype=np.uint8)
    with pytest.raises(SharpenError):
        sharpen.sharpen(image)
    with pytest.raises(SharpenError):
        sharpen.psnr(good, image)


# STUDY AND REPORT

def test_ranking_takes_the_higher_score_first_in_both_orders():
    assert sharpen.ranking({"AFA6": 2.0, "AMA1": 1.0}) == ["AFA6", "AMA1"]
    assert sharpen.ranking({"AMA1": 1.0, "AFA6": 2.0}) == ["AFA6", "AMA1"]
    assert sharpen.ranking({"AFA6": 1.0, "AMA1": 1.0}) == ["AMA1", "AFA6"]      # Table 1 order on a tie


def test_rank_correlation():
    order = ["AFA6", "AMA1", "LOA", "AFA5"]
    assert sharpen.rank_correlation(order, order) == 1.0
    assert sharpen.rank_correlation(order, order[::-1]) == -1.0
    swapped = ["AMA1", "AFA6", "LOA", "AFA5"]
    assert sharpen.rank_correlation(swapped, order) == sharpen.rank_correlation(order, swapped) == 0.8
    for first, second in ((order, order[:3]), (order, ["AFA6", "AMA1", "LOA", "LOA"]), (["AFA6"], ["AFA6"])):
        with pytest.raises(SharpenError):
            sharpen.rank_correlation(first, second)


def test_mean_psnr_leaves_out_and_counts_exact_images():
    assert sharpen.mean_psnr({"a": (30.0, 1.0), "b": (40.0, 1.0)}) == 35.0
    assert sharpen._mean_db({"a": (30.0, 1.0), "b": (40.0, 1.0)}) == "35.00"
    assert sharpen.mean_psnr({"a": (30.0, 1.0), "b": (math.inf, 1.0)}) == 30.0
    assert sharpen._mean_db({"a": (30.0, 1.0), "b": (math.inf, 1.0)}) == "30.00 (1 exact)"
    assert sharpen._mean_db({"a": (math.inf, 1.0), "b": (math.inf, 1.0)}) == "inf"


def test_array_picture_marks_the_approximate_rows():
    for region in (5, 6):
        picture = sharpen.array_picture(region)[1:]
        for column, nab in enumerate(sharpen.column_nabs(region), start=1):
            marks = [line.split()[column + 1][0] for line in reversed(picture)]
            assert marks == ["a"] * nab + ["e"] * (8 - nab)


def test_check_fails_on_a_stale_or_missing_report(monkeypatch, tmp_path):
    monkeypatch.setattr(sharpen, "report", lambda: "tables\n")
    monkeypatch.setattr(sharpen, "ROOT", tmp_path)
    monkeypatch.setattr(sharpen, "REPORT", tmp_path / "results.rst")
    assert sharpen.main(["--check"]) == 1
    (tmp_path / "results.rst").write_text("older tables\n")
    assert sharpen.main(["--check"]) == 1
    (tmp_path / "results.rst").write_text("tables\n")
    assert sharpen.main(["--check"]) == 0


def test_a_shorter_running_sum_wraps_around():
    flat = np.full((256, 256), 255, dtype=np.uint8)
    wrapped = sharpen.Datapath("CMA", 0, 0, sum_bits=14)
    assert np.all(sharpen.accumulate(flat, wrapped) == 69615 % 16384)
    for bits in (13, 18):
        with pytest.raises(SharpenError, match="running sum"):
            sharpen.Datapath("CMA", 0, 0, sum_bits=bits)

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from daslice import golden

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "sharpening_results.rst"

# EQUATIONS 12 AND 13 OF THE APPROXIMATE ARITHMETIC PAPER
MASK = np.array([[1, 4, 7, 4, 1],
                 [4, 16, 26, 16, 4],
                 [7, 26, 41, 26, 7],
                 [4, 16, 26, 16, 4],
                 [1, 4, 7, 4, 1]], dtype=np.int64)
MASK_SUM = 273
REACH = 2                                  # taps on each side of the centre
IMAGE_SIZE = 256
PIXEL_MAX = 255

# THE DATAPATH
PIXEL_BITS = 8                             # multiplier X
COEFFICIENT_BITS = 6                       # multiplier Y
ADDER_BITS = 14                            # the paper's adder, whose low NAB bits are approximate
SUM_BITS = 17                              # the accumulation: 255 x 273 = 69,615 needs 17 bits
TOP_WEIGHT = PIXEL_BITS - 1 + COEFFICIENT_BITS - 1
APPROXIMATE = [name for name in golden.TABLE_1 if name != "CMA"]


class SharpenError(ValueError):
    pass


if int(MASK.sum()) != MASK_SUM or not np.array_equal(MASK, MASK.T) or not np.array_equal(MASK, MASK[::-1]):
    raise SharpenError("the mask of equation 13 must be symmetric and sum to 273")


@dataclass(frozen=True)
class Datapath:
    adder: str                             # Table 1 adder of every approximate full adder
    region: int                            # P1 to P<region> come from approximate full adders; 0 is exact
    nab: int                               # approximate low bits of the accumulating adder
    label: str = ""
    swapped: bool = False                  # the running sums on A and the new operand on B
    sum_bits: int = SUM_BITS               # bits the running sum keeps; fewer wrap around

    def __post_init__(self):
        if self.adder not in golden.TABLES:
            raise SharpenError(f"{self.adder} is not an adder of Table 1")
        if not 0 <= self.region <= TOP_WEIGHT:
            raise SharpenError(f"the approximate region P1 to P{self.region} is outside P0 to P{TOP_WEIGHT}")
        if not 0 <= self.nab <= ADDER_BITS:
            raise SharpenError(f"NAB {self.nab} is outside 0 to {ADDER_BITS} of the adder")
        if not ADDER_BITS <= self.sum_bits <= SUM_BITS:
            raise SharpenError(f"a running sum of {self.sum_bits} bits is outside {ADDER_BITS} to {SUM_BITS}")


CONFIGURATIONS = {"Config1": (6, 7), "Config2": (5, 6)}   # (multiplier region, adder NAB)
ADDER_NABS = tuple(range(1, 8))


def configuration(adder, name, swapped=False, sum_bits=SUM_BITS):
    if name not in CONFIGURATIONS:
        raise SharpenError(f"{name} is not one of {', '.join(CONFIGURATIONS)}")
    label = name + (", swapped" if swapped else "") + (f", {sum_bits}-bit sum" if sum_bits != SUM_BITS else "")
    return Datapath(adder, *CONFIGURATIONS[name], label=label, swapped=swapped, sum_bits=sum_bits)


def adder_alone(adder, nab):
    return Datapath(adder, 0, nab, label=f"NAB {nab}")


EXACT = Datapath("CMA", 0, 0, label="exact")


# 8x6 RIPPLE-CARRY ARRAY MULTIPLIER
# pp_j = X and Y[j]. Column j (1 to 5) is an 8-bit ripple-carry adder with CIN = 0, whose A is pp_j and whose
# B is the running sum shifted down one bit (pp_0[7:1] for column 1, the previous column's COUT and S[7:1]
# after). Its S[0] is P_j, and the last column gives P5 to P13. Row i of column j has weight i + j, and a row
# is an approximate full adder when its weight is at most the region.

def column_nabs(region):
    """NAB of multiplier columns 1 to 5, the rows whose weight i + j is at most region."""
    if not 0 <= region <= TOP_WEIGHT:
        raise SharpenError(f"the approximate region P1 to P{region} is outside P0 to P{TOP_WEIGHT}")
    return tuple(max(0, min(PIXEL_BITS, region - column + 1)) for column in range(1, COEFFICIENT_BITS))


def multiply(adder, region, x, y, tables=None, swapped=False):
    x, y = np.asarray(x, dtype=np.int64), np.asarray(y, dtype=np.int64)
    if x.size and (x.min() < 0 or x.max() > PIXEL_MAX or y.min() < 0 or y.max() >= 1 << COEFFICIENT_BITS):
        raise SharpenError("multiplier operands are outside 8 and 6 unsigned bits")
    running = x * (y & 1)
    product = running & 1
    for column, nab in enumerate(column_nabs(region), start=1):
        partial = x * (y >> column & 1)
        operands = (running >> 1, partial) if swapped else (partial, running >> 1)
        running = golden.ripple(adder, nab, *operands, tables=tables)
        if column < COEFFICIENT_BITS - 1:
            product |= (running & 1) << column
    return product | running << (COEFFICIENT_BITS - 1)


@functools.lru_cache(maxsize=None)
def product_table(adder, region, swapped=False):
    """Product of every pixel (rows) and every 6-bit coefficient (columns)."""
    x, y = np.meshgrid(np.arange(PIXEL_MAX + 1), np.arange(1 << COEFFICIENT_BITS), indexing="ij")
    return multiply(adder, region, x, y, swapped=swapped).astype(np.int32)


# ACCUMULATING ADDER
# The low nab bits take a carry-in of 0 and see only their own operand bits, so they are looked up in a table
# made from the golden model; the exact bits above add the carry out of them.

@functools.lru_cache(maxsize=None)
def low_table(adder, nab):
    if nab == 0:
        return np.zeros(1, dtype=np.int32)
    a, b = np.meshgrid(np.arange(1 << nab), np.arange(1 << nab), indexing="ij")
    return golden.ripple(adder, nab, a.ravel(), b.ravel(), width=nab).astype(np.int32)


def add(adder, nab, a, b):
    """SUM_BITS-bit ripple-carry sum of a and b with CIN = 0, COUT on top, the low nab bits approximate."""
    if not 0 <= nab <= ADDER_BITS:
        raise SharpenError(f"NAB {nab} is outside 0 to {ADDER_BITS} of the adder")
    a, b = np.asarray(a), np.asarray(b)
    for operand in (a, b):
        if operand.dtype.kind not in "iu":
            raise SharpenError(f"adder operands must be integers, not {operand.dtype}")
        if operand.size and (operand.min() < 0 or operand.max() >= 1 << SUM_BITS):
            raise SharpenError(f"an operand of the {SUM_BITS}-bit adder is outside 0 to {(1 << SUM_BITS) - 1}")
    # 32 bits hold every sum and halve the time of the study
    a, b = a.astype(np.int32), b.astype(np.int32)
    mask = (1 << nab) - 1
    low = low_table(adder, nab)[(a & mask) << nab | (b & mask)]
    high = (a >> nab) + (b >> nab) + (low >> nab)
    return high << nab | (low & mask)


# SHARPENING, EQUATION 12
# Each output pixel is O = 2 I - round(S / 273), clipped to 0..255, where S accumulates the 25 products in the
# order of the sums of equation 12 (row offset outer, column offset inner), each added to the running sum.
# Rounding is to the nearest integer; 273 is odd, so no sum falls halfway. Pixels beyond the border repeat
# the nearest edge pixel.

def check_image(image):
    if not isinstance(image, np.ndarray):
        raise SharpenError(f"an image must be a NumPy array, not {type(image).__name__}")
    if image.shape != (IMAGE_SIZE, IMAGE_SIZE):
        raise SharpenError(f"an image must be {IMAGE_SIZE} x {IMAGE_SIZE} pixels, not {image.shape}")
    if image.dtype.kind not in "iu":
        raise SharpenError(f"pixels must be integers, not {image.dtype}")
    if image.min() < 0 or image.max() > PIXEL_MAX:
        raise SharpenError(f"pixels must lie in 0 to {PIXEL_MAX}")
    return image.astype(np.int64)


def accumulate(image, datapath):
    pixels = check_image(image)
    padded = np.pad(pixels, REACH, mode="edge")
    total = np.zeros(pixels.shape, dtype=np.int32)
    for row in range(2 * REACH + 1):
        for col in range(2 * REACH + 1):
            window = padded[row:row + IMAGE_SIZE, col:col + IMAGE_SIZE]
            products = product_table(datapath.adder, datapath.region, datapath.swapped)[:, MASK[row, col]][window]
            operands = (total, products) if datapath.swapped else (products, total)
            total = add(datapath.adder, datapath.nab, *operands) & ((1 << datapath.sum_bits) - 1)
    return total


def output(image, total):
    pixels = check_image(image)
    return np.clip(2 * pixels - (total + MASK_SUM // 2) // MASK_SUM, 0, PIXEL_MAX).astype(np.uint8)


def sharpen(image, datapath=EXACT):
    return output(image, accumulate(image, datapath))


# SYNTHETIC IMAGES
IMAGE_SEEDS = {"gradient": 0, "edges": 11, "disks": 23, "stripes": 0, "noise": 37}


def _grid():
    return np.meshgrid(np.arange(IMAGE_SIZE, dtype=float), np.arange(IMAGE_SIZE, dtype=float), indexing="ij")


def _gradient(rng):
    row, col = _grid()
    ramp = 0.6 * col + 0.4 * row
    bump = 40 * np.exp(-((row - 96) ** 2 + (col - 160) ** 2) / (2 * 48.0 ** 2))
    return ramp * (PIXEL_MAX - 40) / ramp.max() + bump


def _edges(rng):
    blocks = rng.integers(0, PIXEL_MAX + 1, size=(8, 8))
    image = np.kron(blocks, np.ones((32, 32)))
    row, col = _grid()
    image[(row - col > 40) & (row - col < 56)] = PIXEL_MAX
    image[np.abs(row + col - 300) < 3] = 0
    return image


def _disks(rng):
    row, col = _grid()
    image = np.full((IMAGE_SIZE, IMAGE_SIZE), 96.0)
    for _ in range(24):
        centre = rng.uniform(0, IMAGE_SIZE, size=2)
        radius = rng.uniform(6, 40)
        image[(row - centre[0]) ** 2 + (col - centre[1]) ** 2 <= radius ** 2] = rng.integers(0, PIXEL_MAX + 1)
    return image


def _stripes(rng):
    # from 0.35 to 0.49 cycles per pixel across the image, with a slight tilt
    row, col = _grid()
    phase = 2 * np.pi * (0.35 * col + 0.14 * col ** 2 / (2 * IMAGE_SIZE) + 0.02 * row)
    return 127.5 + 100 * np.cos(phase)


def _noise(rng):
    coarse = rng.normal(0, 1, size=(IMAGE_SIZE // 16, IMAGE_SIZE // 16))
    texture = np.kron(coarse, np.ones((16, 16)))
    kernel = np.ones(9) / 9
    texture = np.apply_along_axis(np.convolve, 0, texture, kernel, mode="same")
    texture = np.apply_along_axis(np.convolve, 1, texture, kernel, mode="same")
    image = 128 + 40 * texture / texture.std() + rng.normal(0, 24, size=(IMAGE_SIZE, IMAGE_SIZE))
    return image


IMAGE_MAKERS = {"gradient": _gradient, "edges": _edges, "disks": _disks, "stripes": _stripes, "noise": _noise}


@functools.lru_cache(maxsize=None)
def _image(name):
    image = IMAGE_MAKERS[name](np.random.default_rng(IMAGE_SEEDS[name]))
    image = np.clip(np.rint(image), 0, PIXEL_MAX).astype(np.uint8)
    image.setflags(write=False)
    return image


def images():
    return {name: _image(name) for name in IMAGE_MAKERS}


# QUALITY, EQUATIONS 14 TO 16

def psnr(exact, approximate):
    """PSNR in dB; math.inf when the images are equal."""
    exact, approximate = check_image(exact), check_image(approximate)
    mse = float(np.mean((exact - approximate) ** 2.0))
    return math.inf if mse == 0 else 10 * math.log10(PIXEL_MAX ** 2 / mse)


def mssim(exact, approximate):
    """Mean SSIM with the Gaussian window of sigma 1.5 and the population statistics of Wang et al."""
    from skimage.metrics import structural_similarity

    exact, approximate = check_image(exact), check_image(approximate)
    return float(structural_similarity(exact.astype(float), approximate.astype(float), data_range=PIXEL_MAX,
                                       gaussian_weights=True, sigma=1.5, use_sample_covariance=False))


# THE STUDY

# Table 9 of the approximate arithmetic paper: PSNR (dB) and MSSIM at Config1, then at Config2
PAPER_TABLE_9 = {
    "AMA1": (31.84, 0.9573, 36.34, 0.9842), "AMA2": (25.59, 0.8525, 28.03, 0.9200),
    "AMA3": (21.97, 0.7400, 24.34, 0.8366), "VAFA": (23.42, 0.8289, 25.40, 0.8822),
    "NFAx": (22.09, 0.7355, 24.75, 0.8473), "TGA2": (22.26, 0.7479, 25.39, 0.8647),
    "LOA": (31.83, 0.9547, 33.11, 0.9666), "AFA1": (25.60, 0.8526, 28.03, 0.9200),
    "AFA2": (24.83, 0.8536, 27.76, 0.9153), "AFA3": (25.79, 0.8825, 28.44, 0.9268),
    "AFA4": (27.72, 0.9160, 31.17, 0.9558), "AFA5": (29.83, 0.9371, 31.46, 0.9611),
    "AFA6": (33.21, 0.9687, 36.81, 0.9847),
}


WRAPPED_BITS = ADDER_BITS                  # the paper's adder width, as a running sum that wraps around


def datapaths(adder):
    return ([configuration(adder, name) for name in CONFIGURATIONS] + [adder_alone(adder, nab) for nab in ADDER_NABS]
            + [configuration(adder, name, swapped=True) for name in CONFIGURATIONS]
            + [configuration(adder, name, sum_bits=WRAPPED_BITS) for name in CONFIGURATIONS])


def study():
    """{(adder, label): {image: (psnr, mssim)}} for every approximate adder and datapath, each against the exact
    datapath whose running sum keeps as many bits."""
    exact = {}
    for bits in (SUM_BITS, WRAPPED_BITS):
        reference = Datapath("CMA", 0, 0, sum_bits=bits)
        exact[bits] = {name: sharpen(image, reference) for name, image in images().items()}
    results = {}
    for adder in APPROXIMATE:
        for datapath in datapaths(adder):
            per_image = {}
            for name, image in images().items():
                approximate = sharpen(image, datapath)
                reference = exact[datapath.sum_bits][name]
                per_image[name] = (psnr(reference, approximate), mssim(reference, approximate))
            results[adder, datapath.label] = per_image
    return results


def mean_psnr(per_image):
    """Mean PSNR over the images whose output differs from the exact one; math.inf when none does."""
    finite = [value for value, _ in per_image.values() if not math.isinf(value)]
    return float(np.mean(finite)) if finite else math.inf


def exact_images(per_image):
    return sum(math.isinf(value) for value, _ in per_image.values())


def mean_mssim(per_image):
    return float(np.mean([value for _, value in per_image.values()]))


def ranking(scores):
    """Names from the highest score to the lowest; a tie goes to the name first in Table 1."""
    order = {name: index for index, name in enumerate(golden.TABLE_1)}
    return sorted(scores, key=lambda name: (-scores[name], order.get(name, len(order))))


def rank_correlation(first, second):
    """Spearman's rank correlation of two orders of the same names."""
    if sorted(first) != sorted(second) or len(set(first)) != len(first) or len(first) < 2:
        raise SharpenError("rank correlation needs two orders of the same distinct names")
    place = {name: index for index, name in enumerate(second)}
    count = len(first)
    squares = sum((index - place[name]) ** 2 for index, name in enumerate(first))
    return 1 - 6 * squares / (count * (count ** 2 - 1))


def _db(value):
    return "inf" if math.isinf(value) else f"{value:.2f}"


def _mean_db(per_image):
    exact = exact_images(per_image)
    if exact in (0, len(per_image)):
        return _db(mean_psnr(per_image))
    return f"{mean_psnr(per_image):.2f} ({exact} exact)"


def array_picture(region):
    """Rows 7 (top) to 0 of the array, one column per partial product: each entry is the row's weight, with
    a for an approximate full adder, e for an exact one and & for pp_0's gates."""
    lines = ["Row  " + "".join(f"j = {column:<4}" for column in range(COEFFICIENT_BITS))]
    for row in range(PIXEL_BITS - 1, -1, -1):
        entries = []
        for column in range(COEFFICIENT_BITS):
            mark = "&" if column == 0 else ("a" if row + column <= region else "e")
            entries.append(f"{mark}{row + column:<7}")
        lines.append(f"{row:<5}" + "".join(entries).rstrip())
    return lines


def _table(header, rows):
    return golden._table(header, rows)


def report(results=None):
    results = study() if results is None else results
    lines = [
        ".. Written by python -m daslice.sharpen --write; make test fails when it differs from what the model "
        "computes.",
        "",
        "Mean PSNR (dB) and MSSIM over the five synthetic images, each output against the exact",
        "datapath's. Ours comes first and Table 9 of the approximate arithmetic paper second, from five",
        "photographs. An image whose output equals the exact one has an infinite PSNR. It is left out of",
        "the mean and counted in brackets, and inf means that every image came out exact.",
        "",
    ]
    rows = []
    for adder in APPROXIMATE:
        paper = PAPER_TABLE_9[adder]
        one, two = results[adder, "Config1"], results[adder, "Config2"]
        rows.append((adder, f"{_mean_db(one)} / {paper[0]:.2f}", f"{mean_mssim(one):.4f} / {paper[1]:.4f}",
                     f"{_mean_db(two)} / {paper[2]:.2f}", f"{mean_mssim(two):.4f} / {paper[3]:.4f}"))
    lines += _table(("Adder", "PSNR, Config1", "MSSIM, Config1", "PSNR, Config2", "MSSIM, Config2"), rows)
    lines += ["", "Ranking by mean PSNR, best first", "--------------------------------", "",
              "Two variants of each configuration are ranked beside ours. Swapped has the running sums on A and",
              "the new operand on B, in the multiplier's columns and in the adder. 14-bit sum keeps 14 bits of",
              "the running sum, which wraps around past 16,383, and is judged against the exact datapath that",
              "wraps in the same way.", ""]
    variants = ("", ", swapped", f", {WRAPPED_BITS}-bit sum")
    rankings = []
    for index, name in enumerate(CONFIGURATIONS):
        for variant in variants:
            scores = {adder: mean_psnr(results[adder, name + variant]) for adder in APPROXIMATE}
            rankings.append((name + variant, ranking(scores)))
        rankings.append((f"{name}, paper", ranking({adder: PAPER_TABLE_9[adder][2 * index] for adder in APPROXIMATE})))
    rows = [(place + 1, *(order[place] for _, order in rankings)) for place in range(len(APPROXIMATE))]
    papers = {label.split(",")[0]: order for label, order in rankings if label.endswith("paper")}
    rows.append(("rho", *(f"{rank_correlation(order, papers[label.split(',')[0]]):.3f}"
                          for label, order in rankings)))
    lines += _table(("Place", *(label.replace(", ", " ") for label, _ in rankings)), rows)
    lines += ["", "rho is Spearman's rank correlation with the paper's ranking."]
    lines += ["", "Mean PSNR (dB) of the variants.", ""]
    rows = [(adder, *(_mean_db(results[adder, name + variant]) for name in CONFIGURATIONS for variant in variants[1:]))
            for adder in APPROXIMATE]
    lines += _table(("Adder", *((name + variant).replace(", ", " ") for name in CONFIGURATIONS
                                for variant in variants[1:])), rows)
    lines += ["", "PSNR of each image at Config1 and Config2", "-----------------------------------------", ""]
    rows = []
    for adder in APPROXIMATE:
        for name in CONFIGURATIONS:
            rows.append((adder, name, *(_db(value) for value, _ in results[adder, name].values())))
    lines += _table(("Adder", "Datapath", *images()), rows)
    lines += ["", "The 14-bit adder alone", "----------------------", "",
              "Mean PSNR (dB) with an exact multiplier and the approximate adder in the NAB low bits of the",
              "accumulation.", ""]
    rows = []
    for adder in APPROXIMATE:
        rows.append((adder, *(_mean_db(results[adder, f"NAB {nab}"]) for nab in ADDER_NABS)))
    lines += _table(("Adder", *(f"NAB {nab}" for nab in ADDER_NABS)), rows)
    lines += ["", "Mean MSSIM of the same runs.", ""]
    rows = []
    for adder in APPROXIMATE:
        rows.append((adder, *(f"{mean_mssim(results[adder, f'NAB {nab}']):.4f}" for nab in ADDER_NABS)))
    lines += _table(("Adder", *(f"NAB {nab}" for nab in ADDER_NABS)), rows)
    lines += ["", "Approximate full adders of the multiplier", "-----------------------------------------", ""]
    for name, (region, nab) in CONFIGURATIONS.items():
        nabs = ", ".join(str(value) for value in column_nabs(region))
        lines += [f"{name}: P1 to P{region} approximate, columns 1 to 5 at NAB {nabs}, adder NAB {nab}.", "",
                  "::", ""]
        lines += ["    " + line for line in array_picture(region)]
        lines += [""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.sharpen")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--write", action="store_true", help=f"write the tables to {REPORT.relative_to(ROOT)}")
    group.add_argument("--check", action="store_true", help=f"fail when {REPORT.relative_to(ROOT)} differs")
    args = parser.parse_args(argv)
    text = report()
    sys.stdout.write(text)
    if args.write:
        REPORT.write_text(text)
    if args.check:
        if not REPORT.is_file():
            print(f"sharpen: {REPORT.relative_to(ROOT)} is missing", file=sys.stderr)
            return 1
        if REPORT.read_text() != text:
            print(f"sharpen: {REPORT.relative_to(ROOT)} differs from the model; "
                  "rerun python -m daslice.sharpen --write", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import tomllib
from pathlib import Path
from types import SimpleNamespace

TABLE = Path(__file__).resolve().parent.parent / "rules" / "slice.toml"
DBU = 0.001
TOLERANCE = 1e-9

# Kinds: um (a length on the grid), area (um2), span (two ascending lengths),
# lengths (a list of lengths), layer ([layer, datatype]), pin ([[pin], [label]]), name.
SCHEMA = {
    "grid": {"manufacturing": "um", "width": "um"},
    "row": {"height": "um"},
    "rail": {"vss": "span", "supply": "span", "contact_y": "lengths"},
    "band": {"n": "span", "p": "span", "nwell_bottom": "um", "implant_edge": "um"},
    "channel": {"gate_contact_y": "um"},
    "gate": {"length": "um", "pitch": "um", "crossing_pitch": "um", "break_pitch": "um", "end": "um",
             "crossing_end": "um", "nfet_width": "span", "pfet_width": "span"},
    "tap": {"x": "span", "ptap_y": "span", "ntap_y": "span", "implant_x": "um", "ptap_island": "span",
            "ntap_island": "span"},
    "met1": {"n_local": "um", "p_tracks": "lengths", "p_local": "um"},
    "met2": {"cin_y": "span"},
    "met3": {"width": "um", "tracks": "lengths", "kept": "lengths"},
    "carry": {"track_x": "um", "width": "um"},
    "isolation": {"track_x": "um", "width": "um"},
    "strap": {"layer": "name", "width": "um", "vss_x": "um", "low_x": "um", "vdd_inset": "um"},
    "column": {"carry_jog_x": "um"},
    "rules": {name: "um" for name in (
        "difftap_width difftap_space nwell_encl_pdiff ndiff_to_nwell nwell_encl_ntap ptap_to_nwell "
        "nwell_width nwell_space poly_width poly_space poly_to_diff diff_past_gate poly_endcap "
        "implant_width implant_space implant_encl_diff licon_size licon_space diff_encl_licon "
        "diff_encl_licon_end tap_encl_licon_end poly_encl_licon poly_encl_licon_end licon_to_gate "
        "poly_licon_to_diff poly_licon_to_psdm npc_encl_licon npc_to_gate npc_width li_width li_space li_encl_licon_end "
        "mcon_size mcon_space li1_encl_mcon met1_width met1_space met1_encl_mcon met1_encl_mcon_end via_size "
        "via_space met1_encl_via met1_encl_via_end met2_width met2_space met2_encl_via "
        "met2_encl_via_end via2_size via2_space met2_encl_via2 met2_encl_via2_end met3_encl_via2 "
        "met3_width met3_space via3_size via3_space met3_encl_via3 met3_encl_via3_end "
        "met4_encl_via3 met4_width met4_space").split()}
    | {name: "area" for name in ("implant_area", "li_area", "met1_area", "met2_area", "met3_area", "met4_area")},
    "layers": {name: "layer" for name in (
        "nwell diff tap poly licon1 npc nsdm psdm li1 mcon met1 via met2 via2 met3 via3 met4 prBoundary").split()},
    "pin_layers": {name: "pin" for name in ("li1", "met1", "met2", "met3", "met4")},
}


class RuleError(ValueError):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _on_grid(value, grid):
    return abs(round(value / grid) * grid - value) < 1e-9


def _check(entry, kind, value, grid):
    def fail(why):
        raise RuleError(f"rule table entry {entry}: {why}, got {value!r}")

    if kind == "um":
        if not _number(value) or value < 0:
            fail("expected a length in um")
        if not _on_grid(value, grid):
            fail(f"not on the {grid} um grid")
        return float(value)
    if kind == "area":
        if not _number(value) or value <= 0:
            fail("expected an area in um2")
        return float(value)
    if kind in ("span", "lengths"):
        if not isinstance(value, list) or not value or not all(_number(item) for item in value):
            fail("expected a list of lengths in um")
        if kind == "span" and (len(value) != 2 or value[0] >= value[1]):
            fail("expected [low, high] with low below high")
        for item in value:
            if not _on_grid(item, grid):
                fail(f"{item} is not on the {grid} um grid")
        return tuple(float(item) for item in value)
    if kind == "layer":
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(item, int) and item >= 0 for item in value)):
            fail("expected [layer, datatype]")
        return tuple(value)
    if kind == "pin":
        if not (isinstance(value, list) and len(value) == 2):
            fail("expected [[pin layer, datatype], [label layer, datatype]]")
        return tuple(_check(entry, "layer", item, grid) for item in value)
    if kind == "name":
        if not isinstance(value, str) or not value:
            fail("expected a name")
        return value
    raise AssertionError(kind)


def load(path=TABLE):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"rule table {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path} does not parse: {error}") from None

    grid = raw.get("grid", {}).get("manufacturing")
    if not _number(grid) or grid <= 0:
        raise RuleError(f"rule table entry grid.manufacturing: expected a positive length, got {grid!r}")

    sections = {}
    for section, keys in SCHEMA.items():
        given = raw.get(section)
        if not isinstance(given, dict):
            raise RuleError(f"rule table section [{section}] is missing")
        extra = sorted(set(given) - set(keys))
        if extra:
            raise RuleError(f"rule table entry {section}.{extra[0]}: not a known entry")
        values = {}
        for key, kind in keys.items():
            if key not in given:
                raise RuleError(f"rule table entry {section}.{key} is missing")
            values[key] = _check(f"{section}.{key}", kind, given[key], grid)
        sections[section] = SimpleNamespace(**values)
    sizes = raw.get("size")
    if not isinstance(sizes, dict) or not sizes:
        raise RuleError("rule table section [size] is missing")
    sections["size"] = {}
    for cell, devices in sizes.items():
        if not isinstance(devices, dict) or not devices:
            raise RuleError(f"rule table entry size.{cell}: expected a table of device widths")
        sections["size"][cell] = {device: _check(f"size.{cell}.{device}", "um", width, grid)
                                  for device, width in devices.items()}
    extra = sorted(set(raw) - set(SCHEMA) - {"size"})
    if extra:
        raise RuleError(f"rule table section [{extra[0]}]: not a known section")

    table = SimpleNamespace(**sections)
    _consistent(table)
    return table


def _consistent(table):
    """Relations between entries that a typing mistake would break."""
    rules, height = table.rules, table.row.height

    def need(ok, why):
        if not ok:
            raise RuleError(f"rule table: {why}")

    need(_on_grid(table.grid.width, table.grid.manufacturing), "grid.width is off the manufacturing grid")
    need(0 < table.rail.vss[0] and table.rail.supply[1] < height, "rails must lie inside the row")
    need(table.rail.vss[0] + height - table.rail.supply[1] + TOLERANCE >= rules.met1_space,
         "rails of neighbouring rows are closer than met1 spacing")
    need(table.band.n[1] + rules.ndiff_to_nwell - TOLERANCE <= table.band.nwell_bottom, "n band is too close to the n well")
    need(height - table.band.p[1] + TOLERANCE >= rules.nwell_encl_pdiff, "the n well does not enclose the p band")
    need(table.band.nwell_bottom + TOLERANCE >= rules.nwell_space, "n wells of neighbouring rows are closer than nwell.2a")
    need(height - table.band.nwell_bottom + TOLERANCE >= rules.nwell_width, "the n well is narrower than nwell.1")
    need(table.band.n[0] + height - table.band.nwell_bottom + TOLERANCE >= rules.ndiff_to_nwell,
         "n band is too close to the n well of the row below")
    need(table.gate.length + TOLERANCE >= rules.poly_width, "gate length is under poly.1a")
    need((table.gate.crossing_pitch - table.gate.length) / 2 + TOLERANCE >= rules.diff_past_gate,
         "a diffusion width step at the crossing pitch is closer to a gate than poly.7")
    edge = rules.licon_size / 2 + rules.diff_encl_licon
    need(table.gate.break_pitch - 2 * table.gate.end + TOLERANCE >= 2 * edge + rules.difftap_space,
         "contacts on either side of a diffusion break are closer than difftap.3")
    need(table.gate.nfet_width[1] - TOLERANCE <= table.band.n[1] - table.band.n[0], "nfet width exceeds the n band")
    need(table.gate.pfet_width[1] - TOLERANCE <= table.band.p[1] - table.band.p[0], "pfet width exceeds the p band")
    need(table.met3.width + TOLERANCE >= rules.met3_width, "met3 tracks are narrower than m3.1")
    contact, half = table.channel.gate_contact_y, rules.licon_size / 2
    need(contact - half - table.band.n[1] + TOLERANCE >= rules.poly_licon_to_diff,
         "gate contacts are closer to the n band than licon.14")
    need(table.band.p[0] - contact - half + TOLERANCE >= rules.poly_licon_to_psdm + rules.implant_encl_diff,
         "gate contacts are closer to the p band than licon.9 with psdm.5a")
    need(table.tap.ptap_island[0] + TOLERANCE >= rules.implant_space,
         "the psdm around the ptap is closer to the psdm of the row below than psd.2")
    need(abs(table.tap.ntap_island[1] - height) < TOLERANCE, "the nsdm around the ntap must reach the row top")
    need(table.strap.width + TOLERANCE >= rules.met4_width, "straps are narrower than m4.1")
    half = table.strap.width / 2
    need(table.strap.vss_x - half + TOLERANCE >= 0, "the VSS strap reaches past the column's left edge")
    need(table.strap.low_x - table.strap.vss_x + TOLERANCE >= table.strap.width + rules.met4_space,
         "the VSS and VDDL straps are closer than m4.2")

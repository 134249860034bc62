"""The synthesised reference adders: the same 8-bit adder as a column, in sky130_fd_sc_hd.

Each reference takes the structural Verilog of one column and the function models of its slices, with
their specify blocks left out, and renames the top so that the reference and our column can share one
ngspice deck. The flow in flow/reference/ synthesises, places and routes it.

    python -m daslice.reference sources ref_rca8_afa5_nab4 --out build/reference/ref_rca8_afa5_nab4/src

writes the Verilog into src/ and signoff's design.json beside it.
    python -m daslice.reference extract ref_rca8_afa5_nab4
    python -m daslice.reference names
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "ref_rca8_"

# reference: the column whose Verilog it is synthesised from. The single-supply twin stands for each
# kind, because a synthesised adder has one supply; with ISO low the dual column has the same function.
REFERENCES = {
    f"{PREFIX}exact": "daslice_rca8_exact",
    **{f"{PREFIX}{kind}_nab4": f"daslice_rca8_{kind}_nab4_nominal" for kind in ("afa4", "afa5", "afa6", "ama1", "loa")},
}


class ReferenceError(ValueError):
    pass


def column_of(name):
    try:
        return REFERENCES[name]
    except KeyError:
        raise ReferenceError(f"{name} is not a reference; the references are {', '.join(REFERENCES)}") from None


def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ReferenceError(f"no Verilog at {path}") from None


def _module(text, module, path):
    found = re.search(rf"^module\s+{module}\b.*?^endmodule\b", text, re.M | re.S)
    if not found:
        raise ReferenceError(f"{path.name} has no module {module}")
    return found[0]


def without_specify(module_text):
    """A module with its specify block left out; a specify without its endspecify is an error."""
    starts = len(re.findall(r"^\s*specify\b", module_text, re.M))
    ends = len(re.findall(r"^\s*endspecify\b", module_text, re.M))
    if starts != ends:
        raise ReferenceError(f"{starts} specify and {ends} endspecify lines")
    return re.sub(r"^[ \t]*specify\b.*?^[ \t]*endspecify\b[^\n]*\n", "", module_text, flags=re.M | re.S)


def source(name, cells=ROOT / "cells"):
    """The Verilog of one reference: the column renamed to NAME, then each slice's function model."""
    column = column_of(name)
    path = cells / column / f"{column}.v"
    top = _module(_read(path), column, path)
    instanced = sorted(set(re.findall(r"^\s*(daslice_\w+)\s+\w+\s*\(", top, re.M)))
    if not instanced:
        raise ReferenceError(f"{column} instantiates no slice")
    parts = [
        f"// {name}: {column} for synthesis, its slices' function models without their specify blocks.",
        "// Written by python -m daslice.reference from the committed cell models; do not edit.",
        "`default_nettype none",
        "",
        re.sub(rf"^module\s+{column}\b", f"module {name}", top, count=1, flags=re.M),
    ]
    for cell in instanced:
        model = cells / cell / f"{cell}.v"
        parts += ["", without_specify(_module(_read(model), cell, model))]
    return "\n".join(parts) + "\n\n`default_nettype wire\n"


def design(name):
    """signoff's design.json of one reference: its generated Verilog, no clock and no reset."""
    column_of(name)
    return {
        "top": name, "files": [f"build/reference/{name}/src/{name}.v"], "inc": [],
        "clocks": [], "reset": None, "bench": None,
        "spec": "doc/reference.rst", "model": "daslice/golden.py", "macros": [], "platform": "sky130hd",
        "flow": {"config": "flow/reference/config.mk", "sdc": ["flow/reference/constraint.sdc"]},
        "goal": {"figure": "area", "claimed": None}, "lineage": {"kind": "own", "documents": []},
    }


# EXTRACTION

PORTS = ([f"A[{bit}]" for bit in range(8)] + [f"B[{bit}]" for bit in range(8)] + ["CIN", "COUT"]
         + [f"S[{bit}]" for bit in range(8)] + ["VDD", "VSS"])
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def routed_gds(name, build=ROOT / "build" / "reference"):
    return build / name / "results" / "sky130hd" / name / "base" / "6_final.gds"


def subckt_ports(text, name):
    """The port list of .subckt NAME, continuation lines included."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not found:
        raise ReferenceError(f"the netlist has no .subckt {name}")
    return found[1].replace("\n+", " ").split()


def check_netlist(text, name):
    """A reference's extracted netlist: one subcircuit with exactly the column's ports, and transistors in it."""
    ports = subckt_ports(text, name)
    if sorted(ports) != sorted(PORTS):
        missing, extra = sorted(set(PORTS) - set(ports)), sorted(set(ports) - set(PORTS))
        raise ReferenceError(f"{name}: the extracted ports lack {' '.join(missing) or 'nothing'} "
                             f"and add {' '.join(extra) or 'nothing'}")
    if not re.search(r"^X\S*\s.*sky130_fd_pr__[np]fet_01v8", text, re.M):
        raise ReferenceError(f"{name}: the extracted netlist holds no transistor")
    return ports


def extract(name, build=ROOT / "build" / "reference"):
    """Magic's extraction of the routed GDS, capacitance only, to build/reference/NAME/NAME.spice."""
    column_of(name)
    gds = routed_gds(name, build)
    if not gds.is_file():
        raise ReferenceError(f"{name}: no routed GDS at {gds}; run make reference first")
    folder = build / name / "extract"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    environment = dict(os.environ, REFERENCE_GDS=str(gds), REFERENCE_TOP=name)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(os.environ["PDK_ROOT"]) / MAGICRC),
               str(ROOT / "flow" / "reference" / "extract.tcl")]
    completed = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / "extract.log").write_text(log)
    if completed.returncode != 0 or "EXTRACTION FINISHED" not in log or re.search(r"^Error", log, re.M):
        raise ReferenceError(f"{name}: Magic's extraction failed ({folder / 'extract.log'})")
    netlist = folder / f"{name}.spice"
    if not netlist.is_file():
        raise ReferenceError(f"{name}: Magic wrote no netlist ({folder / 'extract.log'})")
    text = netlist.read_text()
    check_netlist(text, name)
    target = build / name / f"{name}.spice"
    target.write_text(text)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daslice.reference", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    sources = commands.add_parser("sources", help="write the Verilog that the flow synthesises, and design.json")
    sources.add_argument("name")
    sources.add_argument("--out", type=Path, required=True)
    extraction = commands.add_parser("extract", help="Magic's netlist of the routed reference, capacitance only")
    extraction.add_argument("name")
    commands.add_parser("names", help="print every reference and the column it is made from")
    args = parser.parse_args(argv)
    try:
        if args.command == "names":
            for name, column in REFERENCES.items():
                print(name, column)
            return 0
        if args.command == "extract":
            print(extract(args.name).relative_to(ROOT))
            return 0
        text = source(args.name)
    except ReferenceError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{args.name}.v").write_text(text)
    (args.out.parent / "design.json").write_text(json.dumps(design(args.name), indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

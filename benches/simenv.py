#!/usr/bin/env python3
# Corner header and cell netlist
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")


def corners():
    with open(os.path.join(ROOT, "signoff/dq.limits.toml"), "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def crossed(text):
    # Read a corner outside the locked set, written process:vdd:temp:res:cap
    fields = text.split(":")
    if len(fields) != 5:
        return None
    process, vdd, temp, res, cap = fields
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in ("low", "nom", "high") \
            or cap not in ("low", "nom", "high"):
        sys.exit("simenv: corner %s is not process:vdd:temp:res:cap" % text)
    if (res == "nom") != (cap == "nom"):
        sys.exit("simenv: corner %s pairs a typical with a low or high passive, which the kit's models do not hold" % text)
    try:
        vdd = float(vdd)
        temp = float(temp)
    except ValueError:
        sys.exit("simenv: corner %s has a supply or temperature that is not a number" % text)
    return {"name": text.replace(":", "_"), "process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap}


def library(only=None, schematic=False):
    """Netlists of the cells: the extracted one for a drawn cell, else the schematic."""
    with open(os.path.join(ROOT, "signoff/dq.toml"), "rb") as f:
        config = tomllib.load(f)
    lib = config["library"]
    drawn = {}
    for cell in config.get("cell", []):
        path = cell.get("extracted", "")
        for name, value in config.get("vars", {}).items():
            path = path.replace("$" + name, value)
        if path:
            drawn[cell["name"]] = os.path.join(ROOT, path)
    paths = []
    for name in only or lib["cells"]:
        if name in drawn and not schematic:
            if not os.path.isfile(drawn[name]):
                sys.exit("simenv: %s is drawn and its extracted netlist %s is missing (make layout)"
                         % (name, os.path.relpath(drawn[name], ROOT)))
            paths.append(drawn[name])
        else:
            paths.append(os.path.join(ROOT, lib["schematic"].format(cell=name)))
    return paths


def header(corner, seed):
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_%s__cap_%s" % ({"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap))
    lines = ["* %s" % corner["name"]]
    lines += [".param %s=%s" % kv for kv in (("MC_MM_SWITCH", 1 if seed else 0), ("MC_PR_SWITCH", 0),
              ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    files = ["continuous/parameters_fet_%s.spice" % process,
             "continuous/parameters_res_%s.spice" % res,
             "continuous/parameters_cap_%s.spice" % cap]
    files += ["continuous/models_%s.spice" % m for m in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += ["corners/%s.spice" % process, "corners/%s/specialized_cells.spice" % process,
              "rescap/%s.spice" % rescap, "rescap/%s__lin.spice" % rescap]
    lines += [".include %s" % os.path.join(MODELS, f) for f in files]
    lines += [".option seed=%d" % (seed or 1), ".temp %g" % corner["temp"], ".param vdd=%g" % corner["vdd"]]
    return "\n".join(lines) + "\n"


def main():
    args = sys.argv[1:]
    only = None
    schematic = "--schematic" in args
    if schematic:
        args.remove("--schematic")
    if "--cells" in args:
        at = args.index("--cells")
        only = args[at + 1].split(",")
        del args[at:at + 2]
    if len(args) < 2:
        sys.exit("usage: simenv.py DIR CORNER [SEED] [--cells a,b] [--schematic], CORNER a locked name or process:vdd:temp:res:cap")
    out, name = args[0], args[1]
    seed = int(args[2]) if len(args) > 2 else 0
    table = corners()
    corner = table.get(name) or crossed(name)
    if corner is None:
        sys.exit("simenv: unknown corner %s (known: %s, or process:vdd:temp:res:cap)" % (name, ", ".join(table)))
    name = corner["name"]
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "header.spice"), "w") as f:
        f.write(header(corner, seed))
    with open(os.path.join(out, "cells.spice"), "w") as f:
        for path in library(only, schematic):
            with open(path) as cell:
                f.write(cell.read() + "\n")
    env = {"SIGNOFF_DIR": os.path.abspath(out), "SIGNOFF_CORNER": name,
           "SIGNOFF_HEADER": os.path.abspath(os.path.join(out, "header.spice")),
           "SIGNOFF_NETLIST": os.path.abspath(os.path.join(out, "cells.spice")),
           "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": corner["vdd"],
           "SIGNOFF_TEMP": corner["temp"], "SIGNOFF_RES": corner.get("res", "nom"),
           "SIGNOFF_CAP": corner.get("cap", "nom"), "SIGNOFF_SEED": seed or ""}
    for key, value in env.items():
        print("export %s=%s" % (key, value))


if __name__ == "__main__":
    main()
